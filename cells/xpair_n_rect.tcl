# xpair_n_rect: the cross-coupled sg13_hv NMOS pair of one rectifier cell, in its own
# NBL-isolated pwell (body B, isolation ring ISO), so no NMOS body touches the substrate;
# a p+ ring outside ties the substrate (VSS).
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/xpair_n_rect.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin xpair_n_rect
set ports [impkit::xpair [dict get $impkit_sizes xpair_n_rect]]
foreach {name layer} {XA m1 XB m1 S m2 B m1 ISO m1 VSS m1} idx {1 2 3 4 5 6} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end xpair_n_rect build/mag
