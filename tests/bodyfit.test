# Tests of the body-effect fit, sizing/bodyfit.tcl: the law (the LDCF paper, Section II-A,
# equations (2) and (3)) and its direction, recovery of known parameters from synthetic data
# with and without noise, the fit on the committed ngspice sweeps (sizing/results/), the
# validity range, worst-of picks in both orders, and missing or garbled CSV files, which must
# fail with an error and never give a fit; and the sweep driver's readers, sizing/vth_sweep.tcl
# (corners, ngspice log, max-gm extrapolation). Run by tests/magic.tcl
# (`make suite T=bodyfit.test`).
#
# The synthetic data come from bf_law below, the paper's two equations written out apart from
# bodyfit::vth, so a sign or factor wrong in bodyfit::vth can't hide in data made by itself.

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "bodyfit.test runs inside Magic through tests/magic.tcl"
}
namespace import -force ::impkit_test::known_miss

source [file join $::impkit_test::root sizing bodyfit.tcl]
source [file join $::impkit_test::root sizing vth_sweep.tcl]
set ::bf_fix [file join $::impkit_test::root tests fixtures bodyfit]
set ::bf_res [file join $::impkit_test::root sizing results]

# Equation (2) (pol 1, NMOS) or (3) (pol -1, PMOS) of the paper, as printed there.
proc bf_law {pol v0 g p v} {
    if {$pol > 0} {
        return [expr {$v0 + $g * (sqrt(abs($p + $v)) - sqrt(abs($p)))}]
    }
    return [expr {$v0 - $g * (sqrt(abs($p - $v)) - sqrt(abs($p)))}]
}

# V_sb from lo to hi in steps of st, rounded to 0.1 mV as the sweep's CSV holds it.
proc bf_grid {lo hi st} {
    set out {}
    for {set k 0} {$lo + $k * $st <= $hi + 1e-9} {incr k} {
        lappend out [expr {round(1e4 * ($lo + $k * $st)) / 1e4}]
    }
    return $out
}

# Synthetic V_th on the grid vs, with Gaussian noise of sigma volts from a fixed seed.
proc bf_synth {pol v0 g p vs sigma seed} {
    expr {srand($seed)}
    lmap v $vs {
        set n [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
        expr {[bf_law $pol $v0 $g $p $v] + $sigma * $n}
    }
}

# Largest |error| of a fit against known parameters: {vth0 gamma phi2 curve-over-the-grid}.
proc bf_errors {r pol v0 g p vs} {
    set curve 0.0
    foreach v $vs {
        set e [expr {abs([bodyfit::vth $pol [dict get $r vth0] [dict get $r gamma] [dict get $r phi2] $v] \
                         - [bf_law $pol $v0 $g $p $v])}]
        if {$e > $curve} { set curve $e }
    }
    list [expr {abs([dict get $r vth0] - $v0)}] [expr {abs([dict get $r gamma] - $g)}] \
        [expr {abs([dict get $r phi2] - $p)}] $curve
}

# A results folder copied into the test's scratch space, for the report generator.
proc bf_copy_results {name} {
    set dir [file join [temporaryDirectory] bodyfit $name]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory $::bf_res *.csv vth_sweep.txt] { file copy $f $dir }
    return $dir
}

set ::bf_ppol {-1 -0.63 0.90 1.03}
set ::bf_npol {1 0.62 0.43 0.74}
set ::bf_pgrid [bf_grid -1.5 0.6 0.05]
set ::bf_ngrid [bf_grid 0 1.5 0.05]

# --- the law and its direction ---

test bodyfit-law-1 {equations (2) and (3) at points worked out in round numbers} -body {
    # PMOS: 2Phi_F - V_sb = 1.0 - 0.19 = 0.81, sqrt 0.9; 0.9 x (0.9 - 1.0) = -0.09; -0.6 + 0.09
    # NMOS: 2Phi_F + V_sb = 0.81 + 0.40 = 1.21, sqrt 1.1; 0.4 x (1.1 - 0.9) = 0.08; 0.6 + 0.08
    list [format %.6f [bodyfit::vth -1 -0.6 0.9 1.0 0.19]] [format %.6f [bodyfit::vth 1 0.6 0.4 0.81 0.40]] \
        [format %.6f [bodyfit::vth -1 -0.6 0.9 1.0 0.0]] [format %.6f [bodyfit::vth 1 0.6 0.4 0.81 0.0]]
} -result {-0.510000 0.680000 -0.600000 0.600000}

test bodyfit-dir-1 {LDCF direction: |V_thP| falls for V_sb > 0, rises for V_sb < 0; V_thN rises for V_sb > 0} -body {
    set p0 [bodyfit::vth -1 -0.6 0.9 1.0 0.0]
    set pf [bodyfit::vth -1 -0.6 0.9 1.0 0.3]
    set pr [bodyfit::vth -1 -0.6 0.9 1.0 -0.3]
    set n0 [bodyfit::vth 1 0.6 0.4 0.8 0.0]
    set nr [bodyfit::vth 1 0.6 0.4 0.8 0.3]
    list [expr {abs($pf) < abs($p0) ? "pmos forward: falls" : "pmos forward: rises"}] \
        [expr {abs($pr) > abs($p0) ? "pmos reverse: rises" : "pmos reverse: falls"}] \
        [expr {$nr > $n0 ? "nmos reverse: rises" : "nmos reverse: falls"}]
} -result {{pmos forward: falls} {pmos reverse: rises} {nmos reverse: rises}}

test bodyfit-law-2 {bodyfit::vth against the law as the paper prints it, both devices, over the sweeps} -body {
    set worst 0.0
    foreach {pol v0 g p} [concat $::bf_ppol $::bf_npol] vs [list $::bf_pgrid $::bf_ngrid] {
        foreach v $vs {
            set e [expr {abs([bodyfit::vth $pol $v0 $g $p $v] - [bf_law $pol $v0 $g $p $v])}]
            if {$e > $worst} { set worst $e }
        }
    }
    expr {$worst < 1e-12}
} -result 1

# --- recovery of known parameters ---

test bodyfit-synth-1 {PMOS: V_th0, gamma, 2Phi_F recovered within 1e-3 from noise-free data} -body {
    lassign $::bf_ppol pol v0 g p
    set r [bodyfit::fit $pol $::bf_pgrid [bf_synth $pol $v0 $g $p $::bf_pgrid 0.0 1]]
    lassign [bf_errors $r $pol $v0 $g $p $::bf_pgrid] e0 eg ep
    list [expr {$e0 < 1e-3}] [expr {$eg < 1e-3}] [expr {$ep < 1e-3}] [expr {[dict get $r rms] < 1e-6}]
} -result {1 1 1 1}

test bodyfit-synth-2 {NMOS: V_th0, gamma, 2Phi_F recovered within 1e-3 from noise-free data} -body {
    lassign $::bf_npol pol v0 g p
    set r [bodyfit::fit $pol $::bf_ngrid [bf_synth $pol $v0 $g $p $::bf_ngrid 0.0 1]]
    lassign [bf_errors $r $pol $v0 $g $p $::bf_ngrid] e0 eg ep
    list [expr {$e0 < 1e-3}] [expr {$eg < 1e-3}] [expr {$ep < 1e-3}] [expr {[dict get $r rms] < 1e-6}]
} -result {1 1 1 1}

# With 1 mV of Gaussian noise (seeds 1 to 10) the bounds are about twice the worst error seen
# over 200 seeds: PMOS (43 points, -1.5 to +0.6 V) 0.74 mV, 0.0072, 0.018 V and 1.7 mV on the
# curve; NMOS (31 points, 0 to 1.5 V, where gamma and 2Phi_F trade off more) 2.2 mV, 0.018,
# 0.12 V and 2.2 mV. The fit's RMS residual must come out near the noise's sigma.
test bodyfit-synth-3 {PMOS with 1 mV noise: V_th0 within 2 mV, gamma 0.02, 2Phi_F 0.05 V, curve 3 mV} -body {
    lassign $::bf_ppol pol v0 g p
    set out {}
    for {set seed 1} {$seed <= 10} {incr seed} {
        set r [bodyfit::fit $pol $::bf_pgrid [bf_synth $pol $v0 $g $p $::bf_pgrid 0.001 $seed]]
        lassign [bf_errors $r $pol $v0 $g $p $::bf_pgrid] e0 eg ep ec
        set rms [dict get $r rms]
        if {$e0 > 0.002 || $eg > 0.02 || $ep > 0.05 || $ec > 0.003 || $rms < 0.0006 || $rms > 0.0014} {
            lappend out "seed $seed: $e0 $eg $ep $ec rms $rms"
        }
    }
    set out
} -result {}

test bodyfit-synth-4 {NMOS with 1 mV noise: V_th0 within 4 mV, gamma 0.04, 2Phi_F 0.25 V, curve 4 mV} -body {
    lassign $::bf_npol pol v0 g p
    set out {}
    for {set seed 1} {$seed <= 10} {incr seed} {
        set r [bodyfit::fit $pol $::bf_ngrid [bf_synth $pol $v0 $g $p $::bf_ngrid 0.001 $seed]]
        lassign [bf_errors $r $pol $v0 $g $p $::bf_ngrid] e0 eg ep ec
        set rms [dict get $r rms]
        if {$e0 > 0.004 || $eg > 0.04 || $ep > 0.25 || $ec > 0.004 || $rms < 0.0006 || $rms > 0.0014} {
            lappend out "seed $seed: $e0 $eg $ep $ec rms $rms"
        }
    }
    set out
} -result {}

test bodyfit-synth-5 {PMOS data fed with V_sb's sign swapped is refused, not fitted} -body {
    lassign $::bf_ppol pol v0 g p
    set vs [lreverse [lmap v $::bf_pgrid { expr {-$v} }]]
    set ys [lmap v $vs { bf_law $pol $v0 $g $p [expr {-$v}] }]
    bodyfit::fit $pol $vs $ys
} -returnCodes error -match glob -result {bodyfit: *}

test bodyfit-synth-6 {PMOS data fitted as an NMOS is refused: V_th of the wrong sign} -body {
    lassign $::bf_ppol pol v0 g p
    bodyfit::fit 1 $::bf_pgrid [bf_synth $pol $v0 $g $p $::bf_pgrid 0.0 1]
} -returnCodes error -match glob -result {*wrong sign for a NMOS*}

# --- worst-of picks, both orders, and a limit just passed ---

test bodyfit-worst-1 {the fit's worst residual is found at a 10 mV outlier first in V_sb or last} -body {
    lassign $::bf_ppol pol v0 g p
    set ys [bf_synth $pol $v0 $g $p $::bf_pgrid 0.0 1]
    set first [lreplace $ys 0 0 [expr {[lindex $ys 0] + 0.010}]]
    set last [lreplace $ys end end [expr {[lindex $ys end] - 0.010}]]
    set rf [bodyfit::fit $pol $::bf_pgrid $first]
    set rl [bodyfit::fit $pol $::bf_pgrid $last]
    list [dict get $rf worst_at] [expr {[dict get $rf worst] > 0}] \
        [dict get $rl worst_at] [expr {[dict get $rl worst] < 0}]
} -result {-1.5 1 0.6 1}

test bodyfit-worst-2 {bodyfit::worst takes the largest |value|, in both orders} -body {
    list [bodyfit::worst {{0.001 a} {-0.003 b} {0.002 c}}] [bodyfit::worst {{0.002 c} {-0.003 b} {0.001 a}}]
} -result {{0.003 b} {0.003 b}}

test bodyfit-worst-3 {a report row passes at its limit and fails just past it} -body {
    list [lindex [bodyfit::row r 0.003 {{0.003 a}}] end] [lindex [bodyfit::row r 0.003 {{-0.0030001 a}}] end] \
        [lindex [bodyfit::row r 0.003 {{0.001 a} {0.0031 b}}] end]
} -result {1 0 0}

test bodyfit-worst-4 {bodyfit::worst of nothing, or of a non-number, is an error} -body {
    list [catch {bodyfit::worst {}}] [catch {bodyfit::worst {{abc a}}}]
} -result {1 1}

# --- the validity range ---

# a sweep of nine points, V_sb -0.2 to +0.2 V, I_d 2 uA; body currents as given
proc bf_range_data {ibs} {
    dict create vsb {-0.2 -0.15 -0.1 -0.05 0.0 0.05 0.1 0.15 0.2} ibody $ibs \
        id [lrepeat 9 2e-6] vth [lrepeat 9 -0.6]
}

test bodyfit-range-1 {a body current exactly 1% of I_d stays in the range, one just over ends it (forward)} -body {
    set at [bf_range_data {0 0 0 0 0 0 2.0e-8 2.0e-8 0}]
    set over [bf_range_data {0 0 0 0 0 0 2.0e-8 2.00001e-8 0}]
    list [lrange [bodyfit::valid_range $at] 0 1] [lrange [bodyfit::valid_range $over] 0 1]
} -result {{-0.2 0.2} {-0.2 0.1}}

test bodyfit-range-2 {the same on the reverse side: the range ends on each side apart} -body {
    set r [bodyfit::valid_range [bf_range_data {0 2.00001e-8 2.0e-8 0 0 0 0 3e-8 0}]]
    list [lrange $r 0 1] [string match "body current 30 nA at V_sb = 0.150 V*" [lindex $r 5]] \
        [string match "body current 20 nA at V_sb = -0.150 V*" [lindex $r 4]]
} -result {{-0.1 0.1} 1 1}

test bodyfit-range-3 {a sweep without V_sb = 0 is refused} -body {
    bodyfit::valid_range [dict create vsb {0.05 0.1} ibody {0 0} id {2e-6 2e-6} vth {-0.6 -0.6}]
} -returnCodes error -match glob -result {*no point at V_sb = 0*}

test bodyfit-range-4 {a body current over 1% of I_d at V_sb = 0 is refused} -body {
    bodyfit::valid_range [bf_range_data {0 0 0 0 1e-7 0 0 0 0}]
} -returnCodes error -match glob -result {*over 1% of I_d already at V_sb = 0*}

# --- missing, empty, garbled and too-short CSV: an error, never a fit ---

test bodyfit-csv-1 {a missing CSV} -body {
    bodyfit::fit_file [file join $::bf_fix missing.csv] -1
} -returnCodes error -match glob -result {bodyfit: *missing.csv: no such file}

test bodyfit-csv-2 {an empty CSV} -body {
    bodyfit::fit_file [file join $::bf_fix empty.csv] -1
} -returnCodes error -match glob -result {bodyfit: *empty.csv: empty file}

test bodyfit-csv-3 {text in a number column} -body {
    bodyfit::fit_file [file join $::bf_fix text_in_number.csv] -1
} -returnCodes error -match glob -result {bodyfit: *text_in_number.csv: line 8, column vth_v: '-1.O67240' is not a number}

test bodyfit-csv-4 {a short row} -body {
    bodyfit::fit_file [file join $::bf_fix short_row.csv] -1
} -returnCodes error -match glob -result {bodyfit: *short_row.csv: line 12 has 5 fields, not 7}

test bodyfit-csv-5 {a CSV too short for three parameters} -body {
    bodyfit::fit_file [file join $::bf_fix too_short.csv] -1
} -returnCodes error -match glob -result {bodyfit: *too_short.csv: 4 points, too short for a fit of three parameters*}

test bodyfit-csv-6 {a CSV whose junction-off range is too short} -body {
    bodyfit::fit_file [file join $::bf_fix range_too_short.csv] -1
} -returnCodes error -match glob -result {bodyfit: 5 points in the fit's range, too short*}

test bodyfit-csv-7 {a header other than the sweep's} -body {
    bodyfit::fit_file [file join $::bf_fix bad_header.csv] -1
} -returnCodes error -match glob -result {bodyfit: *bad_header.csv: header is 'vsb_v,vth_mv,*}

test bodyfit-csv-8 {V_sb that does not rise line by line} -body {
    bodyfit::fit_file [file join $::bf_fix vsb_not_rising.csv] -1
} -returnCodes error -match glob -result {bodyfit: *vsb_not_rising.csv: line 11: V_sb does not rise*}

# --- the committed ngspice sweeps ---

# Bounds: RMS residual at most 2 mV and worst at most 5 mV at every device and corner (the PMOS,
# fitted from -1.5 V to its junction limit, comes out near 1.2 mV and 3.5 mV; the NMOS near
# 0.1 mV and 0.3 mV). 5 mV is about 6% of the 75 to 85 mV the LDCF bias takes off |V_thP| at one
# cell's V_sb.
test bodyfit-spice-1 {ngspice sweeps: residual RMS at most 2 mV, worst at most 5 mV, every device and corner} -body {
    set out {}
    foreach dev {pmos nmos} pol {-1 1} {
        foreach c $bodyfit::corners {
            set r [bodyfit::fit_file [file join $::bf_res vth_${dev}_$c.csv] $pol]
            if {[dict get $r rms] > 0.002 || abs([dict get $r worst]) > 0.005} {
                lappend out "$dev $c: rms [dict get $r rms] worst [dict get $r worst]"
            }
        }
    }
    set out
} -result {}

# The deck's check points lie off the fit's grid: PMOS at 1/6 V (one cell's V_sb) and at
# -0.725 V, NMOS at 0.725 V, every corner. The bound, 3 mV, is under a tenth of what a factor
# of 2 in gamma (either way) or a swapped V_sb moves any of them (36 mV or more).
test bodyfit-spice-2 {fit against the direct ngspice extraction at off-grid V_sb: within 3 mV} -body {
    set out {}
    foreach ck [bodyfit::read_table [file join $::bf_res vth_check.csv] {corner device vsb_v vth_v ibody_a} 2] {
        lassign $ck c dev vsb direct
        set pol [expr {$dev eq "pmos" ? -1 : 1}]
        set r [bodyfit::fit_file [file join $::bf_res vth_${dev}_$c.csv] $pol]
        set f [bodyfit::vth $pol [dict get $r vth0] [dict get $r gamma] [dict get $r phi2] $vsb]
        if {abs($f - $direct) > 0.003} { lappend out "$dev $c $vsb: fit $f ngspice $direct" }
    }
    list [llength [bodyfit::read_table [file join $::bf_res vth_check.csv] {corner device vsb_v vth_v ibody_a} 2]] $out
} -result {15 {}}

test bodyfit-spice-3 {the 3 mV bound catches gamma doubled, gamma halved and V_sb swapped at every check point} -body {
    set caught 0; set missed {}
    foreach ck [bodyfit::read_table [file join $::bf_res vth_check.csv] {corner device vsb_v vth_v ibody_a} 2] {
        lassign $ck c dev vsb direct
        set pol [expr {$dev eq "pmos" ? -1 : 1}]
        set r [bodyfit::fit_file [file join $::bf_res vth_${dev}_$c.csv] $pol]
        lassign [list [dict get $r vth0] [dict get $r gamma] [dict get $r phi2]] a g p
        foreach {what f} [list "gamma x2" [bodyfit::vth $pol $a [expr {2 * $g}] $p $vsb] \
                               "gamma /2" [bodyfit::vth $pol $a [expr {$g / 2}] $p $vsb] \
                               "V_sb swapped" [bodyfit::vth $pol $a $g $p [expr {-$vsb}]]] {
            if {abs($f - $direct) > 0.003} { incr caught } else { lappend missed "$dev $c $vsb $what" }
        }
    }
    list $caught $missed
} -result {45 {}}

test bodyfit-spice-4 {the PMOS's forward range ends where the body current does, between 0.4 and 0.75 V; the NMOS's spans its sweep} -body {
    set out {}
    foreach c $bodyfit::corners {
        set r [bodyfit::fit_file [file join $::bf_res vth_pmos_$c.csv] -1]
        if {[dict get $r hi] < 0.4 || [dict get $r hi] > 0.75 || ![string match "body current*" [dict get $r why_hi]]
            || [dict get $r lo] != -1.5} {
            lappend out "pmos $c: [dict get $r lo] to [dict get $r hi] ([dict get $r why_hi])"
        }
        set r [bodyfit::fit_file [file join $::bf_res vth_nmos_$c.csv] 1]
        if {[dict get $r lo] != 0 || [dict get $r hi] != 1.5} { lappend out "nmos $c: [dict get $r lo] to [dict get $r hi]" }
    }
    set out
} -result {}

test bodyfit-second-1 {the second calculation of the report, on round numbers, agrees with bodyfit::vth} -body {
    lassign [bodyfit::second_calc -0.6 0.9 1.0 0.19] steps v
    list $v [lindex $steps end] [format %.5f [bodyfit::vth -1 -0.6 0.9 1.0 0.19]]
} -result {-0.51000 {7. |V_thP| falls by 600.0 - 510.0 = 90.0 mV} -0.51000}

# --- the report generator ---

test bodyfit-main-1 {the report: generated, names its generator and run, every row within its limit} -body {
    set dir [bf_copy_results full]
    set bad [bodyfit::main $dir]
    set h [open [file join $dir bodyfit.md]]; set md [read $h]; close $h
    list $bad [string match "*Generated by `tclsh sizing/bodyfit.tcl`*" $md] \
        [string match "*command = tclsh sizing/vth_sweep.tcl*" $md] \
        [string match "*1. 2Phi_F - V_sb = *7. |V_thP| falls by *" $md] \
        [string match -nocase *hand* $md]
} -output {*} -match glob -result {0 1 1 1 0}

test bodyfit-main-2 {the report generator refuses a results folder with a sweep missing} -body {
    set dir [bf_copy_results missing]
    file delete [file join $dir vth_nmos_ff_85.csv]
    bodyfit::main $dir
} -output {*} -match glob -returnCodes error -result {bodyfit: *vth_nmos_ff_85.csv: no such file}

test bodyfit-main-3 {the report generator refuses a PMOS sweep that stops before the junction conducts} -body {
    set dir [bf_copy_results short]
    set f [file join $dir vth_pmos_ss_85.csv]
    set h [open $f]; set lines [split [string trim [read $h]] \n]; close $h
    set h [open $f w]
    foreach l $lines { if {![regexp {^[0-9]} $l] || [lindex [split $l ,] 0] <= 0.3} { puts $h $l } }
    close $h
    bodyfit::main $dir
} -output {*} -match glob -returnCodes error -result {*pmos ss_85: *does not reach the junction*}

test bodyfit-main-4 {the report generator refuses a garbled check file} -body {
    set dir [bf_copy_results garbled]
    set h [open [file join $dir vth_check.csv] a]; puts $h "tt_27,pmos,0.2,n/a,1e-15"; close $h
    bodyfit::main $dir
} -output {*} -match glob -returnCodes error -result {*vth_check.csv: line 17, column vth_v: 'n/a' is not a number}

# --- the sweep driver's readers ---

test bodyfit-sweep-1 {corners.toml: the swept corners and their kit sections (ss with wcs, ff with bcs)} -body {
    set t {}
    foreach c [vth_sweep::read_corners [file join $::impkit_test::root signoff corners.toml]] {
        dict set t [dict get $c name] $c
    }
    lmap n {tt_27 ss_0 ff_85} { vth_sweep::sections [dict get $t $n] }
} -result {{@MOS@ mos_tt @HBT@ hbt_typ @RES@ res_typ @CAP@ cap_typ @TEMP@ 27} {@MOS@ mos_ss @HBT@ hbt_wcs @RES@ res_wcs @CAP@ cap_wcs @TEMP@ 0} {@MOS@ mos_ff @HBT@ hbt_bcs @RES@ res_bcs @CAP@ cap_bcs @TEMP@ 85}}

test bodyfit-sweep-2 {a corners file with a line it can't read, or an unknown section, is refused} -body {
    set f [makeFile "\[\[corner\]\]\nname = \"tt_27\"\nprocess = tt\n" bf_corners_bad.toml]
    set a [catch {vth_sweep::read_corners $f} ma]
    set b [catch {vth_sweep::sections {name x process ss temp 0 res worst}} mb]
    removeFile bf_corners_bad.toml
    list $a $ma $b $mb
} -match glob -result {1 {*can't read: process = tt} 1 {*res = 'worst'}}

# an ngspice log as the deck prints it, with n points of each device and the three checks
proc bf_log {{np 63} {nn 31} {extra ""}} {
    set log "sizes = w_p 8E-06 l_p 4E-07 w_n 8E-06 l_n 4.5E-07\nbias = vds 0.1 itp 2E-06 itn 1.77778E-06\n"
    for {set k 0} {$k < $np} {incr k} { append log "pmos_point = [expr {-1.5 + 0.025 * $k}] -0.6 1E-15\n" }
    for {set k 0} {$k < $nn} {incr k} { append log "nmos_point = [expr {0.05 * $k}] 0.6 1E-15\n" }
    append log "pmos_check = 0.166667 -0.55 1E-15\npmos_check = -0.725 -0.9 1E-15\nnmos_check = 0.725 0.76 1E-15\n"
    return $log$extra
}

test bodyfit-sweep-3 {a whole ngspice log reads: sizes, bias, 63 + 31 points, 3 checks} -body {
    set r [vth_sweep::parse_log [bf_log]]
    list [dict get $r itp] [llength [dict get $r pmos]] [llength [dict get $r nmos]] [llength [dict get $r checks]]
} -result {2E-06 63 31 3}

test bodyfit-sweep-4 {a failed meas (a blank value), an error line or a missing point is refused} -body {
    set blank [string map {"nmos_point = 0.05 0.6 1E-15" "nmos_point = 0.05  1E-15"} [bf_log]]
    list [catch {vth_sweep::parse_log $blank} m1] $m1 \
        [catch {vth_sweep::parse_log [bf_log 63 31 "Error: measure vth : out of interval\n"]} m2] $m2 \
        [catch {vth_sweep::parse_log [bf_log 62]} m3] $m3
} -result {1 {vth_sweep: can't read: nmos_point = 0.05  1E-15} 1 {vth_sweep: ngspice said: Error: measure vth : out of interval} 1 {vth_sweep: 62 pmos points, the deck sweeps 63}}

# an I_d(V_gs) curve, V_gs 0 to 2 V in 2 mV, whose gm is a sum of triangles {centre half-width height}
proc bf_elr {name bumps} {
    set lines {}
    for {set k 0} {$k <= 1000} {incr k} {
        set v [expr {0.002 * $k}]
        set i 1e-12
        foreach b $bumps {
            lassign $b c w h
            if {$v <= $c - $w} {
            } elseif {$v <= $c} {
                set i [expr {$i + $h * ($v - $c + $w) ** 2 / (2 * $w)}]
            } elseif {$v <= $c + $w} {
                set i [expr {$i + $h * $w / 2 + $h * (($v - $c) - ($v - $c) ** 2 / (2 * $w))}]
            } else {
                set i [expr {$i + $h * $w}]
            }
        }
        lappend lines [format "%.8e %.8e" [expr {-$v}] $i]
    }
    makeFile [join $lines \n] $name
}

test bodyfit-sweep-5 {max-gm extrapolation of a known curve: gm peaks at 1.0 V, V_th = 1.0 - 0.25/1 - 0.05 = 0.70 V} -body {
    # gm rises linearly from 0.5 V to its peak of 1e-4 S at 1.0 V: I_d there is 0.25e-4 A
    set f [bf_elr bf_elr_1.txt {{1.0 0.5 1e-4}}]
    lassign [vth_sweep::maxgm $f 0.1] v gm vg
    removeFile bf_elr_1.txt
    list [expr {abs($v - 0.70) < 0.001}] [format %.3f $vg]
} -result {1 1.000}

test bodyfit-sweep-6 {max-gm takes the higher of two gm peaks, in both orders} -body {
    set a [bf_elr bf_elr_a.txt {{0.8 0.2 1e-4} {1.3 0.2 2e-4}}]
    set b [bf_elr bf_elr_b.txt {{0.8 0.2 2e-4} {1.3 0.2 1e-4}}]
    set r [list [format %.3f [lindex [vth_sweep::maxgm $a 0.1] 2]] [format %.3f [lindex [vth_sweep::maxgm $b 0.1] 2]]]
    removeFile bf_elr_a.txt; removeFile bf_elr_b.txt
    set r
} -result {1.300 0.800}

test bodyfit-sweep-7 {a gm that peaks at the sweep's end, or a garbled curve, is refused} -body {
    set f [bf_elr bf_elr_end.txt {{2.5 2.0 1e-4}}]
    set a [catch {vth_sweep::maxgm $f 0.1} ma]
    set g [makeFile "0 1e-12\n-0.002 abc\n" bf_elr_bad.txt]
    set b [catch {vth_sweep::maxgm $g 0.1} mb]
    removeFile bf_elr_end.txt; removeFile bf_elr_bad.txt
    list $a $ma $b $mb
} -match glob -result {1 {*gm peaks at the sweep's end} 1 {*not a number: 'abc'}}

file delete -force [file join [temporaryDirectory] bodyfit]
rename bf_law {}
rename bf_grid {}
rename bf_synth {}
rename bf_errors {}
rename bf_copy_results {}
rename bf_range_data {}
rename bf_log {}
rename bf_elr {}
namespace delete ::bodyfit
namespace delete ::vth_sweep
cleanupTests
