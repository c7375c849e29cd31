* xpair_n_wn: a variant of xpair_n_rect for the p_1v study (sizing/p1v_study.tcl, attempt c),
* written apart from any layout: the same cross-coupled sg13_hv NMOS pair in its NBL-isolated
* pwell, each device twice as wide, 128 um in 16 fingers of 8 um (no finger past the hv models'
* 10 um, design review R12; nf a multiple of 4 for the pair's common centroid): more current
* per volt of overdrive for the device whose forward drop is the larger loss at V_DC = 1.0 V
* (the analysis point of sizing/p1v_study.tcl). l stays at the kit's least hv
* NMOS length, 0.45 um (Gat.a3).
.subckt xpair_n_wn XA XB S B ISO VSS
XM1 XA XB S B sg13_hv_nmos w=128u l=0.45u ng=16
XM2 XB XA S B sg13_hv_nmos w=128u l=0.45u ng=16
.ends
