* xpair_n_dt: a variant of xpair_n_rect for the p_1v study (sizing/p1v_study.tcl, attempt a),
* written apart from any layout. The same cross-coupled sg13_hv NMOS pair, each device in an
* NBL-isolated pwell of its own (two tubs side by side), whose ptap ring (the body) ties to the
* device's gate: M1 drains XA, its gate and body on XB; M2 the reverse. The body then follows
* the gate: while a device conducts its body is high and its V_th low, while it blocks its body
* is low and its V_th high. Both nwell rings over the NBL tie to ISO; the p+ ring outside ties
* the p-substrate, VSS. Sizes as xpair_n_rect (cells/sizes.tcl). The parasitic bipolars of each
* tub (architecture section 1, Own-gate NMOS) are the study's to add, not this schematic's.
.subckt xpair_n_dt XA XB S ISO VSS
XM1 XA XB S XB sg13_hv_nmos w=64u l=0.45u ng=8
XM2 XB XA S XA sg13_hv_nmos w=64u l=0.45u ng=8
.ends
