# rdiv_rhigh_lim: the rail limiter's divider from the storage rail, 22 equal rhigh segments.
# The taps count segments above BOT: REF at 6 (the reference's bases), PC at 7 (the PMOS
# cascode gates), NC at 10 (the HBT cascode gates), SHC at 13 (the shunt's cascode gate). A
# dummy at each end: the one beside BOT has both ends on BOT, the one beside TOP both on TOP.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/rdiv_rhigh_lim.mag and
# the read-only cell of the layers Magic leaves out (build/mag/rdiv_rhigh_lim_marks.gds).
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin rdiv_rhigh_lim
set d [impkit::rdiv [dict get $impkit_sizes rdiv_rhigh_lim]]
foreach {name node} {TOP 22 SHC 13 NC 10 PC 7 REF 6 BOT 0} idx {1 2 3 4 5 6} {
    impkit::port_on $name m1 [dict get $d nodes $node] $idx
}
impkit::res_marks rdiv_rhigh_lim rdiv_rhigh_lim_marks rhigh [dict get $d marks] build/mag
impkit::cell_end rdiv_rhigh_lim build/mag
