# rdiv_rppd_lim: the emitter and tail resistors of the rail limiter's delta-Vbe cell, 4 equal
# rppd segments: B to M (3 segments) is the common tail resistor, M to A (1) the emitter
# resistor of the 8x side. A dummy at each end, both its ends on the end it stands beside.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/rdiv_rppd_lim.mag and
# the read-only cell of the layers Magic leaves out (build/mag/rdiv_rppd_lim_marks.gds).
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin rdiv_rppd_lim
set d [impkit::rdiv [dict get $impkit_sizes rdiv_rppd_lim]]
foreach {name node} {A 4 M 3 B 0} idx {1 2 3} {
    impkit::port_on $name m1 [dict get $d nodes $node] $idx
}
impkit::res_marks rdiv_rppd_lim rdiv_rppd_lim_marks rppd [dict get $d marks] build/mag
impkit::cell_end rdiv_rppd_lim build/mag
