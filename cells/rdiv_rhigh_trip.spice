* rdiv_rhigh_trip: the brown-out monitor's trip divider from the storage rail, written apart
* from the layout. 28 equal rhigh segments in series, XR1 at BOT up to XR28 at TOP: R_bot is
* XR1 to XR17 (TAP is 17 segments above BOT, 17/28 of TOP), R_top XR18 to XR28; XR1 and XR2
* (HYS to BOT) are the hysteresis segment that the monitor's switch shorts. XRD1 and XRD2 are
* the dummies at the row's ends, both ends on BOT and on TOP, so they carry no current.
* The third terminal of each is the substrate under it, node 0 (the tile's ground, VSS).
* 0.5 x 145 um straight bars (b=0), about 470 kOhm each at tt_27 and 308 kOhm at ff_85: the
* divider is 8.6 MOhm or more and draws at most 0.5 uA from 4.2 V at every corner (itrip_ua of
* the rdiv bench: 0.32 uA at tt_27, 0.49 uA at ff_85).
* Sizes match cells/sizes.tcl.
.subckt rdiv_rhigh_trip TOP TAP HYS BOT
XRD1 BOT BOT 0 rhigh w=0.5u l=145u b=0 m=1
XR1 BOT n1 0 rhigh w=0.5u l=145u b=0 m=1
XR2 n1 HYS 0 rhigh w=0.5u l=145u b=0 m=1
XR3 HYS n3 0 rhigh w=0.5u l=145u b=0 m=1
XR4 n3 n4 0 rhigh w=0.5u l=145u b=0 m=1
XR5 n4 n5 0 rhigh w=0.5u l=145u b=0 m=1
XR6 n5 n6 0 rhigh w=0.5u l=145u b=0 m=1
XR7 n6 n7 0 rhigh w=0.5u l=145u b=0 m=1
XR8 n7 n8 0 rhigh w=0.5u l=145u b=0 m=1
XR9 n8 n9 0 rhigh w=0.5u l=145u b=0 m=1
XR10 n9 n10 0 rhigh w=0.5u l=145u b=0 m=1
XR11 n10 n11 0 rhigh w=0.5u l=145u b=0 m=1
XR12 n11 n12 0 rhigh w=0.5u l=145u b=0 m=1
XR13 n12 n13 0 rhigh w=0.5u l=145u b=0 m=1
XR14 n13 n14 0 rhigh w=0.5u l=145u b=0 m=1
XR15 n14 n15 0 rhigh w=0.5u l=145u b=0 m=1
XR16 n15 n16 0 rhigh w=0.5u l=145u b=0 m=1
XR17 n16 TAP 0 rhigh w=0.5u l=145u b=0 m=1
XR18 TAP n18 0 rhigh w=0.5u l=145u b=0 m=1
XR19 n18 n19 0 rhigh w=0.5u l=145u b=0 m=1
XR20 n19 n20 0 rhigh w=0.5u l=145u b=0 m=1
XR21 n20 n21 0 rhigh w=0.5u l=145u b=0 m=1
XR22 n21 n22 0 rhigh w=0.5u l=145u b=0 m=1
XR23 n22 n23 0 rhigh w=0.5u l=145u b=0 m=1
XR24 n23 n24 0 rhigh w=0.5u l=145u b=0 m=1
XR25 n24 n25 0 rhigh w=0.5u l=145u b=0 m=1
XR26 n25 n26 0 rhigh w=0.5u l=145u b=0 m=1
XR27 n26 n27 0 rhigh w=0.5u l=145u b=0 m=1
XR28 n27 TOP 0 rhigh w=0.5u l=145u b=0 m=1
XRD2 TOP TOP 0 rhigh w=0.5u l=145u b=0 m=1
.ends
