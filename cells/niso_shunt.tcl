# niso_shunt: the upper sg13_hv NMOS of the rail limiter's shunt, in its own NBL-isolated
# pwell whose ptap ring is its body B and whose nwell ring is ISO; a p+ ring outside ties the
# substrate (VSS).
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/niso_shunt.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin niso_shunt
set ports [impkit::mos [dict get $impkit_sizes niso_shunt]]
foreach {name layer} {D m1 G m1 S m2 B m1 ISO m1 VSS m1} idx {1 2 3 4 5 6} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end niso_shunt build/mag
