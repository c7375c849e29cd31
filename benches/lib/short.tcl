# pce953 short form

foreach f {pcesweep guide} { source [file join [file dirname [info script]] $f.tcl] }

namespace eval short {
    # segments of 60 periods: windows 15 periods apart see the block's slow part (a time
    # constant of about 100 periods at mid-range) with a ratio near 0.86, which extrapolates
    variable defaults {
        periods 60 max_seg 8 tol_db 0.25 max_steps 6 max_widen 5 widen_db 2.0 end_margin_db 0.3
        max_ends 6 max_peak 6 peak_settle_pct 0.2
    }
    variable done {}
    variable notes {}
    # the block's offset in available power from the guide at the last point run, for the same
    # delivered power: the extracted block settles a little off the schematic (a broken one far
    # off), and the next estimate takes it along
    variable shift 0.0
}

# One point at available power pav. Its start is the nearest point already run, moved by the
# guide's change between the two powers, or the guide's own state when none has run.
proc short::point {p e dut g tag pav} {
    variable done
    # a peak point takes peak_settle_pct: PCE goes with V_DC squared, so 0.5% still to come
    # in V_DC is about 0.6 points of PCE at its peak
    if {[string match pk_* $tag]} { dict set p settle_pct [dict get $p peak_settle_pct] }
    set ref ""
    foreach q $done {
        if {$ref eq "" || abs([dict get $q pav_dbm] - $pav) < abs([dict get $ref pav_dbm] - $pav)} { set ref $q }
    }
    set gt [guide::at $g $pav]
    if {$ref eq ""} {
        set ic [dict get $gt ic]
    } else {
        set gr [guide::at $g [dict get $ref pav_dbm]]
        set ic [dict map {n v} [dict get $ref ic] { expr {$v + [dict get $gt ic $n] - [dict get $gr ic $n]} }]
    }
    set q [pcesweep::point $p $e $dut $tag $pav $ic]
    lappend done $q

    # the block's offset from the guide: the available power the guide needs for the delivered
    # power this point measured, against the point's own
    variable shift
    set shift [expr {$pav - [guide_pav_for $g [dict get $q pdel_dbm]]}]
    return $q
}

# The guide's available power for a delivered power: interpolated, or past either end of the
# guide extrapolated along its end segment.
proc short::guide_pav_for {g pdel} {
    set x [guide::crossing $g pdel_dbm $pdel rising]
    if {$x ne ""} { return $x }
    set pts [dict get $g points]
    if {$pdel < [dict get [lindex $pts 0] pdel_dbm]} { set a [lindex $pts 0]; set b [lindex $pts 1] } else { set a [lindex $pts end-1]; set b [lindex $pts end] }
    set d [expr {[dict get $b pdel_dbm] - [dict get $a pdel_dbm]}]
    if {$d <= 0} { return [dict get $a pav_dbm] }
    return [expr {[dict get $a pav_dbm] + ($pdel - [dict get $a pdel_dbm]) * ([dict get $b pav_dbm] - [dict get $a pav_dbm]) / $d}]
}

# Is a point on the far side of level (key rising with power: at or over it; falling: under it)?
proc short::past {q key level dir} {
    set y [dict get $q $key]
    return [expr {$dir eq "rising" ? $y >= $level : $y < $level}]
}

# A crossing of key through level, found from the guide's estimate: a first point there, a step
# by the guide's slope, then secant steps inside the bracket until its two points lie within
# tol_db of delivered power; a first bracket that does not hold widens by widen_db a step. Returns
# {a b} (the points either side), or "" when the crossing lies outside lo..hi delivered.
proc short::crossing {p e dut g name key level dir} {
    variable shift
    set xg [guide::crossing $g $key $level $dir]
    if {$xg eq ""} { return "" }
    set x [expr {$xg + $shift}]
    set q [point $p $e $dut $g ${name}_0 $x]
    set a ""; set b ""
    if {[past $q $key $level $dir]} { set b $q } else { set a $q }

    # widen until the crossing is held
    set k 0
    while {$a eq "" || $b eq ""} {
        incr k
        if {$k > [dict get $p max_widen]} {
            error "short: $name: no bracket of $key = $level after [dict get $p max_widen] steps of [dict get $p widen_db] dB"
        }
        set ref [expr {$a eq "" ? $b : $a}]
        # a step by the slope of the last two points on this side, or the guide's for the
        # first, at least 0.1 dB and at most widen_db times the step's count
        set s [guide_slope $g $key [dict get $ref pav_dbm]]
        if {[info exists prev] && [dict get $prev pav_dbm] != [dict get $ref pav_dbm]} {
            set s [expr {([dict get $ref $key] - [dict get $prev $key]) / ([dict get $ref pav_dbm] - [dict get $prev pav_dbm])}]
        }
        set prev $ref
        set d [expr {$s == 0.0 ? [dict get $p widen_db] : ($level - [dict get $ref $key]) / $s}]
        set toward [expr {($a eq "") ? -1 : 1}]
        set d [expr {$toward * min(max(abs($d) * 1.2, 0.1), [dict get $p widen_db] * $k)}]
        set nx [expr {[dict get $ref pav_dbm] + $d}]
        set q [point $p $e $dut $g ${name}_w$k $nx]
        # still on the same side, and past the range's end in the search's direction: the
        # crossing lies outside the range
        set same [expr {($a eq "" && [past $q $key $level $dir]) || ($b eq "" && ![past $q $key $level $dir])}]
        set out [expr {$toward < 0 ? [dict get $q pdel_dbm] < [dict get $p lo_dbm] : [dict get $q pdel_dbm] > [dict get $p hi_dbm]}]
        if {$same && $out} { return "" }
        if {[past $q $key $level $dir]} { set b $q } else { set a $q }
    }

    # refine the bracket; a secant step that moves the same end twice running gives way to a
    # bisection, as a secant on a curved crossing creeps from one side
    set moved ""; set again 0
    for {set i 0} {1} {incr i} {
        set lo_p [expr {min([dict get $a pdel_dbm], [dict get $b pdel_dbm])}]
        set hi_p [expr {max([dict get $a pdel_dbm], [dict get $b pdel_dbm])}]
        if {$hi_p - $lo_p <= [dict get $p tol_db]} { return [list $a $b] }
        if {$i >= [dict get $p max_steps]} {
            error [format "short: %s: after %d steps the crossing of %s = %s still spans %.3f dB delivered" \
                       $name [dict get $p max_steps] $key $level [expr {$hi_p - $lo_p}]]
        }
        set xa [dict get $a pav_dbm]; set xb [dict get $b pav_dbm]
        set ya [dict get $a $key]; set yb [dict get $b $key]
        set xs [expr {$ya == $yb ? ($xa + $xb) / 2.0 : $xa + ($level - $ya) * ($xb - $xa) / ($yb - $ya)}]
        # aim a little past the estimate toward the end further off in delivered power, so that
        # the next point closes the bracket from that side
        set far [expr {abs($xb - $xs) > abs($xs - $xa) ? $xb : $xa}]
        set xs [expr {$xs + ($far > $xs ? 1 : -1) * 0.3 * [dict get $p tol_db] / max(1.0, [guide_slope $g pdel_dbm $xs])}]
        # keep a tenth of the bracket from either end, so that it always shrinks
        set m [expr {0.1 * ($xb - $xa)}]
        set xs [expr {min(max($xs, min($xa, $xb) + abs($m)), max($xa, $xb) - abs($m))}]
        if {$again} { set xs [expr {($xa + $xb) / 2.0}] }
        set q [point $p $e $dut $g ${name}_r$i $xs]
        set side [expr {[past $q $key $level $dir] ? "b" : "a"}]
        set again [expr {$side eq $moved}]
        set moved $side
        if {$side eq "b"} { set b $q } else { set a $q }
    }
}

# A step of available power, kept to a thousandth of a dB.
proc short::snap_db {x} { return [expr {round($x * 1000.0) / 1000.0}] }

# The guide's slope of key against available power at pav, from its two points around it.
proc short::guide_slope {g key pav} {
    set y1 [dict get [guide::at $g [expr {$pav - 0.25}]] $key]
    set y2 [dict get [guide::at $g [expr {$pav + 0.25}]] $key]
    return [expr {($y2 - $y1) / 0.5}]
}

# An end of the range: a point delivering at most lo (or at least hi) and within 3 dB of it,
# aimed end_margin_db past it.
proc short::end {p e dut g name side} {
    set lvl [expr {$side eq "lo" ? [dict get $p lo_dbm] - [dict get $p end_margin_db] : [dict get $p hi_dbm] + [dict get $p end_margin_db]}]
    variable shift
    set x [guide::crossing $g pdel_dbm $lvl rising]
    if {$x eq ""} { set x [dict get [lindex [dict get $g points] [expr {$side eq "lo" ? 0 : "end"}]] pav_dbm] }
    set x [expr {$x + $shift}]
    set prev ""
    for {set k 0} {$k < [dict get $p max_ends]} {incr k} {
        set q [point $p $e $dut $g ${name}_$k $x]
        set d [dict get $q pdel_dbm]
        # past the end, and within 3 dB of it, so that pdel_agree sees the end itself
        set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]
        if {($side eq "lo" && $d <= $lo && $d >= $lo - 3.0) || ($side eq "hi" && $d >= $hi && $d <= $hi + 3.0)} { return $q }
        # step by the miss, past the margin: along the last two points' slope, or the guide's
        set slope [guide_slope $g pdel_dbm $x]
        if {$prev ne "" && [dict get $prev pav_dbm] != $x} {
            set slope [expr {($d - [dict get $prev pdel_dbm]) / ($x - [dict get $prev pav_dbm])}]
        }
        set prev $q
        set x [expr {$x + ($lvl - $d) / max(0.5, $slope)}]
    }
    error "short: $name: no point past [dict get $p ${side}_dbm] dBm delivered in [dict get $p max_ends] points"
}

# The peak: three points about the guide's, then rounds of more until the best point has a
# neighbour within tol_db of delivered power on either side, at most max_peak rounds.
proc short::peak {p e dut g} {
    variable done
    set best ""
    foreach q [dict get $g points] {
        if {[dict get $q pdel_dbm] < [dict get $p lo_dbm] || [dict get $q pdel_dbm] > [dict get $p hi_dbm]} continue
        if {$best eq "" || [dict get $q pce_pct] > [dict get $best pce_pct]} { set best $q }
    }
    if {$best eq ""} { error "short: the guide holds no point within the range" }
    variable shift
    set x [expr {[dict get $best pav_dbm] + $shift}]
    # a step of available power that moves delivered power by 0.9 tol_db by the guide's slope
    set s [snap_db [expr {0.9 * [dict get $p tol_db] / max(1.0, [guide_slope $g pdel_dbm $x])}]]
    foreach {tag dx} [list pk_m [expr {-$s}] pk_c 0.0 pk_p $s] { point $p $e $dut $g $tag [expr {$x + $dx}] }
    for {set i 0} {1} {incr i} {
        set all [pcesweep::sorted $done]
        set k -1
        for {set j 0} {$j < [llength $all]} {incr j} {
            set q [lindex $all $j]
            if {[dict get $q pdel_dbm] < [dict get $p lo_dbm] || [dict get $q pdel_dbm] > [dict get $p hi_dbm]} continue
            if {$k < 0 || [dict get $q pce_pct] > [dict get [lindex $all $k] pce_pct]} { set k $j }
        }
        if {$k < 0} { error "short: no point within [dict get $p lo_dbm] to [dict get $p hi_dbm] dBm delivered about the peak" }
        set b [lindex $all $k]
        set need {}
        foreach {side j} [list lo [expr {$k - 1}] hi [expr {$k + 1}]] {
            # no point on that side yet: a step twice as long, as the peak lies further off
            if {$j < 0 || $j >= [llength $all]} { lappend need $side [expr {[dict get $b pav_dbm] + ($side eq "lo" ? -2 : 2) * $s}]; continue }
            set n [lindex $all $j]
            if {abs([dict get $n pdel_dbm] - [dict get $b pdel_dbm]) > [dict get $p tol_db]} {
                lappend need $side [expr {[dict get $b pav_dbm] + ($side eq "lo" ? -1 : 1) * min($s, abs([dict get $n pav_dbm] - [dict get $b pav_dbm]) / 2.0)}]
            }
        }
        if {![llength $need]} return
        if {$i >= [dict get $p max_peak]} {
            error "short: the peak has no neighbour within [dict get $p tol_db] dB delivered after [dict get $p max_peak] rounds"
        }
        foreach {side nx} $need { point $p $e $dut $g pk_${i}_$side $nx }
    }
}

# The short form in a run folder: e as pcesweep::run_in takes it, g a read guide. Returns
# {figures points pnps notes}.
proc short::run_in {given e g} {
    variable defaults
    variable done {}
    variable notes {}
    variable shift 0.0
    set p [dict merge $pcesweep::defaults $defaults $given]
    if {[list {*}[dict get $g nodes]] ne [list {*}[dict get $p rails]]} {
        error "short: the guide's nodes are not the bench's state nodes"
    }
    set ::pcesweep::ramps 0
    lassign [pcesweep::prepare $p $e] dut pnps

    # the points the figures need, in rising power
    end $p $e $dut $g elo lo
    set v1 [crossing $p $e $dut $g v1 vdc [dict get $p vlevel] rising]
    set r25 [crossing $p $e $dut $g r25 pce_pct [dict get $p pcelevel] rising]
    peak $p $e $dut $g
    set f25 [crossing $p $e $dut $g f25 pce_pct [dict get $p pcelevel] falling]
    end $p $e $dut $g ehi hi
    set pts [pcesweep::sorted $done]

    # a crossing the range does not hold prints the range's end
    set fig [dict create]
    foreach f [dict get $p figures] {
        if {$f eq "p1v_dbm"} {
            if {[catch {sweep::p_at $pts vdc [dict get $p vlevel]} v]} {
                set first [lindex $pts 0]
                if {[dict get $first vdc] >= [dict get $p vlevel]} {
                    set v [dict get $p lo_dbm]
                    lappend notes "p1v_dbm: V_DC is at or over [dict get $p vlevel] V already at the lowest point; the range's start is printed"
                } else {
                    set v [dict get $p hi_dbm]
                    lappend notes "p1v_dbm: V_DC stays under [dict get $p vlevel] V up to [dict get $p hi_dbm] dBm delivered; the range's end is printed"
                }
            }
            dict set fig $f $v
        } else {
            dict set fig $f [dict get [pcesweep::figures [dict merge $p [list figures $f]] $pts] $f]
        }
    }
    return [list $fig $pts $pnps $notes]
}
