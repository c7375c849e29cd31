#!/usr/bin/env tclsh
# bodyfit: least-squares fit of the LDCF paper's body-effect law (Section II-A, equations (2)
# for the NMOS and (3) for the PMOS: V_th0, gamma, 2 Phi_F) to the ngspice sweeps of
# sg13_hv_nmos and sg13_hv_pmos that sizing/vth_sweep.tcl leaves in sizing/results/, over the
# range where the source-body junction stays off. It prints `name = value` lines and writes
# sizing/results/bodyfit.md. Run from anywhere: tclsh sizing/bodyfit.tcl (make sizing).
# Sourced (the tests do), it only defines the namespace bodyfit.
#
# Sign convention of the paper: V_sb = V_s - V_b. The PMOS's LDCF bias is V_sb > 0 (body
# below source), which lowers |V_thP| until the source-body junction conducts.

package require csv

namespace eval ::bodyfit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # columns of vth_DEV_CORNER.csv, as sizing/vth_sweep.tcl writes them
    variable columns {vsb_v vth_v ibody_a id_a vds_v w_um l_um}
    # The fit stops where the body current at the extraction point exceeds this fraction of
    # I_d: past it the forward source-body junction carries a part of the source current that
    # equations (2) and (3) (the depletion charge of a junction that conducts nothing) leave out,
    # and in the rectifier that current flows from each cell's output back to its input.
    variable ibody_frac 0.01
    # three parameters: fewer points than this leave the fit without a residual worth reading
    variable min_points 6
    # the search of 2 Phi_F: a scan of this many steps up to phi2_max, then golden sections
    variable phi2_max 4.0
    variable scan_steps 400
    variable golden_steps 100
    variable corners {tt_27 ss_0 ss_85 ff_0 ff_85}
    # polarity of each device in equations (2) and (3)
    variable pol [dict create nmos 1 pmos -1]
    # Report limits (volts). The residual limits hold the law to a small part of the LDCF shift
    # it describes (about 75 to 85 mV at one cell's V_sb); the check limit is ten times under
    # what a factor of 2 in gamma or a swapped V_sb moves a check point (over 30 mV).
    variable limit_rms 0.002
    variable limit_worst 0.005
    variable limit_check 0.003
    # the body shift from V_sb = 0 to one cell's V_sb by the max-gm extrapolation against the
    # same shift by constant current: a factor of 2 or a swapped sign moves it by 38 mV or more
    variable limit_shift 0.010
    # the second calculation against bodyfit::vth: the rounding of the shown figures only
    variable limit_second 0.0002
    # one cell's V_sb: six equal cells share the 1.0 V rail of the p_1v row
    variable vsb_cell [expr {1.0 / 6.0}]
}

# Equations (2) and (3) of the LDCF paper in one: pol = +1 gives (2), the NMOS; pol = -1 gives
# (3), the PMOS. phi2 is 2 Phi_F; the result is V_th in volts, signed (negative for the PMOS).
proc ::bodyfit::vth {pol vth0 gamma phi2 vsb} {
    expr {$vth0 + $pol * $gamma * (sqrt(abs($phi2 + $pol * $vsb)) - sqrt(abs($phi2)))}
}

# Read one vth_DEV_CORNER.csv with tcllib's csv. Returns a dict of column lists (vsb vth
# ibody id vds w l). A missing, empty or garbled file, or one with too few points, is an error.
proc ::bodyfit::read_csv {file} {
    variable columns
    variable min_points
    # the CSV itself (file, header, field counts, numbers) as read_table reads every table
    set rows [read_table $file $columns 0]
    set keys {vsb vth ibody id vds w l}
    set data [dict create]
    foreach k $keys { dict set data $k {} }
    set n 1
    foreach f $rows {
        incr n
        foreach k $keys v $f { dict lappend data $k [expr {double($v)}] }
        if {$n > 2 && [lindex [dict get $data vsb] end] <= [lindex [dict get $data vsb] end-1]} {
            error "bodyfit: $file: line $n: V_sb does not rise from the line before"
        }
        if {[lindex [dict get $data id] end] <= 0 || [lindex [dict get $data ibody] end] < 0} {
            error "bodyfit: $file: line $n: I_d must be above 0 and |I_b| not below 0"
        }
    }
    if {$n - 1 < $min_points} {
        error "bodyfit: $file: [expr {$n - 1}] points, too short for a fit of three parameters (at least $min_points)"
    }
    return $data
}

# The validity range: from V_sb = 0 outwards, each way, up to the last point whose body
# current is at most ibody_frac of I_d. Returns {lo hi ilo ihi why_lo why_hi}: the range in
# volts, the index of each end, and why each end is where it is.
proc ::bodyfit::valid_range {data {frac ""}} {
    variable ibody_frac
    if {$frac eq ""} { set frac $ibody_frac }
    set vsb [dict get $data vsb]
    set i0 [lsearch -exact -real $vsb 0.0]
    if {$i0 < 0} { error "bodyfit: no point at V_sb = 0, where V_th0 is defined" }
    set ok [lmap ib [dict get $data ibody] id [dict get $data id] { expr {$ib <= $frac * $id} }]
    if {![lindex $ok $i0]} { error "bodyfit: the body current is over [format %g [expr {100 * $frac}]]% of I_d already at V_sb = 0" }
    set ends {}
    foreach step {-1 1} {
        set i $i0
        while {$i + $step >= 0 && $i + $step < [llength $vsb] && [lindex $ok [expr {$i + $step}]]} {
            incr i $step
        }
        set j [expr {$i + $step}]
        if {$j < 0 || $j >= [llength $vsb]} {
            set why "end of the sweep"
        } else {
            set why [format "body current %.3g nA at V_sb = %.3f V, over %g%% of I_d (%.3g uA)" \
                         [expr {1e9 * [lindex [dict get $data ibody] $j]}] [lindex $vsb $j] \
                         [expr {100 * $frac}] [expr {1e6 * [lindex [dict get $data id] $j]}]]
        }
        lappend ends $i $why
    }
    lassign $ends ilo why_lo ihi why_hi
    return [list [lindex $vsb $ilo] [lindex $vsb $ihi] $ilo $ihi $why_lo $why_hi]
}

# For a given 2 Phi_F the law is linear in V_th0 and gamma: their least-squares values and
# the residual sum of squares, {vth0 gamma rss}.
proc ::bodyfit::project {pol vsb vth phi2} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set xs {}
    foreach v $vsb y $vth {
        set x [vth $pol 0.0 1.0 $phi2 $v]
        lappend xs $x
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den <= 1e-18 * $n * $sxx || $den == 0} {
        error "bodyfit: the points do not spread in V_sb: gamma is not determined"
    }
    set g [expr {($n * $sxy - $sx * $sy) / $den}]
    set a [expr {($sy - $g * $sx) / $n}]
    set rss 0.0
    foreach x $xs y $vth { set rss [expr {$rss + ($y - $a - $g * $x) ** 2}] }
    return [list $a $g $rss]
}

# Least-squares fit of the law to {vsb vth} (volts) for polarity pol. 2 Phi_F is searched
# above every forward V_sb of the data (where the root's argument stays positive) by a scan
# and golden sections, a bounded count of steps; V_th0 and gamma follow by linear least
# squares. Returns a dict: vth0 gamma phi2 rms worst worst_at n.
proc ::bodyfit::fit {pol vsb vth} {
    variable min_points
    variable phi2_max
    variable scan_steps
    variable golden_steps
    if {$pol ni {1 -1}} { error "bodyfit: polarity $pol is neither 1 (NMOS) nor -1 (PMOS)" }
    if {[llength $vsb] != [llength $vth]} { error "bodyfit: [llength $vsb] V_sb against [llength $vth] V_th" }
    if {[llength $vsb] < $min_points} {
        error "bodyfit: [llength $vsb] points in the fit's range, too short for a fit of three parameters (at least $min_points)"
    }
    foreach y $vth {
        if {$pol * $y <= 0} {
            error "bodyfit: V_th = $y V has the wrong sign for a [expr {$pol > 0 ? "NMOS" : "PMOS"}]"
        }
    }
    set lo 0.0
    foreach v $vsb { if {-$pol * $v > $lo} { set lo [expr {-$pol * $v}] } }
    if {$lo >= $phi2_max} { error "bodyfit: forward V_sb of $lo V leaves no room for 2 Phi_F" }
    set step [expr {($phi2_max - $lo) / $scan_steps}]
    set best -1
    for {set k 1} {$k <= $scan_steps} {incr k} {
        set p [expr {$lo + $k * $step}]
        set r [lindex [project $pol $vsb $vth $p] 2]
        if {$best < 0 || $r < $rbest} { set best $k; set rbest $r }
    }
    if {$best == $scan_steps} {
        error "bodyfit: 2 Phi_F runs to the top of its search ($phi2_max V): the data do not follow the law"
    }
    if {$best == 1} {
        error "bodyfit: 2 Phi_F runs down to the largest forward V_sb ($lo V): the data do not follow the law"
    }
    # golden sections between the scan's neighbours of the best step
    set a [expr {$lo + ($best - 1) * $step}]
    set b [expr {$lo + ($best + 1) * $step}]
    set gr [expr {(sqrt(5.0) - 1) / 2}]
    set c [expr {$b - $gr * ($b - $a)}]; set fc [lindex [project $pol $vsb $vth $c] 2]
    set d [expr {$a + $gr * ($b - $a)}]; set fd [lindex [project $pol $vsb $vth $d] 2]
    for {set k 0} {$k < $golden_steps} {incr k} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $gr * ($b - $a)}]; set fc [lindex [project $pol $vsb $vth $c] 2]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $gr * ($b - $a)}]; set fd [lindex [project $pol $vsb $vth $d] 2]
        }
    }
    set phi2 [expr {($a + $b) / 2}]
    lassign [project $pol $vsb $vth $phi2] vth0 gamma rss
    if {$gamma <= 0} {
        error "bodyfit: gamma = [format %.4g $gamma] is not above 0: V_sb's sign or the device's polarity is swapped"
    }
    set worst 0.0; set at [lindex $vsb 0]
    foreach v $vsb y $vth {
        set r [expr {$y - [vth $pol $vth0 $gamma $phi2 $v]}]
        if {abs($r) > abs($worst)} { set worst $r; set at $v }
    }
    return [dict create vth0 $vth0 gamma $gamma phi2 $phi2 rms [expr {sqrt($rss / [llength $vsb])}] \
                worst $worst worst_at $at n [llength $vsb]]
}

# One device at one corner: read, range, fit. Returns the fit's dict with the range added.
proc ::bodyfit::fit_file {file pol} {
    set data [read_csv $file]
    lassign [valid_range $data] lo hi ilo ihi why_lo why_hi
    set r [fit $pol [lrange [dict get $data vsb] $ilo $ihi] [lrange [dict get $data vth] $ilo $ihi]]
    dict set r lo $lo
    dict set r hi $hi
    dict set r why_lo $why_lo
    dict set r why_hi $why_hi
    foreach k {vds w l id} { dict set r $k [lindex [dict get $data $k] 0] }
    # how fast the body current grows past the range's upper end: one step's ratio
    set ib [dict get $data ibody]
    dict set r ib_step [expr {$ihi + 1 < [llength $ib] && [lindex $ib $ihi] > 0
                              ? [lindex $ib $ihi+1] / [lindex $ib $ihi] : 0.0}]
    return $r
}

# The second calculation of one point: equation (3) worked step by step on the figures as
# the report shows them (rounded), apart from bodyfit::vth on purpose, so that a sign or a
# factor wrong in either shows as a difference. Returns {steps vth}: the Markdown lines, V_thP.
proc ::bodyfit::second_calc {vth0 gamma phi2 vsb} {
    foreach k {vth0 gamma phi2 vsb} { set $k [format %.4f [set $k]] }
    set a [format %.4f [expr {$phi2 - $vsb}]]
    set b [format %.5f [expr {sqrt($a)}]]
    set c [format %.5f [expr {sqrt($phi2)}]]
    set d [format %.5f [expr {$b - $c}]]
    set e [format %.5f [expr {$gamma * $d}]]
    set v [format %.5f [expr {$vth0 - $e}]]
    set dv [format %.1f [expr {1000 * (abs($vth0) - abs($v))}]]
    set steps [list \
        "1. 2Phi_F - V_sb = $phi2 - $vsb = $a V" \
        "2. sqrt($a) = $b V^0.5" \
        "3. sqrt(2Phi_F) = sqrt($phi2) = $c V^0.5" \
        "4. difference: $b - $c = $d V^0.5" \
        "5. times gamma: $gamma x ($d) = $e V" \
        "6. V_thP = V_th0P - ($e) = $vth0 - ($e) = $v V" \
        "7. |V_thP| falls by [format %.1f [expr {1000 * abs($vth0)}]] - [format %.1f [expr {1000 * abs($v)}]] = $dv mV"]
    return [list $steps $v]
}

proc ::bodyfit::mv {v} { format %.1f [expr {1000.0 * $v}] }

# The largest |value| of a list of {value where}: {|value| where}; the first of equals.
proc ::bodyfit::worst {items} {
    if {![llength $items]} { error "bodyfit: nothing to take the worst of" }
    set w -1.0; set at ""
    foreach it $items {
        lassign $it v where
        if {![string is double -strict $v]} { error "bodyfit: '$v' is not a number ($where)" }
        if {abs($v) > $w} { set w [expr {abs($v)}]; set at $where }
    }
    return [list $w $at]
}

# A report row: {row limit worst where ok}, ok when the worst is within the limit.
proc ::bodyfit::row {name limit items} {
    lassign [worst $items] w at
    return [list $name $limit $w $at [expr {$w <= $limit}]]
}

# A Markdown table row; a '|' inside a cell is escaped so it stays one cell.
proc ::bodyfit::mdrow {cells} {
    return "| [join [lmap c $cells { string map {| \\|} $c }] { | }] |"
}

# Read a CSV of the sweep's (vth_*.csv through read_csv, vth_check.csv, vth_maxgm.csv) with its
# header: a list of rows; the columns from `numeric` on must be numbers.
proc ::bodyfit::read_table {file header numeric} {
    if {![file isfile $file]} { error "bodyfit: $file: no such file" }
    set h [open $file]; set text [string trim [read $h]]; close $h
    if {$text eq ""} { error "bodyfit: $file: empty file" }
    set lines [split $text \n]
    if {[csv::split [lindex $lines 0]] ne $header} {
        error "bodyfit: $file: header is '[lindex $lines 0]', not '[join $header ,]'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [csv::split $line]
        if {[llength $f] != [llength $header]} {
            error "bodyfit: $file: line $n has [llength $f] fields, not [llength $header]"
        }
        foreach c [lrange $header $numeric end] v [lrange $f $numeric end] {
            if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
                error "bodyfit: $file: line $n, column $c: '$v' is not a number"
            }
        }
        lappend out $f
    }
    if {![llength $out]} { error "bodyfit: $file: no rows" }
    return $out
}

# Fit every device and corner in the results folder res, check, print, write res/bodyfit.md.
# Returns the count of report rows over their limits; a file it can't read or a fit that
# fails is an error.
proc ::bodyfit::main {{res ""}} {
    variable root
    variable corners
    variable pol
    variable ibody_frac
    variable vsb_cell
    variable limit_rms
    variable limit_worst
    variable limit_check
    variable limit_second
    variable limit_shift
    if {$res eq ""} { set res $root/sizing/results }
    set fits [dict create]
    foreach dev {pmos nmos} {
        foreach c $corners {
            set r [fit_file $res/vth_${dev}_$c.csv [dict get $pol $dev]]
            # the PMOS's forward end must be the junction's, not the sweep's
            if {$dev eq "pmos" && [dict get $r why_hi] eq "end of the sweep"} {
                error "bodyfit: pmos $c: the body current stays under [format %g [expr {100 * $ibody_frac}]]% of I_d up to the sweep's end: the sweep does not reach the junction"
            }
            dict set fits $dev $c $r
            foreach k {vth0 gamma phi2 rms worst worst_at lo hi n} {
                puts "bodyfit.$dev.$c.$k = [format %.6g [dict get $r $k]]"
            }
        }
    }

    # residuals; the fit against the deck's off-grid points
    set rms {}; set wst {}
    dict for {dev byc} $fits {
        dict for {c r} $byc {
            lappend rms [list [dict get $r rms] "$dev $c"]
            lappend wst [list [dict get $r worst] [format "%s %s, V_sb = %.3f V" $dev $c [dict get $r worst_at]]]
        }
    }
    set rows [list [row "fit residual, RMS" $limit_rms $rms] [row "fit residual, worst" $limit_worst $wst]]
    set checkrows {}
    set errs {}
    foreach ck [read_table $res/vth_check.csv {corner device vsb_v vth_v ibody_a} 2] {
        lassign $ck c dev vsb direct
        if {![dict exists $fits $dev $c]} { error "bodyfit: vth_check.csv: $dev $c has no fit" }
        set r [dict get $fits $dev $c]
        set f [vth [dict get $pol $dev] [dict get $r vth0] [dict get $r gamma] [dict get $r phi2] $vsb]
        lappend checkrows [list $dev $c $vsb $direct $f]
        lappend errs [list [expr {$f - $direct}] "$dev $c, V_sb = $vsb V"]
    }
    lappend rows [row "fit against the direct extraction, off-grid V_sb" $limit_check $errs]

    # the second calculation, tt_27 PMOS at one cell's V_sb, against bodyfit::vth
    set tt [dict get $fits pmos tt_27]
    lassign [second_calc [dict get $tt vth0] [dict get $tt gamma] [dict get $tt phi2] $vsb_cell] steps sv
    set mvth [vth -1 [dict get $tt vth0] [dict get $tt gamma] [dict get $tt phi2] [format %.4f $vsb_cell]]
    lappend rows [row "second calculation against the fitted law" $limit_second \
                      [list [list [expr {$sv - $mvth}] [format "pmos tt_27, V_sb = %.4f V" $vsb_cell]]]]
    set direct_cell ""
    foreach cr $checkrows {
        lassign $cr dev c vsb direct
        if {$dev eq "pmos" && $c eq "tt_27" && abs($vsb - $vsb_cell) < 1e-3} { set direct_cell $direct }
    }
    if {$direct_cell eq ""} { error "bodyfit: vth_check.csv has no pmos tt_27 point at V_sb = [format %.4f $vsb_cell] V" }

    # the max-gm extrapolation beside constant current: the PMOS's body shift by both
    set maxgm [read_table $res/vth_maxgm.csv {device corner vsb_v vds_v vth_cc_v vth_maxgm_v gm_max_s vgs_gm_max_v} 2]
    set p0 ""; set pc ""
    foreach m $maxgm {
        lassign $m dev c vsb
        if {$dev ne "pmos" || $c ne "tt_27"} continue
        if {abs($vsb) < 1e-6} { set p0 $m }
        if {abs($vsb - $vsb_cell) < 1e-3} { set pc $m }
    }
    if {$p0 eq "" || $pc eq ""} { error "bodyfit: vth_maxgm.csv lacks the pmos tt_27 points at 0 and [format %.4f $vsb_cell] V" }
    set scc [expr {abs([lindex $p0 4]) - abs([lindex $pc 4])}]
    set smg [expr {abs([lindex $p0 5]) - abs([lindex $pc 5])}]
    lappend rows [row "body shift, max-gm against constant current" $limit_shift \
                      [list [list [expr {$smg - $scc}] [format "pmos tt_27, V_sb 0 to %.4f V" $vsb_cell]]]]

    set bad 0
    foreach r $rows {
        lassign $r name lim w at ok
        puts "bodyfit.check = $name: [mv $w] mV at $at (limit [mv $lim] mV) [expr {$ok ? "pass" : "FAIL"}]"
        if {!$ok} { incr bad }
    }

    # the LDCF benefit: |V_thP| at one cell's V_sb and at the range's forward end
    set benefit {}
    foreach c $corners {
        set r [dict get $fits pmos $c]
        set p [list [dict get $r vth0] [dict get $r gamma] [dict get $r phi2]]
        set at0 [vth -1 {*}$p 0.0]
        set atc [vth -1 {*}$p $vsb_cell]
        set ath [vth -1 {*}$p [dict get $r hi]]
        lappend benefit [list $c $at0 $atc [expr {abs($at0) - abs($atc)}] [dict get $r hi] $ath \
                             [expr {abs($at0) - abs($ath)}]]
    }
    set his [lmap c $corners { dict get $fits pmos $c hi }]
    set hlo [lindex [lsort -real $his] 0]; set hhi [lindex [lsort -real $his] end]
    set clo [lindex $corners [lsearch -exact -real $his $hlo]]
    set chi [lindex $corners [lsearch -exact -real $his $hhi]]

    # the run that made the data
    if {![file isfile $res/vth_sweep.txt]} { error "bodyfit: $res/vth_sweep.txt: no such file" }
    set h [open $res/vth_sweep.txt]; set run [string trim [read $h]]; close $h
    if {$run eq ""} { error "bodyfit: $res/vth_sweep.txt: empty file" }

    set md {}
    lappend md "# Body-effect fit of sg13_hv_pmos and sg13_hv_nmos" ""
    lappend md "Generated by \`tclsh sizing/bodyfit.tcl\` (\`make sizing\`); do not edit. Its data are" \
        "sizing/results/vth_*.csv, written by \`tclsh sizing/vth_sweep.tcl\` in this run:" "" "\`\`\`" $run "\`\`\`" ""
    lappend md "## Law and extraction" "" \
        "\"A 73.9%-Efficiency CMOS Rectifier Using a Lower DC Feeding (LDCF) Self-Body-Biasing Technique" \
        "for Far-Field RF Energy-Harvesting Systems\" (IEEE TCAS-I, 2017), Section II-A, equations (2)" \
        "and (3), with V_sb = V_s - V_b:" "" \
        "    (2)  V_thN = V_th0N + gamma (sqrt(|2Phi_F + V_sb|) - sqrt(|2Phi_F|))" \
        "    (3)  V_thP = V_th0P - gamma (sqrt(|2Phi_F - V_sb|) - sqrt(|2Phi_F|))" "" \
        "V_thP is negative; V_sb > 0 is the LDCF bias of a PMOS (body below its source), which lowers" \
        "|V_thP| until the source-body junction conducts. V_th is the V_gs at which" \
        [format "|I_d| = 100 nA x W/L (%.3g uA for the PMOS, %.3g uA for the NMOS) at |V_ds| = %.3f V, on one" \
             [expr {1e6 * [dict get $tt id]}] [expr {1e6 * [dict get $fits nmos tt_27 id]}] [dict get $tt vds]] \
        [format "finger of the rectifier's pairs, ng=1: w=%gu l=%gu (sg13_hv_pmos), w=%gu l=%gu (sg13_hv_nmos)." \
             [dict get $tt w] [dict get $tt l] [dict get $fits nmos tt_27 w] [dict get $fits nmos tt_27 l]] \
        "Sweeps: PMOS V_sb from -1.5 V to +0.8 V (25 mV steps above 0, 50 mV below), NMOS from 0 to" \
        "1.5 V, at tt 27 C and at ss and ff at 0 and 85 C (the kit's corners as signoff/corners.toml" \
        "names them); V_th0, gamma and 2Phi_F are fitted at each corner apart." "" \
        "**Validity range.** From V_sb = 0 outwards, each way, to the last point whose body current at" \
        "the extraction point is at most [format %g [expr {100 * $ibody_frac}]]% of I_d. Past it the forward source-body junction" \
        "carries a part of the source current that equations (2) and (3), the depletion charge of a" \
        "junction that conducts nothing, leave out; in the rectifier that current flows from each" \
        "cell's output back to its input. At every corner the PMOS's forward end is set so, not by the" \
        [format "sweep's end: it lies from %.3f V (%s) to %.3f V (%s) on the sweep's 25 mV grid. There the" $hlo $clo $hhi $chi] \
        [format "body current grows %.1f-fold per 25 mV step (tt_27), so a fraction three times larger or" [dict get $tt ib_step]] \
        [format "smaller would move the end by about %.0f mV. The NMOS's range is its whole sweep." \
             [expr {[dict get $tt ib_step] > 1 ? 25.0 * log(3.0) / log([dict get $tt ib_step]) : 0}]] ""
    lappend md "## Fit" "" \
        [mdrow {device corner "V_th0 (V)" "gamma (V^0.5)" "2Phi_F (V)" "range of V_sb (V)" "forward end set by" points "RMS (mV)" "worst (mV)" "at V_sb (V)"}] \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach dev {pmos nmos} {
        foreach c $corners {
            set r [dict get $fits $dev $c]
            lappend md [mdrow [list $dev $c [format %.4f [dict get $r vth0]] [format %.4f [dict get $r gamma]] \
                [format %.4f [dict get $r phi2]] [format "%.3f to %.3f" [dict get $r lo] [dict get $r hi]] \
                [dict get $r why_hi] [dict get $r n] [format %.2f [expr {1000 * [dict get $r rms]}]] \
                [format %+.2f [expr {1000 * [dict get $r worst]}]] [format %.3f [dict get $r worst_at]]]]
        }
    }
    lappend md "" "## Checks" "" [mdrow {row limit worst where run}] "|---|---|---|---|---|"
    foreach r $rows {
        lassign $r name lim w at ok
        lappend md [mdrow [list $name "[mv $lim] mV" "[format %.2f [expr {1000 * $w}]] mV[expr {$ok ? "" : " (FAIL)"}]" $at \
                               "tclsh sizing/bodyfit.tcl"]]
    }
    lappend md "" "Direct extraction at V_sb off the fit's grid (vth_check.csv, the same deck and run) against" \
        "the fit:" "" [mdrow {device corner "V_sb (V)" "ngspice V_th (V)" "fit V_th (V)" "fit - ngspice (mV)"}] \
        "|---|---|---|---|---|---|"
    foreach cr $checkrows {
        lassign $cr dev c vsb direct f
        lappend md [mdrow [list $dev $c [format %.4f $vsb] [format %.4f $direct] [format %.4f $f] \
                               [format %+.2f [expr {1000 * ($f - $direct)}]]]]
    }
    lappend md "" "## The LDCF benefit" "" \
        "Each PMOS body sits at its cell's DC input, so its V_sb is one cell's DC step. At the p_1v" \
        "row's 1.0 V rail six equal cells give V_sb = 1.0 V / 6 = [format %.4f $vsb_cell] V. The fitted law gives:" "" \
        [mdrow [list corner "V_thP at V_sb = 0 (V)" "at [format %.4f $vsb_cell] V (V)" "fall of |V_thP| (mV)" \
                    "forward end of range (V)" "V_thP there (V)" "fall there (mV)"]] \
        "|---|---|---|---|---|---|---|"
    foreach b $benefit {
        lassign $b c at0 atc dc hi ath dh
        lappend md [mdrow [list $c [format %.4f $at0] [format %.4f $atc] [format %.1f [expr {1000 * $dc}]] \
                               [format %.3f $hi] [format %.4f $ath] [format %.1f [expr {1000 * $dh}]]]]
    }
    lappend md "" "Second calculation of the tt_27 point, equation (3) step by step on the fitted figures as" \
        [format "shown (V_th0P = %.4f V, gamma = %.4f V^0.5, 2Phi_F = %.4f V, V_sb = %.4f V):" \
             [dict get $tt vth0] [dict get $tt gamma] [dict get $tt phi2] $vsb_cell] ""
    foreach s $steps { lappend md $s }
    lappend md "" [format "The fitted law gives %.5f V there (bodyfit::vth), the direct ngspice extraction %.5f V." \
                       $mvth $direct_cell] ""
    lappend md "## Second method: max-gm linear extrapolation" "" \
        "V_th = V_gs(max gm) - I_d/gm - V_ds/2 on the same I_d(V_gs) curves (linear region, tt_27), set" \
        "beside constant current. The two define V_th differently, so their values differ by an offset;" \
        "the body effect is the shift between two V_sb, which both should give alike (Checks)." "" \
        [mdrow {device corner "V_sb (V)" "constant current (V)" "max-gm extrapolation (V)" "difference (mV)"}] \
        "|---|---|---|---|---|---|"
    foreach m $maxgm {
        lassign $m dev c vsb vds cc mg
        lappend md [mdrow [list $dev $c [format %.4f $vsb] [format %.4f $cc] [format %.4f $mg] \
                               [format %+.1f [expr {1000 * ($mg - $cc)}]]]]
    }
    lappend md "" [format "Fall of |V_thP| from V_sb = 0 to %.4f V at tt_27: %.1f mV by constant current, %.1f mV by max-gm extrapolation." \
                       $vsb_cell [expr {1000 * $scc}] [expr {1000 * $smg}]]
    set h [open $res/bodyfit.md w]
    puts $h [join $md \n]
    close $h
    puts "bodyfit = [file tail $res]/bodyfit.md written"
    return $bad
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::bodyfit::main} bad]} {
        puts stderr $bad
        exit 1
    }
    if {$bad} {
        puts stderr "bodyfit: $bad report row(s) over the limit (see sizing/results/bodyfit.md)"
        exit 1
    }
}
