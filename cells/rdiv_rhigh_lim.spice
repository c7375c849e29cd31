* rdiv_rhigh_lim: the rail limiter's divider from the storage rail, written apart from the
* layout. 44 equal rhigh segments in series, XR1 at BOT up to XR44 at TOP. The taps count
* segments above BOT: REF at 12 (the reference's bases, 12/44 of TOP), PC at 14 (the PMOS
* cascode gates), NC at 21 (the HBT cascode gates), SHC at 26 (the shunt's cascode gate).
* XRD1 and XRD2 are the dummies at the row's ends, both ends on BOT and on TOP, so they carry
* no current. The third terminal of each is the substrate under it, node 0 (the tile's
* ground, VSS). 0.5 x 30 um straight bars (b=0), about 100 kOhm each at tt_27: the divider is
* about 4.4 MOhm and draws about 0.2 uA at a 1.0 V rail.
.subckt rdiv_rhigh_lim TOP SHC NC PC REF BOT
XRD1 BOT BOT 0 rhigh w=0.5u l=30u b=0 m=1
XR1 BOT n1 0 rhigh w=0.5u l=30u b=0 m=1
XR2 n1 n2 0 rhigh w=0.5u l=30u b=0 m=1
XR3 n2 n3 0 rhigh w=0.5u l=30u b=0 m=1
XR4 n3 n4 0 rhigh w=0.5u l=30u b=0 m=1
XR5 n4 n5 0 rhigh w=0.5u l=30u b=0 m=1
XR6 n5 n6 0 rhigh w=0.5u l=30u b=0 m=1
XR7 n6 n7 0 rhigh w=0.5u l=30u b=0 m=1
XR8 n7 n8 0 rhigh w=0.5u l=30u b=0 m=1
XR9 n8 n9 0 rhigh w=0.5u l=30u b=0 m=1
XR10 n9 n10 0 rhigh w=0.5u l=30u b=0 m=1
XR11 n10 n11 0 rhigh w=0.5u l=30u b=0 m=1
XR12 n11 REF 0 rhigh w=0.5u l=30u b=0 m=1
XR13 REF n13 0 rhigh w=0.5u l=30u b=0 m=1
XR14 n13 PC 0 rhigh w=0.5u l=30u b=0 m=1
XR15 PC n15 0 rhigh w=0.5u l=30u b=0 m=1
XR16 n15 n16 0 rhigh w=0.5u l=30u b=0 m=1
XR17 n16 n17 0 rhigh w=0.5u l=30u b=0 m=1
XR18 n17 n18 0 rhigh w=0.5u l=30u b=0 m=1
XR19 n18 n19 0 rhigh w=0.5u l=30u b=0 m=1
XR20 n19 n20 0 rhigh w=0.5u l=30u b=0 m=1
XR21 n20 NC 0 rhigh w=0.5u l=30u b=0 m=1
XR22 NC n22 0 rhigh w=0.5u l=30u b=0 m=1
XR23 n22 n23 0 rhigh w=0.5u l=30u b=0 m=1
XR24 n23 n24 0 rhigh w=0.5u l=30u b=0 m=1
XR25 n24 n25 0 rhigh w=0.5u l=30u b=0 m=1
XR26 n25 SHC 0 rhigh w=0.5u l=30u b=0 m=1
XR27 SHC n27 0 rhigh w=0.5u l=30u b=0 m=1
XR28 n27 n28 0 rhigh w=0.5u l=30u b=0 m=1
XR29 n28 n29 0 rhigh w=0.5u l=30u b=0 m=1
XR30 n29 n30 0 rhigh w=0.5u l=30u b=0 m=1
XR31 n30 n31 0 rhigh w=0.5u l=30u b=0 m=1
XR32 n31 n32 0 rhigh w=0.5u l=30u b=0 m=1
XR33 n32 n33 0 rhigh w=0.5u l=30u b=0 m=1
XR34 n33 n34 0 rhigh w=0.5u l=30u b=0 m=1
XR35 n34 n35 0 rhigh w=0.5u l=30u b=0 m=1
XR36 n35 n36 0 rhigh w=0.5u l=30u b=0 m=1
XR37 n36 n37 0 rhigh w=0.5u l=30u b=0 m=1
XR38 n37 n38 0 rhigh w=0.5u l=30u b=0 m=1
XR39 n38 n39 0 rhigh w=0.5u l=30u b=0 m=1
XR40 n39 n40 0 rhigh w=0.5u l=30u b=0 m=1
XR41 n40 n41 0 rhigh w=0.5u l=30u b=0 m=1
XR42 n41 n42 0 rhigh w=0.5u l=30u b=0 m=1
XR43 n42 n43 0 rhigh w=0.5u l=30u b=0 m=1
XR44 n43 TOP 0 rhigh w=0.5u l=30u b=0 m=1
XRD2 TOP TOP 0 rhigh w=0.5u l=30u b=0 m=1
.ends
