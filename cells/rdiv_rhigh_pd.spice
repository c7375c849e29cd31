* rdiv_rhigh_pd: the pull-down of the rail limiter's shunt gate, written apart from the layout.
* 4 equal rhigh segments in series, XR1 at B up to XR4 at A. XRD1 and XRD2 are the dummies at
* the row's ends, both ends on B and on A, so they carry no current. The third terminal of each
* is the substrate under it, node 0 (the tile's ground, VSS). 0.5 x 145 um straight bars (b=0),
* about 470 kOhm each at tt_27.
.subckt rdiv_rhigh_pd A B
XRD1 B B 0 rhigh w=0.5u l=145u b=0 m=1
XR1 B n1 0 rhigh w=0.5u l=145u b=0 m=1
XR2 n1 n2 0 rhigh w=0.5u l=145u b=0 m=1
XR3 n2 n3 0 rhigh w=0.5u l=145u b=0 m=1
XR4 n3 A 0 rhigh w=0.5u l=145u b=0 m=1
XRD2 A A 0 rhigh w=0.5u l=145u b=0 m=1
.ends
