* pbody_rect: one sg13_hv PMOS with its nwell tap B apart from its source S, written apart
* from the layout. Sizes match cells/sizes.tcl.
.subckt pbody_rect D G S B
XM1 D G S B sg13_hv_pmos w=64u l=0.40u ng=8
.ends
