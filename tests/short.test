# pce953 short form tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "short.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root benches lib short.tcl]
set ::gfix [file join $::impkit_test::root tests fixtures guide]

# --- guide files ---

test short-guide-read "a guide of three points: its keys, nodes and the middle point's state" -body {
    set g [guide::read [file join $::gfix good.guide]]
    list [dict get $g corner] [dict get $g nodes] [llength [dict get $g points]] [dict get [lindex [dict get $g points] 1] ic]
} -result {tt_27 {vdd vmid} 3 {vdd 0.5 vmid 0.25}}

foreach {fixture why} {
    garbled.guide      {*'1x0' is not a number*}
    short_row.guide    {*5 numbers, not 6*}
    not_rising.guide   {*available power does not rise*}
    no_md5.guide       {*has no md5 line*}
    few.guide          {*2 points, at least 3*}
    twice.guide        {*a second run line*}
    unknown_line.guide {*a line this reader does not know*}
    no_such.guide      {*there is no guide*}
} {
    test short-guide-[file rootname $fixture] "a guide that can't be read ($fixture) fails" -body {
        guide::read [file join $::gfix $fixture]
    } -returnCodes error -match glob -result $why
}

test short-guide-at "values between two points interpolate, outside the points the nearest end's" -body {
    set g [guide::read [file join $::gfix good.guide]]
    list [dict get [guide::at $g 1.0] vdc] [dict get [guide::at $g 1.0] ic vmid] [dict get [guide::at $g -5] vdc] [dict get [guide::at $g 9] pce_pct]
} -result {1.0 0.5 0.1 40.0}

test short-guide-crossing "rising and falling crossings of a key, interpolated; none gives empty" -body {
    set g [guide::read [file join $::gfix good.guide]]
    list [guide::crossing $g vdc 1.0 rising] [guide::crossing $g pce_pct 25 falling] [guide::crossing $g vdc 2.0 rising]
} -result {1.0 {} {}}

test short-guide-stale "a guide whose md5 differs from the tree's is stale" -body {
    guide::check [file join $::gfix good.guide] $::impkit_test::root tt_27
} -returnCodes error -match glob -result {*is stale*run make guide*}

test short-guide-corner "a guide of another corner is refused for this one" -body {
    guide::check [file join $::gfix good.guide] $::impkit_test::root ss_0
} -returnCodes error -match glob -result {*is the guide of tt_27, not ss_0*}

# every committed guide was made from the tree as it is
foreach f [lsort [glob -nocomplain [file join $::impkit_test::root benches guide *.guide]]] {
    test short-guide-fresh-[file rootname [file tail $f]] "the committed guide [file tail $f] matches the schematic and bench code" -body {
        dict get [guide::check $f $::impkit_test::root [file rootname [file tail $f]]] corner
    } -result [file rootname [file tail $f]]
}

# --- the search, on a synthetic rectifier in place of ngspice ---
# delivered power rises 2 dB (times ::gain) a dB of available power from -19 dBm at -2 dBm
# available, shifted by ::shift dB of available power against the guide; PCE = 60%
# exp(-((x - ::x0)/7)^2) at x dBm delivered, ::x0 3 in the guide; V_DC = sqrt(PCE R_L P_del)
# times ::vscale.
set ::gain 1.0; set ::x0 3.0; set ::pscale 1.0

proc model {pav} {
    set x [expr {-19.0 + 2.0 * $::gain * ($pav - $::shift + 2.0)}]
    set pce [expr {60.0 * $::pscale * exp(-pow(($x - $::x0) / 7.0, 2))}]
    set v [expr {$::vscale * sqrt($pce / 100.0 * 10e3 * 1e-3 * pow(10, $x / 10.0))}]
    return [list $x $v $pce]
}

# A guide of the unshifted model on a 1 dB grid, with the model's figures as its one node.
proc synth_guide {} {
    set pts {}
    set s $::shift; set ::shift 0.0
    set kept [list $::gain $::x0 $::vscale $::pscale]; set ::gain 1.0; set ::x0 3.0; set ::vscale 1.0; set ::pscale 1.0
    for {set a -3.0} {$a <= 14.0} {set a [expr {$a + 1.0}]} {
        lassign [model $a] x v pce
        lappend pts [dict create pav_dbm $a pdel_dbm $x vdc $v pce_pct $pce ic [dict create vdd $v]]
    }
    set ::shift $s
    lassign $kept ::gain ::x0 ::vscale ::pscale
    return [dict create corner tt_27 md5 x run synth nodes {vdd} points $pts]
}

# The stand-ins count every ngspice run as one: a point, a segment of a climb, a climb's
# settling. A climb's segment delivers what the model gives at its available power.
proc stub_short {} {
    rename ::pcesweep::point ::pcesweep::point_kept
    rename ::short::climb_segment ::short::climb_segment_kept
    rename ::short::hold ::short::hold_kept
    set ::runs 0
    proc ::pcesweep::point {p e dut tag pav ic} {
        incr ::runs
        lassign [model $pav] x v pce
        dict create pav_dbm $pav pdel_dbm $x vdc $v pce_pct $pce err_pct 0.5 pout_err_pct 0.01 ic [dict create vdd $v] tag $tag
    }
    proc ::short::climb_segment {o dir tag} {
        incr ::runs
        set pav [rf::dbm [rf::pav [dict get $o vs] [dict get $o rs]]]
        lassign [model $pav] x v pce
        dict create pdel_dbm $x ic [dict create vdd $v]
    }
    proc ::short::hold {o dir tag limit max_seg} {
        incr ::runs
        set pav [rf::dbm [rf::pav [dict get $o vs] [dict get $o rs]]]
        lassign [model $pav] x v pce
        dict create pdel_dbm $x vdc $v pce_pct $pce err_pct 0.5 pout_err_pct 0.01 ic [dict create vdd $v] periods 60
    }
}
proc unstub_short {} {
    foreach n {::pcesweep::point ::short::climb_segment ::short::hold} {
        rename $n {}
        rename ${n}_kept $n
    }
}

set ::sp [dict merge $pcesweep::defaults $short::defaults {rails {vdd} cells {}}]

test short-bracket-holds "the guide's estimate and one step by its slope hold V_DC = 1.0 V within 0.25 dB delivered" -setup {
    set ::shift 0.3; set ::vscale 1.0; stub_short; set short::done {}
} -body {
    lassign [short::crossing $::sp {} {} [synth_guide] v1 vdc 1.0 rising] a b
    list [expr {[dict get $a vdc] < 1.0}] [expr {[dict get $b vdc] >= 1.0}] \
         [expr {abs([dict get $b pdel_dbm] - [dict get $a pdel_dbm]) <= 0.25}] [expr {$::runs <= 4}]
} -cleanup unstub_short -result {1 1 1 1}

test short-bracket-widens "a guide 3 dB stale: the first bracket does not hold and widens, then refines" -setup {
    set ::shift 3.0; set ::vscale 1.0; stub_short; set short::done {}
} -body {
    lassign [short::crossing $::sp {} {} [synth_guide] v1 vdc 1.0 rising] a b
    list [expr {[dict get $a vdc] < 1.0 && [dict get $b vdc] >= 1.0}] \
         [expr {abs([dict get $b pdel_dbm] - [dict get $a pdel_dbm]) <= 0.25}] \
         [llength [lsearch -all -glob [lmap q $short::done {dict get $q tag}] v1_w*]]
} -cleanup unstub_short -match glob -result {1 1 [1-9]}

test short-falling "the falling 25% crossing, the block's estimate early or late against the guide" -setup {
    set ::vscale 1.0; stub_short
} -body {
    set out {}
    foreach ::shift {-0.4 0.4} {
        set short::done {}
        lassign [short::crossing $::sp {} {} [synth_guide] f25 pce_pct 25.0 falling] a b
        lappend out [expr {[dict get $a pce_pct] >= 25.0 && [dict get $b pce_pct] < 25.0 && [dict get $a pav_dbm] < [dict get $b pav_dbm]}]
    }
    set out
} -cleanup unstub_short -result {1 1}

proc stub_prepare {} {
    rename ::pcesweep::prepare ::pcesweep::prepare_kept
    proc ::pcesweep::prepare {p e} { list dut.spice 0 }
}
proc unstub_prepare {} {
    rename ::pcesweep::prepare {}
    rename ::pcesweep::prepare_kept ::pcesweep::prepare
}

test short-never "p1v953 on a block that never makes 1.0 V: no bracket, the range's end printed with a line" -setup {
    set ::shift 0.0; set ::vscale 0.2; stub_short; stub_prepare
} -body {
    lassign [short::run_in p1v953 {rails {vdd} cells {}} {} [synth_guide]] fig pts pnps notes
    list [dict get $fig p1v_dbm] [string match "*stays under 1.0 V up to 10.0 dBm*range's end*" [lindex $notes 0]] \
         [expr {[dict get [lindex $pts end] pdel_dbm] >= 10.0}] [lsort [dict keys $fig]]
} -cleanup { unstub_short; unstub_prepare } -result {10.0 1 1 {p1v_dbm pdel_err_pct pout_err_pct}}

test short-always "p1v953 on a block over 1.0 V already at -15 dBm delivered: the range's start printed with a line" -setup {
    set ::shift 0.0; set ::vscale 100.0; stub_short; stub_prepare
} -body {
    lassign [short::run_in p1v953 {rails {vdd} cells {}} {} [synth_guide]] fig pts pnps notes
    list [dict get $fig p1v_dbm] [string match "*already at -15.0 dBm*range's start*" [lindex $notes 0]] \
         [expr {[dict get [lindex $pts 0] pdel_dbm] < -15.0}]
} -cleanup { unstub_short; unstub_prepare } -result {-15.0 1 1}

test short-p1v "p1v953 on the synthetic block 0.3 dB off its guide: the crossing to 0.05 dB, in at most 6 runs" -setup {
    set ::shift 0.3; set ::vscale 1.0; stub_short; stub_prepare
} -body {
    lassign [short::run_in p1v953 {rails {vdd} cells {}} {} [synth_guide]] fig pts
    # V_DC^2 = 0.6 exp(-((x - 3) / 7)^2) 10 10^(x / 10) mW: 1.0 V lies where that is 1
    lassign {-15.0 5.0} lo hi
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {($lo + $hi) / 2.0}]
        if {6.0 * exp(-pow(($x - 3.0) / 7.0, 2)) * pow(10, $x / 10.0) < 1.0} { set lo $x } else { set hi $x }
    }
    list [expr {abs([dict get $fig p1v_dbm] - $x) < 0.05}] [expr {$::runs <= 6}] [dict get $fig pdel_err_pct]
} -cleanup { unstub_short; unstub_prepare } -result {1 1 0.5}

# Scouts that read V_DC 6% high and settle to 1.5%; a firmed run (tag ..._f) reads the model.
proc stub_high_scouts {} {
    proc ::pcesweep::point {p e dut tag pav ic} {
        incr ::runs
        lassign [model $pav] x v pce
        set k [expr {[string match *_f $tag] ? 1.0 : 1.06}]
        set m [expr {[string match *_f $tag] ? 0.0 : 1.5}]
        dict create pav_dbm $pav pdel_dbm $x vdc [expr {$k * $v}] pce_pct [expr {$k * $k * $pce}] err_pct 0.5 \
            pout_err_pct 0.01 moved_pct $m ic [dict create vdd $v] next [dict create vdd $v] tag $tag
    }
    proc ::short::hold {o dir tag limit max_seg} {
        incr ::runs
        set pav [rf::dbm [rf::pav [dict get $o vs] [dict get $o rs]]]
        lassign [model $pav] x v pce
        dict create pdel_dbm $x vdc [expr {1.06 * $v}] pce_pct [expr {1.1236 * $pce}] err_pct 0.5 pout_err_pct 0.01 \
            moved_pct 1.5 ic [dict create vdd $v] next [dict create vdd $v] periods 60
    }
}

test short-bracket-lost "a bracket lost when a scout that read high is firmed: the search goes on and holds the crossing" -setup {
    set ::shift 0.05; set ::vscale 1.0; stub_short; stub_high_scouts; stub_prepare
} -body {
    lassign [short::run_in p1v953 {rails {vdd} cells {}} {} [synth_guide]] fig pts
    lassign {-15.0 5.0} lo hi
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {($lo + $hi) / 2.0}]
        if {6.0 * exp(-pow(($x - 3.0) / 7.0, 2)) * pow(10, $x / 10.0) < 1.0} { set lo $x } else { set hi $x }
    }
    list [expr {abs([dict get $fig p1v_dbm] - $x) < 0.05}] [expr {[llength [lsearch -all -glob [lmap q $pts { dict get $q tag }] v1l1*]] > 0}]
} -cleanup { unstub_short; unstub_prepare } -result {1 1}

test short-bracket-lost-bound "a bracket lost more than max_lost times fails, never a figure" -setup {
    set ::shift 0.05; set ::vscale 1.0; stub_short; stub_high_scouts; stub_prepare
} -body {
    short::run_in p1v953 {rails {vdd} cells {} max_lost 0} {} [synth_guide]
} -cleanup { unstub_short; unstub_prepare } -returnCodes error -match glob -result {*bracket of vdc = 1.0 was lost 0 times*}

test short-peak-bench "peak953 on the synthetic block: the peak to 0.1 points, its figures alone" -setup {
    set ::shift 0.3; set ::vscale 1.0; stub_short; stub_prepare
} -body {
    lassign [short::run_in peak953 {rails {vdd} cells {}} {} [synth_guide]] fig pts
    list [expr {abs([dict get $fig pce_peak_pct] - 60.0) < 0.1}] [lsort [dict keys $fig]] [expr {$::runs <= 10}]
} -cleanup { unstub_short; unstub_prepare } -result {1 {pce_peak_pct pdel_err_pct pout_err_pct} 1}

test short-figures "pce953 on the synthetic block: the span near the analytic one, both ends run, in at most 20 runs" -setup {
    set ::shift 0.3; set ::vscale 1.0; stub_short; stub_prepare
} -body {
    lassign [short::run_in pce953 {rails {vdd} cells {}} {} [synth_guide]] fig pts
    set span [expr {2 * 7.0 * sqrt(log(2.4))}]
    list [expr {abs([dict get $fig span25_db] - $span) < 0.1}] \
         [expr {[dict get [lindex $pts 0] pdel_dbm] <= -15.0 && [dict get [lindex $pts end] pdel_dbm] >= 10.0}] \
         [expr {$::runs <= 20}] [dict get $fig pdel_err_pct] [dict get $fig pout_err_pct]
} -cleanup { unstub_short; unstub_prepare } -result {1 1 1 0.5 0.01}

test short-span-none "pce953 on a block whose PCE never reaches 25%: a span of 0, printed with a line" -setup {
    set ::shift 0.0; set ::vscale 1.0; set ::pscale 0.35; stub_short; stub_prepare
} -body {
    lassign [short::run_in pce953 {rails {vdd} cells {}} {} [synth_guide]] fig pts pnps notes
    list [dict get $fig span25_db] [string match "*stays under 25.0%*span of 0 dB*" [lindex $notes end]]
} -cleanup { set ::pscale 1.0; unstub_short; unstub_prepare } -result {0.0 1}

test short-peak-ends "peak953's figure and agreement figures with the best point at either end of its points, in both orders" -body {
    set a {pav_dbm 1 pdel_dbm -1.0 vdc 3.0 pce_pct 51.0 err_pct 2.5 pout_err_pct 0.02}
    set b {pav_dbm 2 pdel_dbm 0.0 vdc 3.1 pce_pct 50.5 err_pct 2.1 pout_err_pct 0.01}
    set c {pav_dbm 3 pdel_dbm 1.0 vdc 3.2 pce_pct 50.0 err_pct 2.9 pout_err_pct 0.03}
    set out {}
    foreach pts [list [list $a $b $c] [list $c $b $a]] {
        set p [dict replace $pcesweep::defaults figures {pce_peak_pct pdel_err_pct pout_err_pct}]
        lappend out [pcesweep::figures $p [pcesweep::sorted $pts]]
    }
    # the best at the high end: PCE rising through the points
    set pts [list [dict replace $a pce_pct 49.0] $b [dict replace $c pce_pct 52.0]]
    foreach order [list $pts [lreverse $pts]] {
        lappend out [dict get [pcesweep::figures [dict replace $pcesweep::defaults figures pce_peak_pct] [pcesweep::sorted $order]] pce_peak_pct]
    }
    set out
} -result {{pce_peak_pct 51.0 pdel_err_pct 2.9 pout_err_pct 0.03} {pce_peak_pct 51.0 pdel_err_pct 2.9 pout_err_pct 0.03} 52.0 52.0}

test short-unknown-bench "a bench name the short form does not know fails" -body {
    short::run_in pce954 {} {} {}
} -returnCodes error -match glob -result {*no bench pce954*}

# --- the first point's climb, on fixture segments ---

# A stand-in for the climb's segments: each delivers the next value of ::seq in dBm, whatever
# its available power, recording that power; the settling delivers the last one.
proc stub_climb {} {
    rename ::short::climb_segment ::short::climb_segment_kept
    rename ::short::hold ::short::hold_kept
    set ::climbed {}
    proc ::short::climb_segment {o dir tag} {
        lappend ::climbed [format %.3f [rf::dbm [rf::pav [dict get $o vs] [dict get $o rs]]]]
        set ::last [lindex $::seq [llength $::climbed]-1]
        dict create pdel_dbm $::last ic [dict create vdd 0.5]
    }
    proc ::short::hold {o dir tag limit max_seg} {
        dict create pdel_dbm $::last vdc 0.5 pce_pct 10.0 err_pct 0.5 pout_err_pct 0.01 ic [dict create vdd 0.5] periods 60
    }
}
proc unstub_climb {} {
    foreach n {::short::climb_segment ::short::hold} { rename $n {}; rename ${n}_kept $n }
}

test short-climb-stops "the climb stops at the segment whose delivered power reaches the target, stepping up each time" -setup {
    stub_climb; set short::done {}; set short::notes {}; set ::shift 0.0; set ::vscale 1.0
} -body {
    # the target is 0 dBm delivered: the third segment reaches it within half of tol_db
    set ::seq {-9.0 -4.0 -0.1 2.0}
    set q [short::first $::sp {} {} [synth_guide] v1_c 0.0]
    set up [expr {[lindex $::climbed 1] > [lindex $::climbed 0] && [lindex $::climbed 2] > [lindex $::climbed 1]}]
    list [llength $::climbed] $up [dict get $q climbed] [dict get $q pav_dbm] [lindex $::climbed end] [llength $short::notes]
} -cleanup unstub_climb -match glob -result {3 1 3 * * 0}

test short-climb-first "a first segment already past the target is the only one" -setup {
    stub_climb; set short::done {}; set short::notes {}; set ::shift 0.0; set ::vscale 1.0
} -body {
    set ::seq {1.0}
    set q [short::first $::sp {} {} [synth_guide] v1_c 0.0]
    list [llength $::climbed] [expr {abs([lindex $::climbed 0] - 7.5) < 0.001}]
} -cleanup unstub_climb -result {1 1}

test short-climb-bound "a climb that never reaches its target ends at its bound with a line, and its point stands" -setup {
    stub_climb; set short::done {}; set short::notes {}; set ::shift 0.0; set ::vscale 1.0
} -body {
    set ::seq [lrepeat 20 -30.0]
    set q [short::first [dict replace $::sp max_move_db 40.0] {} {} [synth_guide] v1_c 0.0]
    list [llength $::climbed] [string match "v1_c: the climb ended at *after 8 segments, delivering -30.000 dBm against the 0.000 dBm aimed at*" [lindex $short::notes 0]] \
         [llength $short::done] [dict get $q climbed]
} -cleanup unstub_climb -result {8 1 1 8}

test short-climb-top "a climb stops at max_move_db past the guide's top of the range, with a line" -setup {
    stub_climb; set short::done {}; set short::notes {}; set ::shift 0.0; set ::vscale 1.0
} -body {
    set ::seq [lrepeat 20 -30.0]
    short::first [dict replace $::sp max_move_db 1.0] {} {} [synth_guide] v1_c 0.0
    # the guide delivers +10 dBm at 12.5 dBm available: the climb stops at 13.5
    list [lindex $::climbed end] [expr {[llength $::climbed] < 8}] [llength $short::notes]
} -cleanup unstub_climb -result {13.500 1 1}

# --- the benches' figures against the rectifier's limits ---

test short-figure-names "the three benches print exactly the figures that the rectifier's rows name" -body {
    set f [open [file join $::impkit_test::root signoff rectifier.limits.toml]]; set text [read $f]; close $f
    set rows {}
    foreach {all b n} [regexp -all -inline -line {^figure\s*=\s*"(p1v953|peak953|pce953)\.(\w+)"} $text] { lappend rows $b.$n }
    set ours {}
    dict for {b figs} $short::benches { foreach n $figs { lappend ours $b.$n } }
    list [lsort $rows] [lsort $ours] [expr {[lsort $rows] eq [lsort $ours]}]
} -match glob -result {* * 1}

# --- a missing or garbled guide fails each bench, as signoff runs it ---

foreach bench {p1v953 peak953 pce953} {
    foreach {corner why} {garbled {*'1x0' is not a number*} nosuch {*there is no guide*}} {
        test short-main-$bench-$corner "$bench with a $corner guide exits non-zero and says why" -body [string map [list @B $bench @C $corner] {
            set dir [makeDirectory short-main-@B-@C]
            set f [open $dir/net.spice w]; puts $f ".subckt rect_ldcf rfp rfn vdd vmid vss\n.ends"; close $f
            set f [open $dir/run.tcl w]
            puts $f [list source [file join $::impkit_test::root benches lib short.tcl]]
            puts $f [list set short::guides $::gfix]
            puts $f [list short::main @B {}]
            close $f
            set code [catch {exec env SIGNOFF_NETLIST=$dir/net.spice SIGNOFF_HEADER=$dir/net.spice \
                                 SIGNOFF_DIR=$dir SIGNOFF_CORNER=@C tclsh $dir/run.tcl 2>@1} out]
            removeDirectory short-main-@B-@C
            list $code [string match "@B: guide: *" $out] $out
        }] -match glob -result [list 1 1 $why]
    }
}

# --- the block's own map of available power, and the peak ---

proc syn_point {pav} {
    lassign [model $pav] x v pce
    dict create pav_dbm $pav pdel_dbm $x vdc $v pce_pct $pce ic [dict create vdd $v]
}

test short-aim-between "between two points run, the aim follows the block, 9 dB off the guide, to a hundredth of a dB" -setup {
    set ::shift 9.0; set ::vscale 1.0
} -body {
    set short::done [list [syn_point 14.0] [syn_point 18.0]]
    set x [short::aim $::sp [synth_guide] 0.0]
    # the two points deliver -5 and 3 dBm; the model delivers 0 dBm at 7.5 + 9 dB available
    expr {abs($x - 16.5) < 0.01}
} -result 1

test short-aim-outside "outside the points, the aim takes the block's slope against the guide's, in either order of the points" -setup {
    set ::shift 9.0; set ::vscale 1.0; set ::gain 1.5
} -body {
    set out {}
    foreach order {{12.0 13.0} {13.0 12.0}} {
        set short::done [lmap a $order { syn_point $a }]
        set x [short::aim $::sp [synth_guide] 5.0]
        # the points deliver -4 and -1 dBm; 5 dBm delivered: pav = 9 - 2 + 24 / 3
        lappend out [expr {abs($x - 15.0) < 0.01}]
    }
    set out
} -cleanup { set ::gain 1.0 } -result {1 1}

test short-aim-rectifying "a point under 0.3 V is left out of the aim once a point rectifies" -setup {
    set ::shift 9.0; set ::vscale 1.0; set ::gain 1.5
} -body {
    # 8 dBm available delivers -16 dBm at 0.02 V, 12 dBm -4 dBm at 0.95 V: from the second
    # alone, along the guide's 2 dB a dB, 0 dBm delivered lies 2 dB higher
    set short::done [list [syn_point 8.0] [syn_point 12.0]]
    expr {abs([short::aim $::sp [synth_guide] 0.0] - 14.0) < 0.01}
} -cleanup { set ::gain 1.0 } -result 1

test short-aim-none "with no point run, the aim is the guide's own" -setup {
    set ::shift 9.0; set ::vscale 1.0
} -body {
    set short::done {}
    expr {abs([short::aim $::sp [synth_guide] -5.0] - 5.0) < 0.01}
} -result 1

test short-aim-leakage "a point 14 dB under the range, at 12 mV, moves the aim along the guide's delivered power, not by its V_DC" -setup {
    set ::shift 0.0; set ::vscale 1.0
} -body {
    # the guide delivers -29 dBm at -7 dBm available and -15.3 dBm at -0.15 dBm
    set short::done [list {pav_dbm 0.6 pdel_dbm -29.0 vdc 0.012 pce_pct 0.7}]
    format %.2f [short::aim $::sp [synth_guide] -15.3]
} -result 7.45

test short-held "the narrowest of two brackets of the points run, given in either order; none gives empty" -body {
    set q [list {pdel_dbm -5 vdc 0.5} {pdel_dbm -1 vdc 1.2} {pdel_dbm -3 vdc 0.9} {pdel_dbm -2 vdc 1.1} {pdel_dbm 2 vdc 0.8}]
    set out {}
    foreach pts [list $q [lreverse $q]] {
        set short::done $pts
        lappend out [lmap x [short::held vdc 1.0 rising] { dict get $x pdel_dbm }]
    }
    set short::done [list {pdel_dbm -5 vdc 0.5} {pdel_dbm -3 vdc 0.9}]
    lappend out [short::held vdc 1.0 rising]
} -result {{-3 -2} {-3 -2} {}}

test short-held-falling "a falling crossing's bracket: the point at or over the level below the one under it" -body {
    set short::done [list {pdel_dbm 9 pce_pct 24.0} {pdel_dbm 8 pce_pct 26.0} {pdel_dbm -3 pce_pct 24.5}]
    lmap x [short::held pce_pct 25.0 falling] { dict get $x pdel_dbm }
} -result {8 9}

test short-vertex "the top of a parabola through three points, in any order; a line or an upward curve has none" -body {
    set a {pdel_dbm 1.0 pce_pct 56.0}; set b {pdel_dbm 2.0 pce_pct 59.0}; set c {pdel_dbm 4.0 pce_pct 59.0}
    list [short::vertex $a $b $c] [short::vertex $c $a $b] \
         [short::vertex {pdel_dbm 1 pce_pct 1} {pdel_dbm 2 pce_pct 2} {pdel_dbm 3 pce_pct 3}] \
         [short::vertex {pdel_dbm 1 pce_pct 3} {pdel_dbm 2 pce_pct 2} {pdel_dbm 3 pce_pct 3}]
} -result {3.0 3.0 {} {}}

test short-far-block "a block 9 dB off the guide in available power, its delivered power 1.5 times as steep: each bench's figure, the climb in at most 4 segments" -setup {
    set ::shift 9.0; set ::vscale 1.0; set ::gain 1.5; stub_short; stub_prepare
} -body {
    set out {}
    foreach b {peak953 pce953} {
        set ::runs 0
        lassign [short::run_in $b {rails {vdd} cells {}} {} [synth_guide]] fig pts
        set first [lindex [lsearch -all -inline -glob [lmap q $pts { dict get $q tag }] *_c] 0]
        set q [lindex $pts [lsearch [lmap q $pts { dict get $q tag }] $first]]
        lappend out [dict get $q climbed]
        lappend out [expr {$::runs <= 18}]
    }
    set span [expr {2 * 7.0 * sqrt(log(2.4))}]
    lassign [short::run_in peak953 {rails {vdd} cells {}} {} [synth_guide]] fig
    lappend out [expr {abs([dict get $fig pce_peak_pct] - 60.0) < 0.1}]
    lassign [short::run_in pce953 {rails {vdd} cells {}} {} [synth_guide]] fig
    lappend out [expr {abs([dict get $fig span25_db] - $span) < 0.1}]
    set out
} -cleanup {
    set ::gain 1.0
    unstub_short; unstub_prepare
} -match regexp -result {^[1-4] 1 [1-4] 1 1 1$}

test short-peak-moved "a peak 1.5 dB under the guide's and one 2 dB over it: found to 0.1 points, its neighbours within 0.25 dB, in at most 8 peak points" -setup {
    set ::shift 0.0; set ::vscale 1.0; stub_short
} -body {
    set out {}
    foreach ::x0 {1.5 5.0} {
        set short::done {}; set ::runs 0
        short::peak $::sp {} {} [synth_guide]
        set all [short::by_del]
        set k 0
        for {set j 1} {$j < [llength $all]} {incr j} { if {[dict get [lindex $all $j] pce_pct] > [dict get [lindex $all $k] pce_pct]} { set k $j } }
        set xb [dict get [lindex $all $k] pdel_dbm]
        lappend out [expr {[dict get [lindex $all $k] pce_pct] > 59.9}] \
            [expr {$xb - [dict get [lindex $all $k-1] pdel_dbm] <= 0.25 && [dict get [lindex $all $k+1] pdel_dbm] - $xb <= 0.25}] \
            [expr {$::runs <= 8}]
    }
    set out
} -cleanup { set ::x0 3.0; unstub_short } -result {1 1 1 1 1 1}

test short-peak-firm "peak points settled to 0.5% read 1% high: the best is firmed to 0.2% before it counts" -setup {
    set ::shift 0.0; set ::vscale 1.0
    rename ::pcesweep::point ::pcesweep::point_kept
    set ::runs 0
    # a stand-in whose PCE reads high by twice the limit it was settled to, its drift to come
    # nine tenths of that limit
    proc ::pcesweep::point {p e dut tag pav ic} {
        incr ::runs
        set pct [dict get $p settle_pct]
        lassign [model $pav] x v pce
        set pce [expr {$pce * (1.0 + 2.0 * $pct / 100.0)}]
        dict create pav_dbm $pav pdel_dbm $x vdc $v pce_pct $pce err_pct 0.5 pout_err_pct 0.01 \
            ic [dict create vdd $v] next [dict create vdd $v] tag $tag segs 1 \
            moved_pct [expr {0.9 * $pct}] remain_pct 0.0 mid_remain_pct ""
    }
} -body {
    set short::done {}
    short::peak $::sp {} {} [synth_guide]
    set best [tcl::mathfunc::max {*}[lmap q $short::done { dict get $q pce_pct }]]
    list [format %.2f $best] [llength [lsearch -all -glob [lmap q $short::done { dict get $q tag }] *_f]]
} -cleanup {
    rename ::pcesweep::point {}
    rename ::pcesweep::point_kept ::pcesweep::point
} -result {60.24 3}

# a stand-in that records the limit each run was settled to, with a drift to come of nine
# tenths of it, and PCE and V_DC as the model gives them
proc stub_limits {} {
    rename ::pcesweep::point ::pcesweep::point_kept
    set ::limits {}
    proc ::pcesweep::point {p e dut tag pav ic} {
        set pct [dict get $p settle_pct]
        lappend ::limits $tag $pct
        lassign [model $pav] x v pce
        dict create pav_dbm $pav pdel_dbm $x vdc $v pce_pct $pce err_pct 0.5 pout_err_pct 0.01 \
            ic [dict create vdd $v] next [dict create vdd $v] tag $tag segs 1 \
            moved_pct [expr {0.9 * $pct}] remain_pct 0.0 mid_remain_pct ""
    }
}

test short-scout-firmed "a crossing's points run as scouts to 2%; the two that hold it are firmed to 0.5%, the others stay" -setup {
    set ::shift 0.3; set ::vscale 1.0; stub_limits; set short::done {}
} -body {
    lassign [short::crossing $::sp {} {} [synth_guide] v1 vdc 1.0 rising] a b
    set firmed [lmap {t l} $::limits { if {$l != 0.5} continue; set t }]
    list [lsort -unique [lmap {t l} $::limits { if {[string match *_f $t]} continue; set l }]] \
        [expr {[dict get $a settled_to] < 0.5 && [dict get $b settled_to] < 0.5}] [llength $firmed]
} -cleanup {
    rename ::pcesweep::point {}
    rename ::pcesweep::point_kept ::pcesweep::point
} -result {2.0 1 2}

test short-end-loose "an end's points run to 10%, and one near 25% PCE is firmed to 0.5%" -setup {
    set ::shift 0.0; set ::vscale 1.0; stub_limits; set short::done {}
} -body {
    set q [short::end $::sp {} {} [synth_guide] ehi hi]
    set out [list [lindex $::limits 1] [format %.3f [dict get $q settled_to]]]
    # a block whose PCE at +10 dBm delivered is about 25%: its end is firmed
    set ::x0 3.75; set short::done {}; set ::limits {}
    set q [short::end $::sp {} {} [synth_guide] ehi hi]
    lappend out [format %.1f [dict get $q pce_pct]] [lindex $::limits end]
} -cleanup {
    set ::x0 3.0
    rename ::pcesweep::point {}
    rename ::pcesweep::point_kept ::pcesweep::point
} -result {10.0 9.000 25.0 0.5}
