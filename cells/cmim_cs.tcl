# cmim_cs: one half of the smoothing capacitor C_S (VDD to GND, or GND to VSS), an array of
# equal cap_cmim units: two in series make C_S, so no MIM carries the whole rail. PLUS is the
# top plates (TopMetal1), MINUS the bottom plates (Metal5); the unit count and size are in
# cells/sizes.tcl. `make layout` runs it through impkit/drive.tcl; it writes
# build/mag/cmim_cs.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin cmim_cs
set ports [impkit::cmim_array [dict get $impkit_sizes cmim_cs]]
foreach {name layer} {PLUS m6 MINUS m5} idx {1 2} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end cmim_cs build/mag
