# pbody_rect: one sg13_hv PMOS whose nwell tap (B) is a port apart from its source, for a
# body tied to another node than the source.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/pbody_rect.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin pbody_rect
set ports [impkit::mos [dict get $impkit_sizes pbody_rect]]
foreach {name layer} {D m1 G m1 S m2 B m1} idx {1 2 3 4} {
    impkit::port_on $name $layer [dict get $ports $name] $idx
}
impkit::cell_end pbody_rect build/mag
