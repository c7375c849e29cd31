# Stacked C_c unit
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin cmim_ccs
set ports [impkit::cmim_array [dict get $impkit_sizes cmim_ccs]]
foreach {name layer} {PLUS m6 MINUS m5} idx {1 2} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end cmim_ccs build/mag
