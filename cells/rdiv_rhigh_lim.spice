* rdiv_rhigh_lim: the rail limiter's divider from the storage rail, written apart from the
* layout. 22 equal rhigh segments in series, XR1 at BOT up to XR22 at TOP. The taps count
* segments above BOT: REF at 6 (the reference's bases, 6/22 of TOP), PC at 7 (the PMOS
* cascode gates), NC at 10 (the HBT cascode gates), SHC at 13 (the shunt's cascode gate).
* XRD1 and XRD2 are the dummies at the row's ends, both ends on BOT and on TOP, so they carry
* no current. The third terminal of each is the substrate under it, node 0 (the tile's
* ground, VSS). 0.5 x 60 um straight bars (b=0), about 200 kOhm each at tt_27: the divider is
* about 4.4 MOhm and draws about 0.2 uA at a 1.0 V rail.
.subckt rdiv_rhigh_lim TOP SHC NC PC REF BOT
XRD1 BOT BOT 0 rhigh w=0.5u l=60u b=0 m=1
XR1 BOT n1 0 rhigh w=0.5u l=60u b=0 m=1
XR2 n1 n2 0 rhigh w=0.5u l=60u b=0 m=1
XR3 n2 n3 0 rhigh w=0.5u l=60u b=0 m=1
XR4 n3 n4 0 rhigh w=0.5u l=60u b=0 m=1
XR5 n4 n5 0 rhigh w=0.5u l=60u b=0 m=1
XR6 n5 REF 0 rhigh w=0.5u l=60u b=0 m=1
XR7 REF PC 0 rhigh w=0.5u l=60u b=0 m=1
XR8 PC n8 0 rhigh w=0.5u l=60u b=0 m=1
XR9 n8 n9 0 rhigh w=0.5u l=60u b=0 m=1
XR10 n9 NC 0 rhigh w=0.5u l=60u b=0 m=1
XR11 NC n11 0 rhigh w=0.5u l=60u b=0 m=1
XR12 n11 n12 0 rhigh w=0.5u l=60u b=0 m=1
XR13 n12 SHC 0 rhigh w=0.5u l=60u b=0 m=1
XR14 SHC n14 0 rhigh w=0.5u l=60u b=0 m=1
XR15 n14 n15 0 rhigh w=0.5u l=60u b=0 m=1
XR16 n15 n16 0 rhigh w=0.5u l=60u b=0 m=1
XR17 n16 n17 0 rhigh w=0.5u l=60u b=0 m=1
XR18 n17 n18 0 rhigh w=0.5u l=60u b=0 m=1
XR19 n18 n19 0 rhigh w=0.5u l=60u b=0 m=1
XR20 n19 n20 0 rhigh w=0.5u l=60u b=0 m=1
XR21 n20 n21 0 rhigh w=0.5u l=60u b=0 m=1
XR22 n21 TOP 0 rhigh w=0.5u l=60u b=0 m=1
XRD2 TOP TOP 0 rhigh w=0.5u l=60u b=0 m=1
.ends
