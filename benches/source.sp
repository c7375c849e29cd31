* source: the RF benches' source into a matched resistor (architecture, section 6)
* The source that benches/lib/rf.tcl writes into every RF deck: an EMF of peak V_S between RFP
* and RFN, centre-tapped at VSS (node 0), R_S/2 in each leg (tests/pcebench.test holds these
* lines equal to rf.tcl's). Into R_L = R_S across RFP and RFN it must give the available power
* V_S^2/(8 R_S), the hand calculation this bench is compared with, here 1 mW (0 dBm) from
* R_S = 50 Ohm. The deck writes the samples of the last periods; its post step
* (benches/source_post.tcl) takes from them the mean of v*i over the last 16 of 100 periods, the
* tail a pce953 point measures over, and 1/2 V1 I1 cos(phi) from the fundamentals over the same,
* and prints pav_err_pct, the worse of the two.
.param rs=50 vs=0.632455532
VSP sp 0 sin(0 {vs/2} 953e6)
VSN sn 0 sin(0 {-vs/2} 953e6)
RSP sp rfpi {rs/2}
RSN sn rfni {rs/2}
VIP rfpi rfp 0
VIN rfni rfn 0
RLOAD rfp rfn {rs}
* signoff asks every deck to instantiate a cell of its configuration: the block sits idle here,
* its RF ports and rails at VSS, apart from the source and the resistor
XIDLE 0 0 0 0 0 rect_ldcf
.tran 52.4659e-12 104.9318e-9 0 52.4659e-12
.control
set num_threads=1
run
* the samples, for the post step: the RF benches measure from the same (benches/lib/power.tcl)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata source.tail v(rfp) i(vip) v(rfn) i(vin)
.endc
.end
