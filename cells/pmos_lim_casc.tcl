# Rail limiter cascode PMOS
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin pmos_lim_casc
set ports [impkit::mos [dict get $impkit_sizes pmos_lim_casc]]
foreach {name layer} {D m1 G m1 S m2 B m1} idx {1 2 3 4} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end pmos_lim_casc build/mag
