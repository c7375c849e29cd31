# Rectifier bench tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "pcebench.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root benches lib pcesweep.tcl]
set ::pcefix [file join $::impkit_test::root tests fixtures pcebench]
set ::pcedir [file join $::impkit_test::root build tests pcebench]
file mkdir $::pcedir

# Points from {pdel_dbm vdc pce_pct} triples.
proc pts {args} {
    lmap t $args { lassign $t x v e; dict create pdel_dbm $x vdc $v pce_pct $e err_pct 0.0 }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# --- p1v_dbm: the first crossing of 1.0 V, interpolated on delivered power ---

test pce-p1v-lerp "1.0 V between -10 dBm (0.5 V) and -5 dBm (1.5 V): -7.5 dBm" -body {
    sweep::p_at [pts {-16 0.1 1} {-10 0.5 5} {-5 1.5 20} {0 2.5 40}] vdc 1.0
} -result -7.5

test pce-p1v-unequal "unequal steps either side: 0.9 V then 1.3 V at -6 and -4 dBm gives -5.5" -body {
    near [sweep::p_at [pts {-16 0.1 1} {-6 0.9 5} {-4 1.3 20}] vdc 1.0] -5.5 1e-12
} -result 1

test pce-p1v-first "two rises through 1.0 V: the first (least power) counts, in either shape" -body {
    list [sweep::p_at [pts {-16 0.1 1} {-10 1.2 5} {-8 0.8 5} {-6 1.4 20}] vdc 1.0] \
         [sweep::p_at [pts {-16 0.1 1} {-10 0.8 5} {-8 1.2 5} {-6 0.9 20} {-4 1.4 20}] vdc 1.0]
} -match glob -result {-11.* -9.0}

test pce-p1v-past "just past the level: 0.999 V at the last point never reaches it; 1.0 V does" -body {
    list [catch {sweep::p_at [pts {-16 0.1 1} {-4 0.999 5}] vdc 1.0} m] $m \
         [sweep::p_at [pts {-16 0.1 1} {-4 1.0 5}] vdc 1.0]
} -match glob -result {1 {*never reaches 1.0*} -4.0}

test pce-p1v-start "V_DC at 1.0 V already at the lowest point: no figure" -body {
    sweep::p_at [pts {-16 1.0 1} {-4 2.0 5}] vdc 1.0
} -returnCodes error -match glob -result {*already 1.0 at the lowest point*}

test pce-order "delivered power that falls with available power is refused" -body {
    sweep::p_at [pts {-16 0.1 1} {-4 2.0 5} {-5 2.1 5}] vdc 1.0
} -returnCodes error -match glob -result {*does not rise*}

test pce-garbled "a point without a number is refused, never taken as 0" -body {
    sweep::p_at [list [dict create pdel_dbm -16 vdc x pce_pct 1] [dict create pdel_dbm -4 vdc 2 pce_pct 5]] vdc 1.0
} -returnCodes error -match glob -result {*without a number for vdc*}

# --- span25_db: the widest interval at or over 25%, cut at -15 and +10 dBm ---

test pce-span-one "one region, crossings interpolated: 25% at -5 and +6 dBm, 11 dB" -body {
    set r [sweep::regions [pts {-16 0.1 0} {-7 0.5 15} {-3 1 35} {4 3 35} {8 3.5 15} {11 3 5}] pce_pct 25 -15 10]
    list [llength $r] [lmap x [lindex $r 0] {format %.3f $x}] [format %.3f [sweep::widest $r]]
} -result {1 {-5.000 6.000} 11.000}

foreach {name wide} {wider-first 0 wider-second 1} {
    test pce-span-two-$name "two disjoint regions, the $name: the widest counts" -body {
        # wider second: -6..-2 (4 dB) then 2..8 (6 dB); wider first: -6..0 (6 dB) then 3..5 (2 dB)
        set a [expr {$wide ? {{-7 1 20} {-6 1 25} {-2 1 25} {-1 1 20}} : {{-7 1 20} {-6 1 25} {0 1 25} {1 1 20}}}]
        set b [expr {$wide ? {{1 1 20} {2 1 25} {8 1 25} {9 1 20}} : {{2 1 20} {3 1 25} {5 1 25} {6 1 20}}}]
        set r [sweep::regions [pts {-16 0.1 0} {*}$a {*}$b {11 1 0}] pce_pct 25 -15 10]
        list [llength $r] [format %.3f [sweep::widest $r]]
    } -result {2 6.000}
}

test pce-span-end "a region that runs past +10 dBm is cut there" -body {
    set r [sweep::regions [pts {-16 0.1 0} {0 1 20} {2 1 30} {12 4 30}] pce_pct 25 -15 10]
    lmap x [lindex $r 0] {format %.3f $x}
} -result {1.000 10.000}

test pce-span-start "a region already at 25% at -15 dBm starts there" -body {
    set r [sweep::regions [pts {-17 0.1 30} {-5 1 30} {0 1 20} {11 1 10}] pce_pct 25 -15 10]
    lmap x [lindex $r 0] {format %.3f $x}
} -result {-15.000 -2.500}

test pce-span-past "just past the level: 24.99% is no region, 25.0% is one of zero width" -body {
    list [sweep::regions [pts {-16 0 0} {0 1 24.99} {11 1 0}] pce_pct 25 -15 10] \
         [llength [sweep::regions [pts {-16 0 0} {0 1 25.0} {11 1 0}] pce_pct 25 -15 10]]
} -result {{} 1}

test pce-span-cover "points that do not reach +10 dBm can't give a span" -body {
    sweep::regions [pts {-16 0 0} {0 1 30} {9 1 30}] pce_pct 25 -15 10
} -returnCodes error -match glob -result {*do not cover*}

# --- peak and pdel_err: the largest, in either order; only within the range ---

test pce-peak-order "the peak is the largest PCE within -15..+10 dBm, first or last" -body {
    list [sweep::peak [pts {-16 0 99} {-5 1 50} {0 1 40} {11 1 99}] pce_pct -15 10] \
         [sweep::peak [pts {-16 0 99} {-5 1 40} {0 1 50} {11 1 99}] pce_pct -15 10]
} -result {50 50}

test pce-err-order "pdel_err_pct is the worst point's, first or last" -body {
    set p [dict merge $pcesweep::defaults {figures {pdel_err_pct}}]
    set a [pts {-16 0 1} {0 1 2}]
    lset a 0 [dict replace [lindex $a 0] err_pct 3.0]
    set b [pts {-16 0 1} {0 1 2}]
    lset b 1 [dict replace [lindex $b 1] err_pct 3.0]
    list [dict get [pcesweep::figures $p $a] pdel_err_pct] [dict get [pcesweep::figures $p $b] pdel_err_pct]
} -result {3.0 3.0}

# --- the settle criterion: both figures under the limit ---

test pce-settled "moved and still to come: just under 0.5% settles, just past or unknown does not" -body {
    lmap {m q} {0.499 0.499 0.501 0.1 0.1 0.501 0.1 Inf} {
        rf::settled [dict create vdc 1.0 moved_pct $m remain_pct $q] 0.5
    }
} -result {1 0 0 0}

test pce-settled-mid "a midpoint with 0.5% to come keeps a point from settling; 0.499%, a drift too slow to extrapolate or none given does not" -body {
    lmap q {0.499 0.5 Inf ""} {
        rf::settled [dict create vdc 3.0 moved_pct 0.1 remain_pct 0.1 mid_remain_pct $q] 0.5
    }
} -result {1 0 1 1}

test pce-settled-floor "under the floor only the move counts: 0.0999 V with an unknown drift settles, 0.1 V does not" -body {
    lmap v {0.0999 0.1} {
        rf::settled [dict create vdc $v moved_pct 0.1 remain_pct Inf] 0.5 0.1
    }
} -result {1 0}

test pce-log-steps "a failed gmin step that a later step completed is no fault; one that nothing completed, or a singular matrix, is" -body {
    list [rf::log_fault "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nvdc = 1"] \
         [rf::log_fault "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\ndoAnalyses: iteration limit"] \
         [rf::log_fault "Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed"] \
         [rf::log_fault "Warning: singular matrix:  check node x"]
} -result {{} {Warning: Dynamic gmin stepping failed} {Warning: Dynamic gmin stepping failed} {Warning: singular matrix:  check node x}}

test pce-measure-missing "a measure missing from ngspice's output fails the point, never a 0" -body {
    rf::measures "vdc_last = 1.0\nvdc_before = 0.99\n" {vdc_last vdc_before node0}
} -returnCodes error -match glob -result {*no measure node0*}

test pce-measure-failed "a measure ngspice could not make (printed as failed) fails the point" -body {
    rf::measures "vdc_last = failed\n" {vdc_last}
} -returnCodes error -match glob -result {*no measure vdc_last*}

test pce-point-unsettled "a point whose V_DC still moves after max_seg segments is an error naming its figures" -setup {
    rename ::rf::segment ::rf::segment_kept
    proc ::rf::segment {o dir tag} {
        dict create vdc 1.0 moved_pct 0.6 remain_pct 0.2 next {vdd 1.0} ic {vdd 1.0} \
            win {vdd {1 1 1}} D 1e-8
    }
} -body {
    rf::point [dict create periods 160 nodes {vdd}] . x 0.5 3
} -cleanup {
    rename ::rf::segment {}
    rename ::rf::segment_kept ::rf::segment
} -returnCodes error -match glob -result {*x did not settle in 3 segments (480 periods): V_DC moved 0.600% over the last tenth, 0.200% still to come*}

test pce-point-after-ramp "after a ramped first segment the next starts from the state reached, later ones from the extrapolated state" -setup {
    rename ::rf::segment ::rf::segment_kept
    set ::starts {}
    set ::n 0
    proc ::rf::segment {o dir tag} {
        lappend ::starts [expr {[dict size [dict get $o ic]] ? [dict get $o ic vdd] : "-"}]
        incr ::n
        set v [expr {$::n * 0.1}]
        dict create vdc $v moved_pct [expr {$::n < 3 ? 1.0 : 0.01}] remain_pct [expr {$::n < 3 ? 1.0 : 0.01}] \
            next [dict create vdd [expr {$v + 1.0}]] ic [dict create vdd $v] win [dict create vdd [list $v $v $v]] D 1e-8
    }
} -body {
    rf::point [dict create periods 60 nodes {vdd} ramp 160 ic {}] . x 0.5 6
    set ::starts
} -cleanup {
    rename ::rf::segment {}
    rename ::rf::segment_kept ::rf::segment
    unset ::starts ::n
} -result {- 0.1 1.2}

test pce-point-repeat "a creep too slow to extrapolate settles when two segments end within a fifth of the limit" -setup {
    rename ::rf::segment ::rf::segment_kept
    set ::ends {2.6487 2.64557 2.64575}
    proc ::rf::segment {o dir tag} {
        set e [lindex $::ends 0]; set ::ends [lrange $::ends 1 end]
        dict create vdc $e moved_pct 0.01 remain_pct Inf next [dict create vdd $e] ic [dict create vdd $e] \
            win [dict create vdd [list [expr {$e - 0.0006}] [expr {$e - 0.0003}] $e]] D 1e-8
    }
} -body {
    set r [rf::point [dict create periods 160 nodes {vdd}] . x 0.5 6]
    list [dict get $r segs] [format %.4f [dict get $r remain_pct]]
} -cleanup {
    rename ::rf::segment {}
    rename ::rf::segment_kept ::rf::segment
    unset ::ends
} -result {3 0.0068}

test pce-point-repeat-far "two ends further apart than a fifth of the limit do not settle it" -setup {
    rename ::rf::segment ::rf::segment_kept
    set ::ends {2.60 2.64 2.68}
    proc ::rf::segment {o dir tag} {
        set e [lindex $::ends 0]; set ::ends [lrange $::ends 1 end]
        dict create vdc $e moved_pct 0.01 remain_pct Inf next [dict create vdd $e] ic [dict create vdd $e] \
            win [dict create vdd [list $e $e $e]] D 1e-8
    }
} -body {
    rf::point [dict create periods 160 nodes {vdd}] . x 0.5 3
} -cleanup {
    rename ::rf::segment {}
    rename ::rf::segment_kept ::rf::segment
    unset ::ends
} -returnCodes error -match glob -result {*did not settle in 3 segments*an unknown still to come*}

# a stand-in whose V_DC has settled while its midpoint moves 1% of V_DC across the windows
# of each segment, or of the first n of them
proc mid_segment {n} {
    rename ::rf::segment ::rf::segment_kept
    set ::n 0; set ::mid_n $n
    proc ::rf::segment {o dir tag} {
        incr ::n
        set mv [expr {$::n <= $::mid_n ? 1.0 : 0.01}]
        dict create vdc 1.0 moved_pct 0.01 remain_pct 0.01 mid_remain_pct Inf mid_moved_pct $mv \
            next {vdd 1.0 vmid 0.5} ic {vdd 1.0 vmid 0.5} win {vdd {1 1 1} vmid {0.49 0.495 0.5}} D 1e-8
    }
}
proc unmid_segment {} {
    rename ::rf::segment {}
    rename ::rf::segment_kept ::rf::segment
    unset ::n ::mid_n
}

test pce-settled-mid-moved "a midpoint that moved the limit across the windows holds a settled V_DC back, a smaller move does not" -body {
    set r [dict create vdc 1.0 moved_pct 0.01 remain_pct 0.01 mid_remain_pct Inf]
    list [rf::settled [dict replace $r mid_moved_pct 0.5] 0.5 0.1] [rf::settled [dict replace $r mid_moved_pct 0.49] 0.5 0.1] \
         [rf::settled [dict replace $r mid_moved_pct 5.0 vdc 0.05] 0.5 0.1]
} -result {0 1 1}

test pce-point-mid-holds "a midpoint that keeps moving holds the point back three segments, then it stands" -setup {
    mid_segment 99
} -body {
    set r [rf::point [dict create periods 60 nodes {vdd vmid} mid vmid] . x 0.5 8]
    list [dict get $r segs] [dict get $r mid_held]
} -cleanup unmid_segment -result {4 4}

test pce-point-mid-stops "a midpoint that stops moving after two segments settles the point at the third" -setup {
    mid_segment 2
} -body {
    set r [rf::point [dict create periods 60 nodes {vdd vmid} mid vmid mid_holds 3] . x 0.5 8]
    list [dict get $r segs] [dict exists $r mid_held]
} -cleanup unmid_segment -result {3 0}

test pce-aitken "Aitken's extrapolation of 1 - e^-t/tau: the limit; a stalled trend gives Inf" -body {
    set x [lmap t {1 2 3} { expr {2.0 * (1 - exp(-$t / 2.0))} }]
    lassign [rf::aitken {*}$x] xinf r
    list [near $xinf 2.0 1e-9] [lindex [rf::aitken 1.0 1.1 1.2] 1] [lindex [rf::aitken 1.0 1.1 1.0] 0]
} -result {1 Inf 1.0}

# --- the midpoint's slow mode: the secant on its drift, and the nodes that follow it ---

test pce-mid-secant "the secant through two drifts finds the zero, whichever segment drifted more" -body {
    # rate = -2e6 (v - 0.5) V/s: zero at 0.5 V
    set h1 {{0.3 400000.0} {0.35 300000.0}}
    set h2 {{0.35 300000.0} {0.3 400000.0}}
    list [format %.4f [rf::mid_next $h1 1e-8 2.0]] [format %.4f [rf::mid_next $h2 1e-8 2.0]]
} -result {0.5000 0.5000}

test pce-mid-capped "a secant whose zero lies far off moves at most a tenth of the top rail, up or down" -body {
    # two drifts that differ by a tenth: the zero lies 0.3 V past the last mean on a 2 V rail
    list [format %.3f [rf::mid_next {{0.50 330000.0} {0.53 300000.0}} 1e-8 2.0]] \
         [format %.3f [rf::mid_next {{0.50 -330000.0} {0.47 -300000.0}} 1e-8 2.0]]
} -result {0.730 0.270}

test pce-mid-probe "one segment: a probe step in the drift's direction, at least 1% and at most 5% of the top rail" -body {
    list [format %.3f [rf::mid_next {{0.5 1e3}} 1e-8 2.0]] [format %.3f [rf::mid_next {{0.5 -1e3}} 1e-8 2.0]] \
         [format %.3f [rf::mid_next {{0.5 1e9}} 1e-8 2.0]] [format %.3f [rf::mid_next {{1.97 1e9}} 1e-8 2.0]]
} -result {0.520 0.480 0.600 1.980}

test pce-mid-low "a midpoint whose zero lies near VSS is reached, not held at a tenth of the rail" -body {
    # rate = -1e6 (v - 0.05): zero at 0.05 V on a 2 V rail
    format %.4f [rf::mid_next {{0.3 -250000.0} {0.2 -150000.0}} 1e-8 2.0]
} -result 0.0500

test pce-mid-recentre "nodes keep their share of each half when the midpoint moves" -body {
    set st [dict create vdd 2.0 vmid 0.8 a 1.4 c 0.4]
    set r [rf::recentre $st vmid vdd 1.0]
    lmap n {vdd vmid a c} { format %.3f [dict get $r $n] }
} -result {2.000 1.000 1.500 0.500}

test pce-mid-recentre-reversed "a node under VSS, or a midpoint within 1% of a rail: the state stays" -body {
    set a [rf::recentre [dict create vdd 2.0 vmid 0.05 a 1.4 c -0.36] vmid vdd 0.2]
    set b [rf::recentre [dict create vdd 2.0 vmid 0.015 a 1.4 c 0.01] vmid vdd 0.2]
    set c [rf::recentre [dict create vdd 2.0 vmid 0.025 a 1.4 c 0.01] vmid vdd 0.2]
    list [lmap n {vdd vmid a c} { format %.3f [dict get $a $n] }] [lmap n {vdd vmid a c} { format %.3f [dict get $b $n] }] \
         [format %.3f [dict get $c vmid]]
} -result {{2.000 0.050 1.400 -0.360} {2.000 0.015 1.400 0.010} 0.200}

# --- valid states: a point whose cell is reversed is run again along the tag's path ---

set ::cells {{n1 0 xdut.c} {n2 xdut.c xdut.d} {n3 xdut.d vmid} {p1 vmid xdut.a} {p2 xdut.a xdut.b} {p3 xdut.b vdd}}

# rf::point in place of ngspice: a start from a given state settles in the fixture's state, a
# run along the tag's path (o holds ramp) in state_valid.state, or fails when ::ramp_fails is set
proc stub_point {fixture} {
    rename ::rf::point ::rf::point_kept
    set ::stub_fixture $fixture
    set ::ramp_fails 0
    proc ::rf::point {o dir tag limit max_seg} {
        if {[dict exists $o ramp]} {
            if {$::ramp_fails} { error "rf: ${tag} did not settle in $max_seg segments" }
            set st [rf::read_state [file join $::pcefix state_valid.state]]
        } else {
            set st [rf::read_state [file join $::pcefix $::stub_fixture]]
        }
        dict create vdc [dict get $st vdd] ic $st tag $tag ramp_seen [dict exists $o ramp]
    }
}
proc unstub_point {} {
    rename ::rf::point {}
    rename ::rf::point_kept ::rf::point
}

test pce-valid-reversed "a state with a reversed cell (n2) is flagged and replaced by the run along the tag's path" -setup {
    stub_point state_reversed.state
} -body {
    set count 0
    set r [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic {}] . x 0.5 6 count 2]
    list $count [dict get $r ramped] [dict get $r ramp_seen] [dict get $r tag] [format %.2f [dict get $r vdc]] \
         [rf::steps_text [dict get $r replaced]] [rf::reversed [dict get $r steps]]
} -cleanup unstub_point -result {1 1 1 x_ramp 1.00 {0.600 -1.130 1.900 / 0.380 0.380 1.150} {}}

test pce-valid-kept "a state with every step above zero stands as settled, no run along the path" -setup {
    stub_point state_valid.state
} -body {
    set count 0
    set r [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic {}] . x 0.5 6 count 2]
    list $count [dict get $r ramped] [dict get $r ramp_seen] [rf::steps_text [dict get $r steps]]
} -cleanup unstub_point -result {0 0 0 {0.110 0.120 0.140 / 0.200 0.210 0.220}}

test pce-valid-floor "a reversed cell at V_DC just under 0.3 V stands (leakage sets the steps there); at 0.3 V it is replaced" -setup {
    stub_point state_reversed.state
    rename ::rf::point ::rf::point_fixture
    proc ::rf::point {o dir tag limit max_seg} {
        set r [rf::point_fixture $o $dir $tag $limit $max_seg]
        if {![dict get $r ramp_seen]} { dict set r vdc $::floor_vdc }
        return $r
    }
} -body {
    set out {}
    foreach ::floor_vdc {0.2999 0.3} {
        set count 0
        set r [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic {}] . x 0.5 6 count 2]
        lappend out [dict get $r ramped] $count
    }
    set out
} -cleanup {
    rename ::rf::point {}
    rename ::rf::point_fixture ::rf::point
    unstub_point
} -result {0 0 1 1}

test pce-valid-tolerance "a step just past -10 mV is reversed; one at -10 mV or over is not" -body {
    list [rf::reversed {n1 -0.0101 n2 0.2}] [rf::reversed {n1 -0.01 n2 0.2}] [rf::reversed {n1 -0.003 n2 0.2}]
} -result {n1 {} {}}

test pce-valid-order "steps of 0.11 V and -0.02 V, in both orders: only the -0.02 V cell is reversed" -body {
    list [rf::reversed [rf::cell_steps {c 0.11 d 0.09} {{n1 0 c} {n2 c d}}]] \
         [rf::reversed [rf::cell_steps {c -0.02 d 0.09} {{n1 0 c} {n2 c d}}]] \
         [rf::reversed [rf::cell_steps {c 0.11 d 0.11} {{n1 0 c} {n2 c d}}]]
} -result {n2 n1 {}}

test pce-valid-inherited "a point whose start had the same cell reversed stands; one reversed anew is replaced" -setup {
    stub_point state_reversed.state
} -body {
    set count 0
    set rev [rf::read_state [file join $::pcefix state_reversed.state]]
    set a [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic $rev] . x 0.5 6 count 2]
    set b [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 \
               ic [rf::read_state [file join $::pcefix state_valid.state]]] . y 0.5 6 count 2]
    list [dict get $a ramped] [dict get $b ramped] $count
} -cleanup unstub_point -result {0 1 1}

test pce-valid-idle "a cell at +9 mV in the start that goes reversed stands; one at +11 mV is replaced" -setup {
    stub_point state_reversed.state
} -body {
    set out {}
    foreach d {0.009 0.011} {
        set count 0
        set st [rf::read_state [file join $::pcefix state_valid.state]]
        # cell n2 of the start: D - C = d
        dict set st xdut.d [expr {[dict get $st xdut.c] + $d}]
        set r [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic $st] . x 0.5 6 count 2]
        lappend out [dict get $r ramped]
    }
    set out
} -cleanup unstub_point -result {0 1}

test pce-valid-inherited-floor "a start under 0.3 V whose cell was reversed by leakage passes nothing on" -setup {
    stub_point state_reversed.state
} -body {
    set count 0
    set rev [dict replace [rf::read_state [file join $::pcefix state_reversed.state]] vdd 0.2999]
    set a [rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic $rev] . x 0.5 6 count 2]
    list [dict get $a ramped] $count
} -cleanup unstub_point -result {1 1}

test pce-valid-third "a third point reversed anew in one corner fails the run; two are replaced" -setup {
    stub_point state_reversed.state
} -body {
    set count 0
    set o [dict create cells $::cells ramp 160 rectifies_from 0.3 ic {}]
    set a [rf::valid_point $o . g1 0.5 6 count 2]
    set b [rf::valid_point $o . g2 0.5 6 count 2]
    list [dict get $a ramped] [dict get $b ramped] $count [catch {rf::valid_point $o . g3 0.5 6 count 2} m] $m
} -cleanup unstub_point -match glob -result {1 1 2 1 {*g3 settled with cells n2 reversed*runs along the tag's path are spent*}}

test pce-valid-ramp-unsettled "a run along the tag's path that does not settle fails the point" -setup {
    stub_point state_reversed.state
    set ::ramp_fails 1
} -body {
    set count 0
    rf::valid_point [dict create cells $::cells ramp 160 rectifies_from 0.3 ic {}] . x 0.5 6 count 2
} -cleanup unstub_point -returnCodes error -match glob -result {*x_ramp did not settle*}

test pce-valid-no-node "a cell whose node the state lacks fails, never a step of 0" -body {
    rf::cell_steps [rf::read_state [file join $::pcefix state_valid.state]] {{n1 0 xdut.c} {n4 xdut.c xdut.e}}
} -returnCodes error -match glob -result {*no node xdut.e (cell n4)*}

foreach {fixture why} {
    state_garbled.state {*state_garbled.state:2: 'vmid 0.3x7' is not a node and its volts*}
    state_twice.state   {*state_twice.state:3: node vdd twice*}
    state_short.state   {*state_short.state:2: 'vmid' is not a node and its volts*}
    state_empty.state   {*state_empty.state holds no node*}
    no_such.state       {*there is no state file*}
} {
    test pce-state-[file rootname $fixture] "a state file that can't be read ($fixture) fails" -body {
        rf::read_state [file join $::pcefix $fixture]
    } -returnCodes error -match glob -result $why
}

test pce-state-roundtrip "a state written and read back holds the same nodes and volts" -body {
    set st [rf::read_state [file join $::pcefix state_reversed.state]]
    rf::write_state [file join $::pcedir rt.state] $st
    set back [rf::read_state [file join $::pcedir rt.state]]
    list [expr {[dict keys $back] eq [dict keys $st]}] [lmap {n v} $back { expr {$v == [dict get $st $n]} }]
} -result {1 {1 1 1 1 1 1}}

test pce-ramp-deck "the run along the tag's path ramps the EMF from 0 over its periods; a plain run switches it on" -body {
    set o [dict create header h.spice netlist n.spice cell c ports {rfp rfn vdd vmid 0} freq 1e9 rs 50.0 \
               rl 10e3 vs 0.8 periods 100 steps 20 ic {} nodes {vdd} title t]
    set plain [rf::deck $o]
    dict set o ramp 50
    set ramped [rf::deck $o]
    list [regexp -line {^VSP sp 0 sin\(0 0.4 1e9\)$} $plain] [regexp {BSP} $plain] \
         [regexp -line {^BSP sp 0 V = 0.4 \* min\(time / 5e-08, 1\) \* sin\(6283185307.18 \* time\)$} $ramped] \
         [regexp -line {^BSN sn 0 V = -0.4 } $ramped] [regexp {VSP} $ramped] [regexp -line {^VIL vdd vload 0$} $plain]
} -result {1 0 1 1 0 1}

test pce-hold-deck "hold_off puts a 0 V source from the shunt gate to VSS; without it there is none" -body {
    set o [dict create header h.spice netlist n.spice cell c ports {rfp rfn vdd vmid 0} freq 1e9 rs 50.0 \
               rl 10e3 vs 0.8 periods 100 steps 20 ic {} nodes {vdd} title t]
    set plain [rf::deck $o]
    dict set o hold xdut.sg_lim
    set held [rf::deck $o]
    dict set o hold ""
    set empty [rf::deck $o]
    list [regexp {VHOLD} $plain] [regexp -line {^VHOLD xdut.sg_lim 0 0$} $held] [regexp {VHOLD} $empty]
} -result {0 1 0}

test pce-hold-no-node "a shunt gate to hold off that is not a node of the block fails" -setup {
    set e [list netlist [file join $::pcefix wired.spice] header h.spice dir [file join $::pcedir hold]]
} -body {
    set p [dict merge $pcesweep::defaults {cell wired ports {xa xb s b} rails {xa} pnp 0 hold_off 1 shunt_gate xdut.sg_lim}]
    pcesweep::prepare $p $e
} -returnCodes error -match glob -result {*shunt gate xdut.sg_lim to hold off is not a node of wired*}

test pce-hold-node "a shunt gate that is a node of the block passes the check" -setup {
    set e [list netlist [file join $::pcefix wired.spice] header h.spice dir [file join $::pcedir hold]]
} -body {
    set p [dict merge $pcesweep::defaults {cell wired ports {xa xb s b} rails {xa} pnp 0 hold_off 1 shunt_gate xdut.xa_1}]
    lindex [pcesweep::prepare $p $e] 1
} -result 0

# --- the load's power through its own probe against V_DC^2 / R_L (row pout_agree) ---

test pce-pout-r "an R load: v*i through the probe equals V_DC^2 / R_L within rounding" -body {
    set cols [power::samples [file join $::pcefix load_r.txt]]
    set t [dict get $cols time]
    lassign [power::load $cols 10e3 [lindex $t 0] [lindex $t end]] p v e
    list [format %.6f $v] [format %.3f [expr {1e6 * $p}]] [expr {$e < 1e-3}]
} -result {1.200000 144.000 1}

test pce-pout-probe "a probe that reads 2% more current: 2%" -body {
    set cols [power::samples [file join $::pcefix load_probe2.txt]]
    set t [dict get $cols time]
    format %.3f [lindex [power::load $cols 10e3 [lindex $t 0] [lindex $t end]] 2]
} -result 2.000

test pce-pout-wrong-rl "R_L taken twice too large in the formula: the load's power reads 100% over it" -body {
    set cols [power::samples [file join $::pcefix load_r.txt]]
    set t [dict get $cols time]
    format %.1f [lindex [power::load $cols 20e3 [lindex $t 0] [lindex $t end]] 2]
} -result 100.0

foreach {fixture why} {
    load_garbled.txt   {*'x.200587785252e+00' is not a number*}
    load_nocurrent.txt {*no column i(vil)*}
    no_such.txt        {*there is no file*}
} {
    test pce-pout-[file rootname $fixture] "load samples that can't be used ($fixture) fail" -body {
        set cols [power::samples [file join $::pcefix $fixture]]
        set t [dict get $cols time]
        power::load $cols 10e3 [lindex $t 0] [lindex $t end]
    } -returnCodes error -match glob -result $why
}

test pce-pout-order "pout_err_pct is the worst point's, first or last" -body {
    set p [dict create lo_dbm -15 hi_dbm 10 figures pout_err_pct]
    set a [list [dict create pout_err_pct 0.3] [dict create pout_err_pct 0.1]]
    set b [list [dict create pout_err_pct 0.1] [dict create pout_err_pct 0.3]]
    list [dict get [pcesweep::figures $p $a] pout_err_pct] [dict get [pcesweep::figures $p $b] pout_err_pct]
} -result {0.3 0.3}

# --- the grid and its refinement, on a synthetic rectifier in place of ngspice ---
# delivered power rises 2 dB a step of available power; PCE = 60% exp(-((x - 3)/7)^2) at x dBm
# delivered, so 25% is crossed at 3 -/+ 7 sqrt(ln 2.4) dBm; V_DC = sqrt(PCE R_L P_del).

proc synth {scale top} {
    proc ::pcesweep::point {p e dut tag pav ic} [string map [list @S $scale @T $top] {
        set x [expr {min(-18.0 + 2.0 * ($pav + 2.0), @T)}]
        set pce [expr {60.0 * exp(-pow(($x - 3.0) / 7.0, 2))}]
        set pw [expr {1e-3 * pow(10, $x / 10.0)}]
        set v [expr {@S * sqrt($pce / 100.0 * [dict get $p rl] * $pw)}]
        return [dict create pav_dbm $pav pdel_dbm $x vdc $v pce_pct $pce err_pct 0.0 pout_err_pct 0.0 ic {} tag $tag \
                    segs 1 periods 1 moved_pct 0 remain_pct 0]
    }]
}

test pce-sweep-synth "grid and refinement on the synthetic rectifier: figures near the analytic ones" -setup {
    rename ::pcesweep::point ::pcesweep::point_kept
    synth 1.0 100.0
} -body {
    set p $pcesweep::defaults
    set pts [pcesweep::sweep $p {} {}]
    set f [pcesweep::figures $p $pts]
    set span [expr {2 * 7.0 * sqrt(log(2.4))}]
    list [near [dict get $f pce_peak_pct] 60.0 0.05] [near [dict get $f span25_db] $span 0.1] \
         [expr {[dict get $f p1v_dbm] > -4.0 && [dict get $f p1v_dbm] < -3.5}] \
         [expr {[dict get [lindex $pts 0] pdel_dbm] < -15.0}] [expr {[dict get [lindex $pts end] pdel_dbm] >= 10.0}]
} -cleanup {
    rename ::pcesweep::point {}
    rename ::pcesweep::point_kept ::pcesweep::point
} -result {1 1 1 1 1}

test pce-sweep-nospan "a rectifier whose delivered power stops at +5 dBm: the grid can't span, an error" -setup {
    rename ::pcesweep::point ::pcesweep::point_kept
    synth 1.0 5.0
} -body {
    pcesweep::sweep $pcesweep::defaults {} {}
} -cleanup {
    rename ::pcesweep::point {}
    rename ::pcesweep::point_kept ::pcesweep::point
} -returnCodes error -match glob -result {*the grid delivers only 5.00 dBm*}

test pce-sweep-no1v "a rectifier that never makes 1.0 V: no p1v_dbm, an error" -setup {
    rename ::pcesweep::point ::pcesweep::point_kept
    synth 0.2 100.0
} -body {
    set p $pcesweep::defaults
    pcesweep::figures $p [pcesweep::sweep $p {} {}]
} -cleanup {
    rename ::pcesweep::point {}
    rename ::pcesweep::point_kept ::pcesweep::point
} -returnCodes error -match glob -result {*never reaches 1.0*}

# --- the two power methods against a hand calculation, in ngspice ---
# The bench's source into a load across RFP and RFN: the hand calculation takes the divider of
# R_S and the load's impedance Z; only the resistor R of the load dissipates.

proc load_power {name body rs pav_dbm hand {steps 20}} {
    set f [open [file join $::pcedir $name.spice] w]
    # a fixed 1 V on VDD gives the load probe a V_DC to compare
    puts $f ".subckt $name rfp rfn vdd vmid vss\n$body\nVDCL vdd vss 1.0\n.ends $name"
    close $f
    set hdr [file join $::pcedir empty_header.spice]
    set f [open $hdr w]; puts $f "* no models: the loads are ideal elements of the test"; close $f
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $::pcedir
    set ::env(PDK) ihp-sg13g2
    set o [dict create header $hdr netlist [file join $::pcedir $name.spice] cell $name \
               ports {rfp rfn vdd vmid 0} freq 953e6 rs $rs rl 10e3 \
               vs [rf::vs_for [rf::watts $pav_dbm] $rs] periods 40 steps $steps ic {} nodes {vdd} title $name]
    set r [rf::segment $o $::pcedir $name]
    list [expr {100.0 * abs([dict get $r pdel_w] - $hand) / $hand}] \
         [expr {100.0 * abs([dict get $r pdel_four_w] - $hand) / $hand}]
}

test pce-power-r "both methods on a 200 Ohm resistor: within 0.1% of the hand calculation" -body {
    # V_load = V_S 200/250; P = V_load^2 / (2 * 200)
    set vs [rf::vs_for [rf::watts 0.0] 50.0]
    set hand [expr {pow($vs * 200.0 / 250.0, 2) / (2 * 200.0)}]
    lmap e [load_power rload200 "R1 rfp rfn 200" 50.0 0.0 $hand] { expr {$e < 0.1} }
} -result {1 1}

# The simulator's trapezoidal integration shortens a capacitor's reactance by about
# (w h)^2 / 12 at step h: 0.8% at 20 steps a period, the benches' step, which moves this load's
# power by about 0.5%; at 40 steps a quarter of that. Dropping cos(phi) would put the
# fundamental's power 113% high.
test pce-power-rc "both methods on 100 Ohm parallel to 3 pF (cos(phi) near 0.47): within 1% at 20 steps a period, 0.2% at 40" -body {
    set w [expr {2 * acos(-1) * 953e6}]
    # Z = R / (1 + j w R C), as real and imaginary parts
    set R 100.0; set C 3e-12
    set d [expr {1 + pow($w * $R * $C, 2)}]
    set zr [expr {$R / $d}]; set zi [expr {-$w * $R * $R * $C / $d}]
    set vs [rf::vs_for [rf::watts 0.0] 50.0]
    # |V_load| = V_S |Z| / |R_S + Z|
    set vl [expr {$vs * hypot($zr, $zi) / hypot(50.0 + $zr, $zi)}]
    set hand [expr {$vl * $vl / (2 * $R)}]
    concat [lmap e [load_power rc100 "R1 rfp rfn 100\nC1 rfp rfn 3p" 50.0 0.0 $hand] { expr {$e < 1.0} }] \
           [lmap e [load_power rc100 "R1 rfp rfn 100\nC1 rfp rfn 3p" 50.0 0.0 $hand 40] { expr {$e < 0.2} }]
} -result {1 1 1 1}

# --- the power methods on samples ---

# Samples of 0.5 sin(wt + 30 deg) and 0.01 sin(wt - 30 deg) at n steps a period over k periods.
proc waves {n k} {
    set w [expr {2 * acos(-1) * 953e6}]; set T [expr {1.0 / 953e6}]
    set d [expr {acos(-1) / 6}]
    set cols [dict create time {} v(rfp) {} i(vip) {} v(rfn) {} i(vin) {}]
    for {set j 0} {$j <= $n * $k} {incr j} {
        set t [expr {$j * $T / $n}]
        dict lappend cols time $t
        dict lappend cols v(rfp) [expr {0.5 * sin($w * $t + $d)}]
        dict lappend cols i(vip) [expr {0.01 * sin($w * $t - $d)}]
        dict lappend cols v(rfn) [expr {-0.5 * sin($w * $t + $d)}]
        dict lappend cols i(vin) [expr {-0.01 * sin($w * $t - $d)}]
    }
    return $cols
}

test pce-power-both "both methods on 60 degrees: 2 x 1/2 0.5 0.01 cos(60) = 2.5 mW, either way" -body {
    set T [expr {1.0 / 953e6}]
    lassign [power::both [waves 20 4] 953e6 $T [expr {3 * $T}]] pvi pf
    list [near $pvi 2.5e-3 1e-9] [near $pf 2.5e-3 1e-9]
} -result {1 1}

test pce-power-phase "the fundamental's magnitude and the phase between v and i" -body {
    set T [expr {1.0 / 953e6}]
    set c [waves 20 4]
    lassign [power::fundamental $c v(rfp) 953e6 $T [expr {3 * $T}]] vm vp
    lassign [power::fundamental $c i(vip) 953e6 $T [expr {3 * $T}]] im ip
    list [format %.6f $vm] [format %.6f $im] [format %.3f [expr {$vp - $ip}]]
} -result {0.500000 0.010000 60.000}

test pce-power-window "a window the samples do not cover fails, never a partial mean" -body {
    set T [expr {1.0 / 953e6}]
    power::both [waves 20 2] 953e6 $T [expr {3 * $T}]
} -returnCodes error -match glob -result {*do not cover*}

test pce-power-window-rounding "an end a ten-millionth of the window past the last sample is that sample; two millionths past fails" -body {
    set t {0.0 1.0 2.0 3.0}; set x {1.0 1.0 1.0 1.0}
    list [power::mean $t $x 1.0 [expr {3.0 + 2e-7}]] [catch {power::mean $t $x 1.0 [expr {3.0 + 4e-6}]} m] [string match *cover* $m]
} -result {1.0 1 1}

foreach {fixture why} {
    samples_garbled.txt  {*'1.x0e-01' is not a number*}
    samples_short.txt    {*2 values, 3 columns*}
    samples_few.txt      {*too few samples*}
    samples_notime.txt   {*does not start with a time column*}
} {
    test pce-samples-[file rootname $fixture] "samples that can't be read ($fixture) fail" -body {
        power::samples [file join $::pcefix $fixture]
    } -returnCodes error -match glob -result $why
}

test pce-samples-missing "a missing samples file fails" -body {
    power::samples [file join $::pcefix no_such.txt]
} -returnCodes error -match glob -result {*there is no file*}

# --- why the midpoint is VMID: ngspice grounds any node named gnd, a subcircuit's port too ---

# the source's current: 1 mA when the port is ground (R2 shorted), 0.5 mA through both resistors
test pce-gnd-trap "a 1 kOhm divider through a subcircuit port draws 1 mA when the port is gnd, 0.5 mA when vmid" -body {
    set out {}
    foreach port {gnd vmid} {
        set f [open [file join $::pcedir gnd_$port.sp] w]
        puts $f "* port $port\n.subckt dut a $port\nR1 a $port 1k\n.ends\nX1 n1 n2 dut\nV1 n1 0 1\nR2 n2 0 1k\n.op\n.control\nrun\nlet ma = -1000*i(v1)\nprint ma\n.endc\n.end"
        close $f
        set log [exec sh -c "cd [list $::pcedir] && ngspice -b gnd_$port.sp 2>&1"]
        if {![regexp -line {^ma\s+=\s+(\S+)} $log -> v]} { error "no current in the output" }
        lappend out [format %.3f $v]
    }
    set out
} -result {1.000 0.500}

# --- the netlist reader and the PNP insertion ---

test pce-netlist-flatten "the fixture block: its devices flattened, nodes as ngspice names them" -body {
    set d [netlist::flatten [netlist::read [file join $::pcefix pair.spice]] block {rfp rfn vdd vmid 0} xdut]
    list [llength $d] [lsort -unique [lmap x $d {dict get $x kind}]] \
         [dict get [lindex $d 0] path] [dict get [lindex $d 0] nodes]
} -result {11 {C R mim mos} xdut.xp1.x0 {xdut.x1 xdut.y1 vdd vmid}}

# XP1 of the block: the pair's B at VMID, S at VDD, XA at x1; collector 0, base the body, emitter
# the terminal; the dummy (as=0) takes the kit's default 8u x 0.34u on both its terminals
test pce-pnp-insert "a PNP for each PMOS p+ terminal with its model's area; none for the NMOS" -body {
    lassign [netlist::with_pnps [file join $::pcefix pair.spice]] text count
    set f [open [file join $::pcedir pnp.spice] w]; puts $f $text; close $f
    set d [netlist::flatten [netlist::read [file join $::pcedir pnp.spice]] block {rfp rfn vdd vmid 0} xdut]
    set pnp [lmap x $d { expr {[dict get $x kind] eq "pnp" ? $x : [continue]} }]
    set a [lmap x $pnp { if {[string match xdut.xp1.* [dict get $x path]]} { list [dict get $x nodes] [dict get $x params a] } else continue }]
    list $count [llength $pnp] $a
} -result {4 8 {{{0 vmid xdut.x1} 1.52e-12} {{0 vmid vdd} 2e-12} {{0 vmid vdd} 2.72e-12} {{0 vmid vdd} 2.72e-12}}}

test pce-pnp-merge "merged, one PNP a pair of nets, pieces joined by wiring resistors one net, m the count it stands for" -body {
    lassign [netlist::with_pnps [file join $::pcefix wired.spice] 1] text count
    set lines [lsort [lsearch -all -inline -glob [split $text \n] xqsub_*]]
    list $count $lines
} -result {6 {{xqsub_b_s 0 b s pnpMPA a=2e-12 p=9e-06 m=3} {xqsub_b_xa 0 b xa pnpMPA a=1.26e-12 p=8.38e-06 m=2} {xqsub_b_xb 0 b xb pnpMPA a=1.52e-12 p=8.38e-06 m=1}}}

test pce-pnp-merge-pair "merged on the pair fixture: the dummy's two terminals and the source one instance of three" -body {
    lassign [netlist::with_pnps [file join $::pcefix pair.spice] 1] text count
    set f [open [file join $::pcedir pnpm.spice] w]; puts $f $text; close $f
    set d [netlist::flatten [netlist::read [file join $::pcedir pnpm.spice]] block {rfp rfn vdd vmid 0} xdut]
    set pnp [lmap x $d { expr {[dict get $x kind] eq "pnp" ? $x : [continue]} }]
    set a [lmap x $pnp { if {[string match xdut.xp1.* [dict get $x path]]} { list [dict get $x nodes] [dict get $x params a] [dict get $x params m] } else continue }]
    list $count [llength $pnp] $a
} -result {4 4 {{{0 vmid xdut.x1} 1.52e-12 1} {{0 vmid vdd} 2.48e-12 3}}}

test pce-pnp-body-tied "no PNP for a p+ terminal on its body's net, a piece of it across wiring included; the others stand" -body {
    set out {}
    foreach merge {0 1} {
        lassign [netlist::with_pnps [file join $::pcefix body_tied.spice] $merge] text count
        lappend out $count [lsort [lmap l [lsearch -all -inline -glob [split $text \n] xqsub_*] { lrange $l 0 3 }]]
    }
    set out
} -result {4 {{xqsub_x0_d 0 s xa} {xqsub_x1_d 0 b xb} {xqsub_x2_d 0 b xa} {xqsub_x2_s 0 b s}} 4 {{xqsub_b_s 0 b s} {xqsub_b_xa 0 b xa} {xqsub_b_xb 0 b xb} {xqsub_s_xa 0 s xa}}}

test pce-junctions-default "the kit's default areas, even and odd finger counts" -body {
    # even ng=8, w=64u: as = 8u (2 z1 + 3 z2) = 14.56p, ad = 8u z2/2 8 = 12.16p
    lassign [list [netlist::junctions {w 64u ng 8}] [netlist::junctions {w 8u ng 1}]] e o
    list [format %.4g [dict get $e as]] [format %.4g [dict get $e ad]] [format %.4g [dict get $o as]]
} -result {1.456e-11 1.216e-11 2.72e-12}

foreach {fixture why} {
    unparsed.spice       {*a device of a kind this reader does not take*}
    unknown_model.spice  {*neither in this file nor a kit device*}
    nodes_count.spice    {*gives 3 nodes to sg13_hv_pmos, which has 4*}
    cut_short.spice      {*has no .ends*}
    outside.spice        {*a device outside any .subckt*}
    garbled_value.spice  {*'1x0' is not a number*}
} {
    test pce-netlist-[file rootname $fixture] "a netlist that can't be read ($fixture) fails" -body {
        netlist::read [file join $::pcefix $fixture]
    } -returnCodes error -match glob -result $why
}

test pce-netlist-missing "a missing netlist fails" -body {
    netlist::read [file join $::pcefix no_such.spice]
} -returnCodes error -match glob -result {*there is no file*}

rename pts {}
rename near {}
rename synth {}
rename load_power {}
rename waves {}
cleanupTests
