# ring_n_rect: n+ guard ring in an nwell ring, which ties to the most positive node,
# around an open inside that a block fills.
# `make layout` runs it through impkit/drive.tcl; it writes build/mag/ring_n_rect.mag.
source [file join [pwd] cells sizes.tcl]

impkit::cell_begin ring_n_rect
set r [impkit::guard_ring [dict get $impkit_sizes ring_n_rect]]
impkit::port_on R m1 [dict get $r m1] 1
impkit::cell_end ring_n_rect build/mag
