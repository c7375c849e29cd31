* rdiv_rppd_lim: the emitter and tail resistors of the rail limiter's delta-Vbe cell, written
* apart from the layout. 4 equal rppd segments in series, XR1 at B up to XR4 at A; M is 3
* segments above B. B to M is the common tail resistor, M to A the emitter resistor of the
* 8x side, so R_tail / R_e = 3. XRD1 and XRD2 are the dummies at the row's ends, both ends
* on B and on A, so they carry no current. The third terminal of each is the substrate under
* it, node 0 (the tile's ground, VSS). 1 x 40 um straight bars (b=0), about 10.4 kOhm each at
* tt_27.
.subckt rdiv_rppd_lim A M B
XRD1 B B 0 rppd w=1u l=40u b=0 m=1
XR1 B n1 0 rppd w=1u l=40u b=0 m=1
XR2 n1 n2 0 rppd w=1u l=40u b=0 m=1
XR3 n2 M 0 rppd w=1u l=40u b=0 m=1
XR4 M A 0 rppd w=1u l=40u b=0 m=1
XRD2 A A 0 rppd w=1u l=40u b=0 m=1
.ends
