# Stand-in LVS of the guard-ring cells ring_p_rect and ring_n_rect. Their schematics hold no
# device, which signoff's lvs refuses in an analog configuration, so this check stands in:
# each ring is drawn by its own driver (the save into build/mag left out), extracted by
# Magic into build/tests/rings, and must come out as one net named by its one port R, with
# no device. A ring cut across both sides, drawn here, must come out as more than one net.
# Run by tests/magic.tcl.

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "rings.test runs inside Magic through tests/magic.tcl"
}

set ::ringdir [file join $::impkit_test::root build tests rings]
file mkdir $::ringdir

# Draw a cell with its driver in cells/, without the driver's save into build/mag.
proc from_driver {name} {
    rename ::impkit::cell_end ::impkit_test::cell_end_kept
    proc ::impkit::cell_end {name dir} {
        magic::select top cell
        magic::port renumber
    }
    try {
        uplevel #0 [list source [file join $::impkit_test::root cells $name.tcl]]
    } finally {
        rename ::impkit::cell_end {}
        rename ::impkit_test::cell_end_kept ::impkit::cell_end
    }
}

# Extract the current cell into the ring folder and read back what it holds: nets (every
# node, and the substrate when a shape ties to it), ports, devices, and the subckt's ports.
# A missing file or a line of a kind not known here is an error, so the test fails.
proc extracted {name} {
    file delete [file join $::ringdir $name.ext] [file join $::ringdir $name.spice]
    set here [pwd]
    cd $::ringdir
    try {
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o $name.spice
    } finally {
        cd $here
    }
    set nets {}; set ports {}; set devices 0
    set f [open [file join $::ringdir $name.ext]]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq ""} continue
        set kind [lindex $line 0]
        switch -- $kind {
            timestamp - version - tech - style - scale - resistclasses - cap {}
            node { lappend nets [lindex $line 1] }
            substrate {
                # the global substrate with no shape on it ("space") is not a net of the cell
                if {[lindex $line 6] ne "space"} { lappend nets [lindex $line 1] }
            }
            port { lappend ports [lindex $line 1] }
            fet - device { incr devices }
            default { close $f; error "$name.ext: unparsed line: $line" }
        }
    }
    close $f
    set f [open [file join $::ringdir $name.spice]]
    set sub {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match .ends* $line]} continue
        if {[string match -nocase .subckt* $line]} { set sub [lrange $line 2 end]; continue }
        incr devices
    }
    close $f
    return [list nets [lsort $nets] ports [lsort $ports] devices $devices subckt $sub]
}

foreach ring {ring_p_rect ring_n_rect} {
    test rings-$ring "$ring: one net R, one port R, no device" -body {
        from_driver $ring
        extracted $ring
    } -result {nets R ports R devices 0 subckt R}
}

# The n ring, so the two pieces are not joined through the substrate as p+ pieces would be.
test rings-cut "a ring cut across both sides comes out as more than one net" -body {
    impkit::cell_begin ring_n_cut
    set r [impkit::guard_ring {type n w 20.0 h 20.0}]
    impkit::port_on R m1 [dict get $r m1] 1
    magic::box values -5 9 25 11
    magic::erase *
    set nets [dict get [extracted ring_n_cut] nets]
    list [llength $nets] [expr {"R" in $nets}]
} -result {2 1}

rename from_driver {}
rename extracted {}
cleanupTests
