* niso_casc: one sg13_hv NMOS cascode of the monitor, written apart from the layout. It sits
* in its own NBL-isolated pwell whose tap ring is B; the nwell ring over the NBL is ISO, and
* the p+ ring outside it ties the p-substrate, VSS. ISO and VSS carry no device: the NBL keeps
* B apart from VSS. Sizes match cells/sizes.tcl: nf fingers of w each.
.subckt niso_casc D G S B ISO VSS
XM1 D G S B sg13_hv_nmos w=4u l=0.45u ng=2
.ends
