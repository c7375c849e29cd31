# Tests of the extraction-cost driver's procs (benches/extcost/lib.tcl), without ngspice:
#   tclsh benches/extcost/test.tcl
# A case just past each limit, a worst pick in both orders, and missing or garbled input, which
# must fail. It prints the totals line tests/all.tcl reads and exits non-zero on a failure.

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches extcost lib.tcl]
file mkdir [file join $root build tests extcost]
configure -tmpdir [file join $root build tests extcost] -verbose {body error}

set ::extcost_totals {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::extcost_totals [array get numTests]
}

# --- the command line ---

test extcost-args-default {no arguments: 3 repeats, period/40, 400 ns} -body {
    extcost::parse_args {}
} -result {repeats 3 step_div 40 tstop 400e-9}

test extcost-args-cases {the documented cases, options in either order} -body {
    lmap a {{3 --step-div 20} {--tstop 100n 3} {--tstop 100n --step-div 20 5}} {
        set o [extcost::parse_args $a]
        dict set o tstop [format %.4g [dict get $o tstop]]
    }
} -result {{repeats 3 step_div 20 tstop 4e-07} {repeats 3 step_div 40 tstop 1e-07}\
    {repeats 5 step_div 20 tstop 1e-07}}

test extcost-args-div-limit {--step-div one under its limit of 10 is refused, 10 runs} -body {
    list [catch {extcost::parse_args {--step-div 9}} m] $m [dict get [extcost::parse_args {--step-div 10}] step_div]
} -result {1 {extcost: --step-div 9 is under 10 (a step over period/10)} 10}

test extcost-args-garbled {garbled, missing and unknown arguments are refused} -body {
    lmap a {{--step-div} {--step-div 2x0} {--step-div 20.0} {--tstop} {--tstop 1x} {--tstop 0n}
            {--tstop -100n} {--tsop 100n} {abc} {0} {-3} {3 4}} {
        list [catch {extcost::parse_args $a} m] [string match extcost:* $m]
    }
} -result [lrepeat 12 {1 1}]

test extcost-time {times with and without a scale letter} -body {
    lmap s {400n 100ns 0.4u 4e-7 250p} { format %.4g [extcost::parse_time $s] }
} -result {4e-07 1e-07 4e-07 4e-07 2.5e-10}

test extcost-case-name {each case has its own run folder} -body {
    list [extcost::case_name [extcost::parse_args {}]] \
        [extcost::case_name [extcost::parse_args {--step-div 20}]] \
        [extcost::case_name [extcost::parse_args {--tstop 100n}]]
} -result {div40_400ns div20_400ns div40_100ns}

# --- netlist counts ---

test extcost-count {a small extracted-style pair: MOS, R, C and nodes} -body {
    set f [makeFile {* pair, extracted style
.subckt xpair_p_rect XA XB S B
X0 XA__1 XB S B sg13_hv_pmos w=8u l=0.4u
X1 XB XA S B sg13_hv_pmos w=8u l=0.4u
Rw0 XA XA__1 0.5
C0 XA 0 1.5f
.ends
} count_ok.spice]
    extcost::count $f
} -result {mos 2 r 1 c 1 elements 4 nodes 5 ports {XA XB S B}}

test extcost-count-bad {no MOS, an unknown element, a garbled value, no .subckt, two .subckt, a missing file} -body {
    set cases {
        ".subckt a X\nR1 X 0 5\n.ends\n"
        ".subckt a X\nX1 X X X X sg13_hv_nmos w=1u\nL1 X 0 1n\n.ends\n"
        ".subckt a X\nX1 X X X X sg13_hv_nmos w=1u\nR1 X 0 five\n.ends\n"
        "X1 X X X X sg13_hv_nmos w=1u\n"
        ".subckt a X\n.ends\n.subckt b X\nX1 X X X X sg13_hv_nmos w=1u\n.ends\n"
        ".subckt a X\nX1 X X X X nokit_nmos w=1u\n.ends\n"
    }
    set out {}
    set i 0
    foreach c $cases {
        set f [makeFile [subst -nocommands -novariables $c] bad[incr i].spice]
        lappend out [catch {extcost::count $f} m] [string match extcost:* $m]
    }
    lappend out [catch {extcost::count [file join [temporaryDirectory] none.spice]} m] [string match {extcost: no file*} $m]
} -result [lrepeat 7 1 1]

test extcost-instance {ports wired by name; a port the bench has no place for is refused} -body {
    list [extcost::instance xn xpair_n_rect {XA XB S B ISO VSS} 0] \
        [catch {extcost::instance xn c {XA NOKIT} 0} m] $m \
        [catch {extcost::instance xn c {} 0}]
} -result {{xn x y 0 0 dc_out 0 xpair_n_rect} 1 {extcost: c: port NOKIT has no place in the bench} 1}

# --- the median and the target ---

test extcost-median {odd and even counts, in both orders; none is an error} -body {
    list [extcost::median {5.62 5.41 5.55}] [extcost::median {5.41 5.55 5.62}] \
        [extcost::median {2.0 1.0}] [extcost::median {1.0 2.0}] [catch {extcost::median {}}]
} -result {5.55 5.55 1.5 1.5 1}

test extcost-point {per cell-period and the point: 6 cells, 100 periods} -body {
    set e [extcost::point_est 5.55 400e-9]
    list [format %.2f [expr {1e3 * [dict get $e per_cell_period_s]}]] [format %.2f [dict get $e point_s]] \
        [catch {extcost::point_est 0 400e-9}]
} -result {14.56 8.74 1}

test extcost-periods-in-target {whole periods of 6 cells inside 6 s: on the edge and just past it} -body {
    list [extcost::periods_in_target 0.01] [extcost::periods_in_target 0.0100001] \
        [extcost::periods_in_target 0.02424] [catch {extcost::periods_in_target 0}]
} -result {100 99 41 1}

test extcost-verdict {6 s is inside, one step past it outside} -body {
    lmap s {6.0 6.001 0.5} { extcost::verdict $s }
} -result {inside outside inside}

# --- one run's log and time file ---

test extcost-read-run {the figures of one run} -body {
    set log [makeFile "\nvdc                 =  7.67600e-01 from=  3.60000e-07 to=  4.00000e-07\nvdc_prev            =  7.67000e-01 from=  3.20000e-07 to=  3.60000e-07\nCircuit Equations = 219\nAccepted timepoints = 15258\nRejected timepoints = 0\nTotal analysis time (seconds) = 5.1\n" ok.log]
    set tf [makeFile "5.40 0.15 5.60 81234" ok.time]
    set m [extcost::read_run $log $tf]
    list [dict get $m core] [dict get $m vdc] [dict get $m eq] [dict get $m tp] [dict get $m rej]
} -result {5.550000000000001 7.67600e-01 219 15258 0}

test extcost-read-run-bad {a log without V_DC, a garbled time file, a missing log} -body {
    set good "\nvdc = 7.6e-01\nvdc_prev = 7.6e-01\nCircuit Equations = 9\nAccepted timepoints = 9\nRejected timepoints = 0\nTotal analysis time (seconds) = 1\n"
    set nolog [makeFile [string map {"\nvdc = 7.6e-01" ""} $good] novdc.log]
    set badv [makeFile [string map {"vdc = 7.6e-01" "vdc = failed"} $good] badv.log]
    set log [makeFile $good good.log]
    set tf [makeFile "5.40 0.15 5.60 81234" good.time]
    set badtf [makeFile "Command terminated by signal 9" bad.time]
    lmap {l t} [list $nolog $tf $badv $tf $log $badtf [file join [temporaryDirectory] none.log] $tf] {
        list [catch {extcost::read_run $l $t} m] [string match extcost:* $m]
    }
} -result [lrepeat 4 {1 1}]

cleanupTests
set t $::extcost_totals
if {![dict exists $t Total] || [dict get $t Total] == 0} {
    puts "extcost tests: no test ran"
    exit 1
}
puts "impkit tests: Total [dict get $t Total] Passed [dict get $t Passed]\
      Skipped [dict get $t Skipped] Failed [dict get $t Failed]"
exit [expr {[dict get $t Failed] > 0}]
