* cmim_cc: the coupling capacitor C_c of one rectifier cell, written apart from the layout.
* Equal cap_cmim units in parallel, top plates (TopMetal1) PLUS, bottom plates (Metal5) MINUS.
* 4 units of 12.86 x 12.86 um, 250.13 fF each by the kit's formula: 1.001 pF.
* Sizes match cells/sizes.tcl.
.subckt cmim_cc PLUS MINUS
XC1 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC2 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC3 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC4 PLUS MINUS cap_cmim w=12.86u l=12.86u
.ends
