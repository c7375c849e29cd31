# rdiv_rppd_ptat: the PTAT and tail resistors of the monitor's delta-Vbe cell, 8 equal rppd
# segments from B up to A; M, 4 segments above B, is the end of the emitter resistor. A dummy
# at each end: the one beside B has both ends on B, the one beside A both ends on A.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/rdiv_rppd_ptat.mag and
# the read-only cell of the layer Magic leaves out (build/mag/rdiv_rppd_ptat_marks.gds).
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin rdiv_rppd_ptat
set d [impkit::rdiv [dict get $impkit_sizes rdiv_rppd_ptat]]
foreach {name node} {A 8 M 4 B 0} idx {1 2 3} {
    impkit::port_on $name m1 [dict get $d nodes $node] $idx
}
impkit::res_marks rdiv_rppd_ptat rdiv_rppd_ptat_marks rppd [dict get $d marks] build/mag
impkit::cell_end rdiv_rppd_ptat build/mag
