* pmos_lim_casc: one sg13_hv PMOS cascode of the rail limiter's mirror copies, written apart
* from the layout. The nwell tap B is a port of its own, apart from the source S. Sizes match
* cells/sizes.tcl: 2 fingers of 2 um.
.subckt pmos_lim_casc D G S B
XM1 D G S B sg13_hv_pmos w=4u l=0.4u ng=2
.ends
