# npn18_n1: the rail limiter's 1:8 npn13G2 pair, 1 unit device (side A) against 8 (side B) in
# one row, A in the middle, without dummies (an npn13G2 with every terminal on one net sends
# ngspice's operating point into gmin stepping, design review F5); common base B, collectors
# CA CB, emitters EA EB, substrate VSS. The units are the kit's npn13G2 cell, saved beside this
# cell's .mag. `make layout` runs it through impkit/drive.tcl; it writes build/mag/npn18_n1.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin npn18_n1
set ports [impkit::npn_pair [dict get $impkit_sizes npn18_n1]]
foreach {name layer} {CA m2 CB m2 B m2 EA m2 EB m2 VSS m1} idx {1 2 3 4 5 6} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end npn18_n1 build/mag
impkit::npn_unit_save build/mag
