# rdiv_rhigh_trip: the brown-out monitor's trip divider from the storage rail, 28 equal rhigh
# segments: R_top is 11 of them (TOP to TAP), R_bot 17 (TAP to BOT), and the lowest 2 of R_bot
# (HYS to BOT) are the hysteresis segment that the monitor's switch shorts. TAP, 17/28 of the
# rail, drives the HBT bases. A dummy at each end: the one beside BOT has both ends on BOT,
# the one beside TOP both ends on TOP.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/rdiv_rhigh_trip.mag and
# the read-only cell of the layers Magic leaves out (build/mag/rdiv_rhigh_trip_marks.gds).
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin rdiv_rhigh_trip
set d [impkit::rdiv [dict get $impkit_sizes rdiv_rhigh_trip]]
foreach {name node} {TOP 28 TAP 17 HYS 2 BOT 0} idx {1 2 3 4} {
    impkit::port_on $name m1 [dict get $d nodes $node] $idx
}
impkit::res_marks rdiv_rhigh_trip rdiv_rhigh_trip_marks rhigh [dict get $d marks] build/mag
impkit::cell_end rdiv_rhigh_trip build/mag
