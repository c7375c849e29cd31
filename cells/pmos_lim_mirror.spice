* pmos_lim_mirror: one sg13_hv PMOS of the rail limiter's mirrors, written apart from the
* layout. The nwell tap B is a port of its own, apart from the source S. Sizes match
* cells/sizes.tcl: 2 fingers of 2 um.
.subckt pmos_lim_mirror D G S B
XM1 D G S B sg13_hv_pmos w=4u l=2u ng=2
.ends
