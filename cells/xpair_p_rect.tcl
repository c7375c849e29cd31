# xpair_p_rect: the cross-coupled sg13_hv PMOS pair of one rectifier cell, in its own nwell
# whose n+ ring is the body port B, apart from the source S: the LDCF block ties B to the
# cell's lower DC node, the SB peer to S, so one cell serves both.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/xpair_p_rect.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin xpair_p_rect
set ports [impkit::xpair [dict get $impkit_sizes xpair_p_rect]]
foreach {name layer} {XA m1 XB m1 S m2 B m1} idx {1 2 3 4} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end xpair_p_rect build/mag
