* nmos_lim_shunt: the lower sg13_hv NMOS of the rail limiter's shunt, written apart from the
* layout. It sits in its own NBL-isolated pwell whose tap ring is B; the nwell ring over the
* NBL is ISO, and the p+ ring outside it ties the p-substrate, VSS. ISO and VSS carry no
* device. Sizes match cells/sizes.tcl: 4 fingers of 10 um, the hv models' widest finger.
.subckt nmos_lim_shunt D G S B ISO VSS
XM1 D G S B sg13_hv_nmos w=40u l=0.45u ng=4
.ends
