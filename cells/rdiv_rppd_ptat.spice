* rdiv_rppd_ptat: the PTAT and tail resistors of the monitor's delta-Vbe cell, written apart
* from the layout. 8 equal rppd segments in series, XR1 at B up to XR8 at A; M is 4 segments
* above B, the end of the emitter resistor. XRD1 and XRD2 are the dummies at the row's ends,
* both ends on B and on A, so they carry no current. The third terminal of each is the
* substrate under it, node 0 (the tile's ground, VSS). 1 x 77.5 um straight bars (b=0), about
* 20 kOhm each at tt_27. Sizes match cells/sizes.tcl.
.subckt rdiv_rppd_ptat A M B
XRD1 B B 0 rppd w=1u l=77.5u b=0 m=1
XR1 B n1 0 rppd w=1u l=77.5u b=0 m=1
XR2 n1 n2 0 rppd w=1u l=77.5u b=0 m=1
XR3 n2 n3 0 rppd w=1u l=77.5u b=0 m=1
XR4 n3 M 0 rppd w=1u l=77.5u b=0 m=1
XR5 M n5 0 rppd w=1u l=77.5u b=0 m=1
XR6 n5 n6 0 rppd w=1u l=77.5u b=0 m=1
XR7 n6 n7 0 rppd w=1u l=77.5u b=0 m=1
XR8 n7 A 0 rppd w=1u l=77.5u b=0 m=1
XRD2 A A 0 rppd w=1u l=77.5u b=0 m=1
.ends
