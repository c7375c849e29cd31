# npn18_n8: the monitor's 1:8 npn13G2 pair, 8 unit devices (side A) against 64 (side B),
# common centroid, with a ring of dummy units; common base B, collectors CA CB, emitters EA
# EB, substrate VSS. The units are the kit's npn13G2 cell, saved beside this cell's .mag.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/npn18_n8.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin npn18_n8
set ports [impkit::npn_pair [dict get $impkit_sizes npn18_n8]]
foreach {name layer} {CA m2 CB m2 B m2 EA m2 EB m2 VSS m1} idx {1 2 3 4 5 6} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end npn18_n8 build/mag
impkit::npn_unit_save build/mag
