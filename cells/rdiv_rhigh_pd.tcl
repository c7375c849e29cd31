# rdiv_rhigh_pd: the pull-down of the rail limiter's shunt gate, 4 equal rhigh segments from A to
# B, about 1.9 MOhm. A dummy at each end, both its ends on the end it stands beside.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/rdiv_rhigh_pd.mag and
# the read-only cell of the layers Magic leaves out (build/mag/rdiv_rhigh_pd_marks.gds).
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin rdiv_rhigh_pd
set d [impkit::rdiv [dict get $impkit_sizes rdiv_rhigh_pd]]
foreach {name node} {A 4 B 0} idx {1 2} {
    impkit::port_on $name m1 [dict get $d nodes $node] $idx
}
impkit::res_marks rdiv_rhigh_pd rdiv_rhigh_pd_marks rhigh [dict get $d marks] build/mag
impkit::cell_end rdiv_rhigh_pd build/mag
