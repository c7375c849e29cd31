# Rail limiter lower shunt NMOS
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin nmos_lim_shunt
set ports [impkit::mos [dict get $impkit_sizes nmos_lim_shunt]]
foreach {name layer} {D m1 G m1 S m2 B m1 ISO m1 VSS m1} idx {1 2 3 4 5 6} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end nmos_lim_shunt build/mag
