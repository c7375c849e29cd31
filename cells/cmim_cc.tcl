# cmim_cc: the coupling capacitor C_c of one rectifier cell, an array of equal cap_cmim units.
# PLUS is the top plates (TopMetal1), MINUS the bottom plates (Metal5); the unit count and size
# are in cells/sizes.tcl. `make layout` runs it through impkit/drive.tcl; it writes
# build/mag/cmim_cc.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin cmim_cc
set ports [impkit::cmim_array [dict get $impkit_sizes cmim_cc]]
foreach {name layer} {PLUS m6 MINUS m5} idx {1 2} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end cmim_cc build/mag
