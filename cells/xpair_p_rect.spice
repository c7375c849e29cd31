* xpair_p_rect: cross-coupled sg13_hv PMOS pair of one rectifier cell, written apart from the
* layout. M1 drains XA and is gated by XB; M2 the reverse. The nwell tap B is a port of its
* own (LDCF: the cell's lower DC node; SB: the source). Sizes match cells/sizes.tcl.
.subckt xpair_p_rect XA XB S B
XM1 XA XB S B sg13_hv_pmos w=64u l=0.40u ng=8
XM2 XB XA S B sg13_hv_pmos w=64u l=0.40u ng=8
.ends
