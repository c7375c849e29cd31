* xpair_n_rect: cross-coupled sg13_hv NMOS pair of one rectifier cell, written apart from the
* layout. M1 drains XA and is gated by XB; M2 the reverse. Both sit in the cell's own
* NBL-isolated pwell, whose tap ring is B; the nwell ring over the NBL is ISO, and the p+ ring
* outside it ties the p-substrate, VSS. ISO and VSS carry no device: the NBL keeps B apart
* from VSS. Sizes match cells/sizes.tcl: nf fingers of w each per device.
.subckt xpair_n_rect XA XB S B ISO VSS
XM1 XA XB S B sg13_hv_nmos w=64u l=0.45u ng=8
XM2 XB XA S B sg13_hv_nmos w=64u l=0.45u ng=8
.ends
