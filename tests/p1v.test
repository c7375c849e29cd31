# p_1v study tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "p1v.test runs inside Magic through tests/magic.tcl"
}
namespace import -force ::impkit_test::known_miss

source [file join $::impkit_test::root sizing p1v_study.tcl]

# A result of a sweep that ran (p1v_dbm given) or failed (p1v_dbm "fail").
proc p1v_res {p} {
    if {$p eq "fail"} { return [dict create status fail message "rf: g1 did not settle"] }
    return [dict create status ok figures [dict create p1v_dbm $p pce_peak_pct 50.0 span25_db 10.0] rail10 4.0]
}

test p1v-worse-1 {a "worse" attempt takes the higher P for 1.0 V, first run higher} -body {
    p1v::score {runs {dt dtbj} pick worse} ss_0 [dict create dt.ss_0 [p1v_res -3.2] dtbj.ss_0 [p1v_res -3.5]]
} -match glob -result {dt *p1v_dbm -3.2*}

test p1v-worse-2 {a "worse" attempt takes the higher P for 1.0 V, second run higher} -body {
    lindex [p1v::score {runs {dt dtbj} pick worse} ss_0 [dict create dt.ss_0 [p1v_res -3.5] dtbj.ss_0 [p1v_res -3.2]]] 0
} -result dtbj

test p1v-best-1 {a "best" attempt takes the lower P for 1.0 V, first run lower} -body {
    lindex [p1v::score {runs {fb fb3} pick best} ss_0 [dict create fb.ss_0 [p1v_res -3.01] fb3.ss_0 [p1v_res -3.0]]] 0
} -result fb

test p1v-best-2 {a "best" attempt takes the lower P for 1.0 V, second run lower} -body {
    lindex [p1v::score {runs {fb fb3} pick best} ss_0 [dict create fb.ss_0 [p1v_res -3.0] fb3.ss_0 [p1v_res -3.01]]] 0
} -result fb3

test p1v-failed-1 {a failed run is never chosen, however its neighbour scores} -body {
    p1v::score {runs {fb fb3} pick best} ss_0 [dict create fb.ss_0 [p1v_res fail] fb3.ss_0 [p1v_res -2.5]]
} -match glob -result {fb3 *p1v_dbm -2.5*}

test p1v-failed-2 {a "worse" attempt with a failed run has no figure, not the other run's} -body {
    p1v::score {runs {dt dtbj} pick worse} ss_0 [dict create dt.ss_0 [p1v_res -3.4] dtbj.ss_0 [p1v_res fail]]
} -result {dtbj {}}

test p1v-failed-3 {an attempt whose every run failed, or never ran, has no figure} -body {
    list [p1v::score {runs {fb fb3} pick best} ss_0 [dict create fb.ss_0 [p1v_res fail] fb3.ss_0 [p1v_res fail]]] \
        [p1v::score {runs {wn} pick best} ss_0 [dict create]]
} -result {{fb {}} {wn {}}}

test p1v-choice-1 {the best attempt: the lowest figure, each attempt by its own rule} -body {
    p1v::best [dict create dt.ss_0 [p1v_res -3.5] dtbj.ss_0 [p1v_res -3.3] fb3.ss_0 [p1v_res -3.4] \
                   wn.ss_0 [p1v_res -2.6]]
} -result {b fb3}

test p1v-choice-2 {the best attempt, the other order: a's worse run beats b} -body {
    p1v::best [dict create dt.ss_0 [p1v_res -3.5] dtbj.ss_0 [p1v_res -3.45] fb3.ss_0 [p1v_res -3.4] \
                   wn.ss_0 [p1v_res -2.6]]
} -result {a {dt dtbj}}

test p1v-choice-3 {a failed run does not count as 0 dBm or any figure in the choice} -body {
    p1v::best [dict create dt.ss_0 [p1v_res -3.5] dtbj.ss_0 [p1v_res fail] fb3.ss_0 [p1v_res fail] \
                   wn.ss_0 [p1v_res -2.6]]
} -result {c wn}

test p1v-choice-4 {no attempt with a figure: no choice} -body {
    p1v::best [dict create dt.ss_0 [p1v_res fail]]
} -result {}

test p1v-crossing-1 {the crossing of 1.0 V, interpolated between the bracketing points, any order} -body {
    set pts [list [dict create pav_dbm 4.5 vdc 1.2] [dict create pav_dbm 3.5 vdc 0.8] [dict create pav_dbm 4.0 vdc 0.9]]
    lassign [p1v::crossing $pts 1.0] pav a b
    list [format %.4f $pav] [dict get $a pav_dbm] [dict get $b pav_dbm]
} -result {4.1667 4.0 4.5}

test p1v-crossing-2 {no two points bracket 1.0 V: an error, no crossing} -body {
    p1v::crossing [list [dict create pav_dbm 3.5 vdc 0.8] [dict create pav_dbm 4.0 vdc 0.99]] 1.0
} -returnCodes error -match glob -result {*no two points*bracket*}

test p1v-result-1 {a garbled result file is an error} -setup {
    set d [makeDirectory p1v_garbled]
    makeFile "status ok figures \{p1v_dbm" result.txt $d
} -body {
    p1v::read_result $d
} -cleanup {
    removeDirectory p1v_garbled
} -returnCodes error -match glob -result {*garbled*}

test p1v-result-2 {a result file without a status is an error; a missing one is no result} -setup {
    set d [makeDirectory p1v_nostatus]
    makeFile "figures {p1v_dbm -3.0}" result.txt $d
} -body {
    list [catch {p1v::read_result $d} m] [p1v::read_result [file join $d nothing]]
} -cleanup {
    removeDirectory p1v_nostatus
} -result {1 {}}

set ::p1v_dt {.subckt xpair_n_dt XA XB S ISO VSS
XM1 XA XB S XB sg13_hv_nmos w=64u l=0.45u ng=8
XM2 XB XA S XA sg13_hv_nmos w=64u l=0.45u ng=8
.ends
}

test p1v-tub-1 {per own-gate NMOS: one tub PNP and an NPN on each n+ terminal, inside the pair} -body {
    lassign [p1v::add_tub_bipolars $::p1v_dt xpair_n_dt 10] text n
    set sub [lindex [regexp -inline {\.subckt xpair_n_dt.*?\.ends} $text] 0]
    list $n [regexp -all {pnpMPA} $sub] [regexp -all {p1v_npn} $sub] \
        [lindex [regexp -line -inline {^xqtub_xm1 .*$} $sub] 0] [lindex [regexp -line -inline {^xqnpn_xm2_s .*$} $sub] 0]
} -match glob -result {6 2 4 {xqtub_xm1 vss iso xb pnpMPA a=129.5p *} {xqnpn_xm2_s iso xa s p1v_npn a=1.456e-11 p=8.364e-05 beta=10}}

test p1v-tub-2 {a body that is not the gate is refused: no own-gate tub to add to} -body {
    p1v::add_tub_bipolars [string map {"S XB sg13" "S S sg13"} $::p1v_dt] xpair_n_dt 10
} -returnCodes error -match glob -result {*body s is not its gate xb*}

test p1v-tub-3 {a subcircuit without ISO is refused} -body {
    p1v::add_tub_bipolars [string map {"S ISO VSS" "S NBL VSS"} $::p1v_dt] xpair_n_dt 10
} -returnCodes error -match glob -result {*has no port iso*}

test p1v-probe {each MOS terminal in series with its own 0 V source, the rest untouched} -body {
    set t [p1v::probe_mos "XM1 XA XB S B sg13_hv_pmos w=64u l=0.40u ng=8\nXC1 A B cap_cmim w=1u l=1u"]
    split $t \n
} -result {{vp_xm1_d XA xm1_d 0} {vp_xm1_g XB xm1_g 0} {vp_xm1_s S xm1_s 0} {vp_xm1_b B xm1_b 0} {xm1 xm1_d xm1_g xm1_s xm1_b sg13_hv_pmos w=64u l=0.40u ng=8} {XC1 A B cap_cmim w=1u l=1u}}

test p1v-probe-vec {the probe's vector as ngspice names a source inside instances} -body {
    p1v::probe_vec xdut.xmn_p1.xm1 d
} -result {v.xdut.xmn_p1.vp_xm1_d#branch}

test p1v-include {an include that is not there is an error, not a block without the cell} -setup {
    set f [makeFile ".include nowhere.spice\n.subckt a X\n.ends" p1v_inc.spice]
} -body {
    p1v::flatten_file $f
} -cleanup {
    removeFile p1v_inc.spice
} -returnCodes error -match glob -result {*includes nowhere.spice, which is not there*}

test p1v-verdict {the reversed state's share of attempt b's gain, in both orders and either sign} -body {
    list [p1v::gain_verdict -0.59 1.17] [p1v::gain_verdict -0.59 -0.2] [p1v::gain_verdict -0.59 -0.5] \
         [p1v::gain_verdict -0.2 -0.59] [p1v::gain_verdict 0.3 -0.1]
} -result {{the reversed state gave all of its earlier gain; under the rule the variant is 1.17 dB worse than the base} {the reversed state, not the body bias, gave most of its earlier gain} {the body bias, not the reversed state, gives most of its gain} {the body bias, not the reversed state, gives most of its gain} {there was no gain before the rule to explain}}

rename p1v_res {}
unset ::p1v_dt
dict unset ::netlist::kit p1v_npn
namespace delete ::p1v
namespace delete ::bodyfit
namespace delete ::vth_sweep

cleanupTests
