* nmos_lim_mirror: one sg13_hv NMOS of the rail limiter's side B mirror, written apart from the
* layout. It sits in its own NBL-isolated pwell whose tap ring is B; the nwell ring over the
* NBL is ISO, and the p+ ring outside it ties the p-substrate, VSS. ISO and VSS carry no
* device. Sizes match cells/sizes.tcl: 2 fingers of 1 um.
.subckt nmos_lim_mirror D G S B ISO VSS
XM1 D G S B sg13_hv_nmos w=2u l=2u ng=2
.ends
