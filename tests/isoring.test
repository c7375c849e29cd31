# Tests of the ring-closure check impkit/isoring.tcl. Tubs are drawn here with impkit's own
# iso_tub (through impkit::mos, type n), cut with Magic's erase, saved into build/tests/isoring
# and read back by the check; the unreadable inputs are fixtures under tests/fixtures/isoring.
# Run by tests/magic.tcl.

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "isoring.test runs inside Magic through tests/magic.tcl"
}

set ::isoring_library 1
source [file join $::impkit_test::root impkit isoring.tcl]
set ::isodir [file join $::impkit_test::root build tests isoring]
set ::isofix [file join $::impkit_test::root tests fixtures isoring]
file mkdir $::isodir

# One NMOS in its NBL tub, its ISO ring labelled (name given, or none), in the current cell at
# the origin. Returns the tub's ports as impkit::mos gives them.
proc tub_at {{iso ISO}} {
    set p [impkit::mos {type n w 2.0 l 0.45 nf 2}]
    if {$iso ne ""} { impkit::port_on $iso m1 [dict get $p ISO] 1 }
    return $p
}

# Move all that the current cell holds by dx microns east.
proc shift_all {dx} {
    magic::box values -100um -100um 100um 100um
    magic::select area
    magic::move e ${dx}um
    magic::select clear
}

# Save the current cell under the test folder and check it: {ok text} lines.
proc checked {name} {
    magic::select top cell
    magic::save [file join $::isodir $name]
    isoring::check_mag [isoring::read_mag [file join $::isodir $name.mag]]
}

# The ring's nwell as the tub drew it: {O1 P1 O2 P2 width} in microns, from the ISO ring's
# Metal1 (the nwell ring is NW.e1 wider than its tap on each side).
proc nwell_ring {p} {
    lassign [dict get $p ISO] x1 y1 x2 y2 w
    set e [impkit::rule NW.e1]
    set c [expr {([impkit::tap_width] - [impkit::rule Cnt.a]) / 2.0 - [impkit::rule M1.c1]}]
    set O1 [expr {$x1 - $c - $e}]; set P1 [expr {$y1 - $c - $e}]
    return [list $O1 $P1 [expr {$x2 + $c + $e}] [expr {$y2 + $c + $e}] [expr {[impkit::tap_width] + 2*$e}]]
}

# Erase the layers given over a box in microns.
proc cut {layers x1 y1 x2 y2} {
    magic::box values [impkit::fmt $x1]um [impkit::fmt $y1]um [impkit::fmt $x2]um [impkit::fmt $y2]um
    magic::erase $layers
}

proc verdicts {lines} { lmap l $lines { lindex $l 0 } }

test isoring-closed "a tub as drawn: closed ring on one net, ISO" -body {
    impkit::cell_begin iso_closed
    tub_at
    set l [checked iso_closed]
    list [verdicts $l] [string match "*closed nwell ring*on net ISO" [lindex $l 0 1]]
} -result {1 1}

test isoring-cell "xpair_n_rect as its driver draws it passes" -body {
    # the driver's save goes into the test folder, not build/mag
    rename ::impkit::cell_end ::impkit_test::cell_end_kept
    proc ::impkit::cell_end {name dir} { ::impkit_test::cell_end_kept $name $::isodir }
    try {
        uplevel #0 [list source [file join $::impkit_test::root cells xpair_n_rect.tcl]]
    } finally {
        rename ::impkit::cell_end {}
        rename ::impkit_test::cell_end_kept ::impkit::cell_end
    }
    verdicts [isoring::check_mag [isoring::read_mag [file join $::isodir xpair_n_rect.mag]]]
} -result 1

test isoring-side "one side of the nwell ring erased, NBL kept: open" -body {
    impkit::cell_begin iso_side
    lassign [nwell_ring [tub_at]] O1 P1 O2 P2 rw
    cut nwell $O1 $P1 [expr {$O1 + $rw}] $P2
    lindex [checked iso_side] 0
} -match glob -result {0 {*the nwell ring is open*open to the substrate at*}}

# NW.b is the least nwell space the kit allows: a gap just wider passes the kit's spacing
# rule and must still fail here; a gap of one grid step is an opening too
foreach {name gap} [list nwb [expr {[impkit::rule NW.b] + [impkit::rule grid]}] grid [impkit::rule grid]] {
    test isoring-gap-$name "a gap of $gap um across one side of the nwell ring: open" -body {
        impkit::cell_begin iso_gap_$name
        lassign [nwell_ring [tub_at]] O1 P1 O2 P2 rw
        set ym [impkit::snap [expr {($P1 + $P2) / 2.0}]]
        cut nwell $O1 $ym [expr {$O1 + $rw}] [expr {$ym + $gap}]
        lindex [checked iso_gap_$name] 0
    } -match glob -result {0 {*the nwell ring is open*}}
}

test isoring-corner "two nwell sides that meet at a corner only: open" -body {
    impkit::cell_begin iso_corner
    lassign [nwell_ring [tub_at]] O1 P1 O2 P2 rw
    # the bottom side loses its left end, so the left side meets it at a corner only
    cut nwell $O1 $P1 [expr {$O1 + $rw}] [expr {$P1 + $rw}]
    verdicts [checked iso_corner]
} -result 0

# two tubs, one open: the open one is found whichever is drawn first (the first drawn is moved
# 20 um east before the second is drawn at the origin)
foreach {name open} {first 1 second 0} {
    test isoring-two-$name "two tubs, the $name drawn open: that one fails, the other passes" -body {
        impkit::cell_begin iso_two_$name
        set a [nwell_ring [tub_at]]
        shift_all 20.0
        set a [lreplace $a 0 0 [expr {[lindex $a 0] + 20.0}]]
        set b [nwell_ring [tub_at]]
        lassign [expr {$open ? $a : $b}] O1 P1 O2 P2 rw
        cut nwell $O1 $P1 [expr {$O1 + $rw}] $P2
        set l [checked iso_two_$name]
        set xs {}
        foreach x $l {
            if {![lindex $x 0] && [regexp {at \((-?[0-9.]+),} [lindex $x 1] -> xo]} { lappend xs $xo }
        }
        # the opening lies on the cut side: x near O1 of the tub that was cut
        list [lsort [verdicts $l]] [llength $xs] [expr {abs([lindex $xs 0] - $O1) < 2.0}]
    } -result {{0 1} 1 1}
}

test isoring-nolabel "a closed ring with no label on its taps: tied to no net" -body {
    impkit::cell_begin iso_nolabel
    tub_at ""
    lindex [checked iso_nolabel] 0
} -match glob -result {0 {*tied to no labelled net*}}

test isoring-twolabels "a closed ring labelled with two names: not one net" -body {
    impkit::cell_begin iso_twolabels
    set p [tub_at]
    lassign [dict get $p ISO] x1 y1 x2 y2 w
    impkit::label ISO2 m1 $x1 [expr {$y2 - $w}] $x2 $y2
    lindex [checked iso_twolabels] 0
} -match glob -result {0 {*the nets ISO, ISO2*}}

test isoring-split "the ring's taps and Metal1 cut on both sides: two unjoined pieces" -body {
    impkit::cell_begin iso_split
    lassign [nwell_ring [tub_at]] O1 P1 O2 P2 rw
    set ym [impkit::snap [expr {($P1 + $P2) / 2.0}]]
    # cut tap, contact and Metal1 on the left and right sides, the nwell left whole
    foreach {x1 x2} [list $O1 [expr {$O1 + $rw}] [expr {$O2 - $rw}] $O2] {
        cut {hvnsd,hvnsc,m1} $x1 $ym $x2 [expr {$ym + 1.0}]
    }
    lindex [checked iso_split] 0
} -match glob -result {0 {*2 unjoined pieces*}}

test isoring-notap "a closed ring with its taps erased: tied to no net" -body {
    impkit::cell_begin iso_notap
    lassign [nwell_ring [tub_at]] O1 P1 O2 P2 rw
    cut {hvnsd,hvnsc} $O1 $P1 $O2 $P2
    lindex [checked iso_notap] 0
} -match glob -result {0 {*carries no n+ tap contact*}}

test isoring-missing "a missing layout fails" -body {
    isoring::read_mag [file join $::isodir no_such_cell.mag]
} -returnCodes error -match glob -result {*there is no file*}

foreach {fixture why} {
    not_magic.mag     {*not a Magic layout*}
    garbled_rect.mag  {*garbled rect*}
    cut_short.mag     {*cut short*}
    nokit.mag         {*tech nokit is not a kit*}
    hierarchical.mag  {*hierarchical*}
    unparsed.mag      {*unparsed line*}
    empty.mag         {*not a Magic layout*}
} {
    test isoring-fixture-$fixture "an unreadable layout ($fixture) fails" -body {
        isoring::read_mag [file join $::isofix $fixture]
    } -returnCodes error -match glob -result $why
}

test isoring-main "the command exits 1 on a missing file and on no file, 0 on a closed tub" -body {
    set out {}
    foreach args [list [list [file join $::isodir no_such_cell.mag]] {} \
                      [list [file join $::isodir iso_closed.mag]]] {
        lappend out [isoring::main $args]
    }
    set out
} -output {*} -match glob -result {1 1 0}

rename tub_at {}
rename shift_all {}
rename checked {}
rename nwell_ring {}
rename cut {}
rename verdicts {}
cleanupTests
