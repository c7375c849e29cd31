* nbody_div: the NMOS body bias of the p_1v study's attempt b (sizing/p1v_study.tcl), written
* apart from any layout. A chain of three equal rhigh segments from the cell's low DC node L to
* its high node H; TAP, two segments above L, holds the NMOS pair's body (its pwell, B) at two
* thirds of the cell's DC above its source, a forward bias that lowers V_th (the LDCF paper,
* equation (2), with V_sb < 0). The segments are rdiv_rhigh_trip's, 0.5 x 145 um, about
* 470 kOhm each at tt_27 and 308 kOhm at ff_85 (cells/sizes.tcl), so the chain draws at most
* V_cell / 924 kOhm. XRD1 and XRD2 are the dummies at the row's ends (impkit::rdiv), both ends
* on L and on H, carrying no current. The third terminal of each is the substrate, node 0.
* Not one of the study's runs: a divider's tap follows the cell's DC both ways, so in a cell
* whose DC is reversed it puts the body under the source and blocks the cell further. At this
* tap the ss_0 sweep came up with the positive rail's cells reversed (at +8 dBm available VMID
* 2.29 V over VDD 0.37 V, B at -0.44 V) and a point near V_DC = 1 V did not settle in 12
* segments (tclsh sizing/p1v_study.tcl --run fb.ss_0, 2026-12-22); nbody_div3's third sweeps.
.subckt nbody_div H L TAP
XRD1 L L 0 rhigh w=0.5u l=145u b=0 m=1
XR1 L n1 0 rhigh w=0.5u l=145u b=0 m=1
XR2 n1 TAP 0 rhigh w=0.5u l=145u b=0 m=1
XR3 TAP H 0 rhigh w=0.5u l=145u b=0 m=1
XRD2 H H 0 rhigh w=0.5u l=145u b=0 m=1
.ends
