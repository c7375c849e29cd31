* cmim_ccs: one unit of a stacked coupling capacitor, written apart from the layout. Two in
* series make a C_c whose node stands over 3.3 V against VSS (architecture section 1).
* Equal cap_cmim units in parallel, top plates (TopMetal1) PLUS, bottom plates (Metal5) MINUS.
* 8 units of 12.86 x 12.86 um, 250.13 fF each by the kit's formula: 2.001 pF.
* Sizes match cells/sizes.tcl.
.subckt cmim_ccs PLUS MINUS
XC1 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC2 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC3 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC4 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC5 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC6 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC7 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC8 PLUS MINUS cap_cmim w=12.86u l=12.86u
.ends
