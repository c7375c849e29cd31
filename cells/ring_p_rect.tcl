# ring_p_rect: p+ guard ring on the substrate, which ties to VSS, the tile's ground,
# around an open inside that a block fills.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/ring_p_rect.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin ring_p_rect
set r [impkit::guard_ring [dict get $impkit_sizes ring_p_rect]]
impkit::port_on R m1 [dict get $r m1] 1
impkit::cell_end ring_p_rect build/mag
