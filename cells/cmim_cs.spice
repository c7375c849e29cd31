* cmim_cs: one half of the smoothing capacitor C_S, written apart from the layout.
* Equal cap_cmim units in parallel, top plates (TopMetal1) PLUS, bottom plates (Metal5) MINUS.
* 32 units of 12.86 x 12.86 um, 250.13 fF each by the kit's formula: 8.004 pF.
* Sizes match cells/sizes.tcl.
.subckt cmim_cs PLUS MINUS
XC1 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC2 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC3 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC4 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC5 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC6 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC7 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC8 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC9 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC10 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC11 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC12 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC13 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC14 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC15 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC16 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC17 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC18 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC19 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC20 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC21 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC22 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC23 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC24 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC25 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC26 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC27 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC28 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC29 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC30 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC31 PLUS MINUS cap_cmim w=12.86u l=12.86u
XC32 PLUS MINUS cap_cmim w=12.86u l=12.86u
.ends
