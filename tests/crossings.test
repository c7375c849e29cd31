# Corner crossings tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "crossings.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root benches crossings.tcl]
set ::xfix [file join $::impkit_test::root tests fixtures crossings]

# One corner's benches, as they print, with the figures given replacing the defaults.
proc x_corner {args} {
    set d [dict create \
               p1v953 {p1v_dbm -4.2 pdel_err_pct 2.0 pout_err_pct 0.001} \
               peak953 {pce_peak_pct 50.0 pdel_err_pct 2.5 pout_err_pct 0.001} \
               pce953 {span25_db 10.0 pdel_err_pct 2.7 pout_err_pct 0.01}]
    foreach {b k v} $args { dict set d $b $k $v }
    return $d
}

proc x_table {results} {
    set guides [dict create]
    dict for {c -} $results { dict set guides $c g_$c }
    crossings::table $results $guides [crossings::limits [file join $::xfix limits.toml]]
}

test crossings-corners "each crossing corner and the guide it takes" -body {
    crossings::corners [file join $::xfix corners.toml]
} -result {ss_bcs_0 ss_0 ff_wcs_85 ff_85}

test crossings-corner-no-guide "a crossing corner without a guide fails" -body {
    crossings::corners [file join $::xfix noguide.toml]
} -returnCodes error -match glob -result {*corner ss_bcs_0 names no guide*}

test crossings-limits "a row's bench, figure and sense" -body {
    set l [crossings::limits [file join $::xfix limits.toml]]
    list [dict get $l p_1v] [dict get $l span_25 sense]
} -result {{bench p1v953 figure p1v_dbm sense most bound -4.0 unit dBm} least}

test crossings-met "every row met: a margin for each, no miss" -body {
    lassign [x_table [dict create a [x_corner]]] text misses
    list [regexp -line {^\| a \| g_a \| -4.20 \(\+0.20\) \| 50.00 \(\+15.00\) \| 10.00 \(\+2.00\) \|} $text] $misses
} -result {1 {}}

test crossings-just-past "a value just past each kind of bound is a miss, one on the bound is not" -body {
    lassign [x_table [dict create \
        on [x_corner p1v953 p1v_dbm -4.0 pce953 span25_db 8.0] \
        past [x_corner p1v953 p1v_dbm -3.999 pce953 span25_db 7.999]]] text misses
    lmap m $misses { lrange $m 0 2 }
} -result {{past p_1v -3.999} {past span_25 7.999}}

test crossings-both-orders "misses follow the corners, whichever comes first" -body {
    set a [lindex [x_table [dict create x [x_corner peak953 pce_peak_pct 34.0] y [x_corner]]] 1]
    set b [lindex [x_table [dict create y [x_corner] x [x_corner peak953 pce_peak_pct 34.0]]] 1]
    list [lmap m $a { lrange $m 0 1 }] [lmap m $b { lrange $m 0 1 }]
} -result {{{x pce_peak}} {{x pce_peak}}}

test crossings-missing-figure "a bench that printed no figure of a row fails" -body {
    set c [x_corner]
    dict unset c pce953 span25_db
    x_table [dict create a $c]
} -returnCodes error -match glob -result {*a: pce953 printed no span25_db*}

test crossings-garbled-figure "a printed figure that is no number fails" -body {
    crossings::figures "p1v_dbm = -3.x5\npdel_err_pct = 2.0\n"
} -returnCodes error -match glob -result {*p1v_dbm is no number*}

test crossings-figures "only name = value lines are figures" -body {
    crossings::figures "sweep: started\np1v_dbm = -3.05\npce953: a note\n"
} -result {p1v_dbm -3.05}

test crossings-no-limits "limits without one of the rows fail" -body {
    crossings::table {} {} [dict create p_1v {bench p1v953 figure p1v_dbm sense most bound -4 unit dBm}]
} -returnCodes error -match glob -result {*the limits have no row pce_peak*}

test crossings-no-file "a corners file that is not there fails" -body {
    crossings::corners [file join $::xfix no_such.toml]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
