# pce953 short form: the benches p1v953, peak953 and pce953

foreach f {pcesweep guide} { source [file join [file dirname [info script]] $f.tcl] }

namespace eval short {
    # segments of 60 periods: windows 15 periods apart see the block's slow part (a time
    # constant of about 100 periods at mid-range) with a ratio near 0.86, which extrapolates
    variable defaults {
        periods 60 max_seg 8 tol_db 0.25 max_steps 6 max_widen 5 widen_db 2.0 end_margin_db 0.3
        max_ends 6 max_peak 8 peak_settle_pct 0.2 max_move_db 10.0
        scout_pct 2.0 end_pct 10.0 band_v 0.03 band_pce 1.5
        climb_periods 60 max_climb 8 climb_step_db 4.0 climb_min_db 0.25 max_lost 2
    }
    # each bench's figures, as the rows of the rectifier's limits name them
    variable benches {
        p1v953  {p1v_dbm pdel_err_pct pout_err_pct}
        peak953 {pce_peak_pct pdel_err_pct pout_err_pct}
        pce953  {span25_db pdel_err_pct pout_err_pct}
    }
    variable done {}
    variable notes {}
    variable guides [file normalize [file join [file dirname [info script]] .. guide]]
}

# The search works in delivered power, where the figures lie. A target of delivered power is
# turned into available power by the block's own points (aim), as a broken block may be off
# the schematic's guide by several dB of available power (cc_tenfold's by about 9 dB) while its
# V_DC and PCE against delivered power stay close to the guide's.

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

# The guide's values (guide::at) at a delivered power.
proc short::guide_del {g pdel} {
    return [guide::at $g [guide_pav_for $g $pdel]]
}

# The guide's delivered power where key crosses level (guide::crossing), or "".
proc short::guide_cross {g key level dir} {
    set x [guide::crossing $g $key $level $dir]
    if {$x eq ""} { return "" }
    return [dict get [guide::at $g $x] pdel_dbm]
}

# The guide's slope of key against delivered power at pdel, over 0.5 dB about it.
proc short::guide_slope {g key pdel} {
    set y1 [dict get [guide_del $g [expr {$pdel - 0.25}]] $key]
    set y2 [dict get [guide_del $g [expr {$pdel + 0.25}]] $key]
    return [expr {($y2 - $y1) / 0.5}]
}

# The points run so far, in order of delivered power.
proc short::by_del {} {
    variable done
    return [lsort -real -command {apply {{a b} {
        expr {[dict get $a pdel_dbm] < [dict get $b pdel_dbm] ? -1 : ([dict get $a pdel_dbm] > [dict get $b pdel_dbm] ? 1 : 0)}
    }}} $done]
}

# The available power at which the block should deliver pdel: from the point run nearest in
# delivered power, along the guide's change of available power, scaled by the block's own
# change against the guide's (kept within 0.5 to 2) between the two points around pdel, or,
# outside the points, between the nearest and the next one at least 2 dB further in (a shorter
# base extrapolates its noise); moved at most max_move_db. Where the guide is a straight line
# this is the interpolation between the points, and it follows the guide's bend over a wide
# bracket. With no point run, the guide's own. Only points that rectify (V_DC at least
# rectifies_from) count, where there are any; for the range's low end (p's aim_low) only those
# that do not, where there are any.
proc short::aim {p g pdel} {
    set pts [by_del]
    if {![llength $pts]} { return [guide_pav_for $g $pdel] }
    # once a point rectifies, points that don't are left out: under rectifies_from the input
    # is all but the MIMs and the wiring, and the extracted block's offset from the guide there
    # (1.4 dB of available power at ss_0 at its lowest point) is not its offset where it
    # rectifies (0.1 dB where it makes 1.0 V; the signoff run of 2026-12-23, 08:29 UTC)
    set on [lmap q $pts { if {[dict get $q vdc] < [dict get $p rectifies_from]} continue; set q }]
    # the range's low end is aimed from the points that do not rectify, where there are any
    set off [lmap q $pts { if {[dict get $q vdc] >= [dict get $p rectifies_from]} continue; set q }]
    if {[dict exists $p aim_low] && [dict get $p aim_low] && [llength $off]} {
        set pts $off
    } elseif {[llength $on]} {
        set pts $on
    } elseif {$pdel > [dict get [lindex $pts end] pdel_dbm]} {
        # none rectifies yet, and the target lies higher: the guide's available power moved by
        # the block's offset in V_DC at its highest point, where the guide makes that V_DC
        # (tt_27, the same run: the extracted block's lowest point lies 0.8 dB of available
        # power off the guide by delivered power, but within 0.02 dB by V_DC, and 0.1 dB off
        # where it makes 1.0 V); only from a
        # point at the range's low end, as further under it V_DC is a few mV of leakage and a
        # scout's is not settled
        set n [lindex $pts end]
        set xv ""
        if {[dict get $n vdc] >= 0.005 && [dict get $n pdel_dbm] >= [dict get $p lo_dbm] - 3.0} {
            set xv [guide::crossing $g vdc [dict get $n vdc] rising]
        }
        if {$xv ne ""} {
            set d [expr {[dict get $n pav_dbm] - $xv}]
            set lim [dict get $p max_move_db]
            return [expr {[guide_pav_for $g $pdel] + min(max($d, -$lim), $lim)}]
        }
    }
    set below ""; set above ""
    foreach q $pts {
        if {[dict get $q pdel_dbm] <= $pdel} { set below $q } elseif {$above eq ""} { set above $q }
    }
    if {$below ne "" && $above ne ""} {
        set n [expr {$pdel - [dict get $below pdel_dbm] <= [dict get $above pdel_dbm] - $pdel ? $below : $above}]
        set m [expr {$n eq $below ? $above : $below}]
    } else {
        if {$above eq ""} { set pts [lreverse $pts] }
        set n [lindex $pts 0]
        set m ""
        foreach q [lrange $pts 1 end] {
            if {abs([dict get $n pdel_dbm] - [dict get $q pdel_dbm]) >= 2.0} { set m $q; break }
        }
    }
    set r 1.0
    if {$m ne ""} {
        set gd [expr {[guide_pav_for $g [dict get $n pdel_dbm]] - [guide_pav_for $g [dict get $m pdel_dbm]]}]
        if {$gd != 0.0} {
            set r [expr {min(max(([dict get $n pav_dbm] - [dict get $m pav_dbm]) / $gd, 0.5), 2.0)}]
        }
    }
    set d [expr {$r * ([guide_pav_for $g $pdel] - [guide_pav_for $g [dict get $n pdel_dbm]])}]
    set lim [dict get $p max_move_db]
    return [expr {[dict get $n pav_dbm] + min(max($d, -$lim), $lim)}]
}

# A step of available power, kept to a thousandth of a dB.
proc short::snap_db {x} { return [expr {round($x * 1000.0) / 1000.0}] }

# One point aimed at delivered power pdel (short::aim). Its start is the point already run
# nearest in delivered power, moved by the guide's change between the two delivered powers, or
# the guide's own state when none has run. The record gains aim_dbm, the delivered power aimed
# at. A point whose available power was run already is not run again: that point is returned.
proc short::point {p e dut g tag pdel} {
    variable done
    set pav [snap_db [aim $p $g $pdel]]
    foreach q $done {
        if {abs([dict get $q pav_dbm] - $pav) < 0.0005} { return $q }
    }
    # a peak point is settled to settle_pct and firmed to peak_settle_pct where it may be the
    # peak (short::peak); any other point is a scout, settled to scout_pct, and firmed to
    # settle_pct where a figure uses it (short::firm)
    set pct [dict get $p [expr {[string match pk* $tag] ? "settle_pct" : "scout_pct"}]]
    dict set p settle_pct $pct
    set ref ""
    foreach q $done {
        if {$ref eq "" || abs([dict get $q pdel_dbm] - $pdel) < abs([dict get $ref pdel_dbm] - $pdel)} { set ref $q }
    }
    set gt [guide_del $g $pdel]
    if {$ref eq ""} {
        set ic [dict get $gt ic]
    } else {
        set gr [guide_del $g [dict get $ref pdel_dbm]]
        set ic [dict map {n v} [dict get $ref ic] { expr {$v + [dict get $gt ic $n] - [dict get $gr ic $n]} }]
    }
    set q [pcesweep::point $p $e $dut $tag $pav $ic]
    dict set q aim_dbm $pdel
    dict set q settled_to [achieved $p $q $pct]
    lappend done $q
    note $e $q
    return $q
}

# The drift a point's last segment leaves, in % of V_DC: the largest of its move over the last
# tenth, the drifts still to come of V_DC and of the midpoint and the midpoint's move across the
# windows (rf::settled's terms), or, for
# a point under settle_from, its move alone; at most pct, the limit it was settled to (a record
# without the terms, as a search test's stand-in for ngspice gives, counts as fully settled).
proc short::achieved {p q pct} {
    if {![dict exists $q moved_pct]} { return 0.0 }
    set a [dict get $q moved_pct]
    if {[dict get $q vdc] >= [dict get $p settle_from]} {
        foreach k {remain_pct mid_remain_pct mid_moved_pct} {
            if {![dict exists $q $k]} continue
            set v [dict get $q $k]
            if {$v eq "" || $v eq "Inf"} continue
            set a [expr {max($a, $v)}]
        }
    }
    return [expr {min($a, $pct)}]
}

# Each point as it is run, with the delivered power aimed at, to short.txt in the run folder.
proc short::note {e q} {
    if {![dict exists $e dir]} return
    set f [open [file join [dict get $e dir] short.txt] a]
    puts $f [format "%-12s aim %8.3f dBm  P_av %7.3f  P_del %8.3f  V_DC %.4f  PCE %6.2f  segments %d  settled to %.3f%%" \
                 [dict get $q tag] [dict get $q aim_dbm] [dict get $q pav_dbm] [dict get $q pdel_dbm] [dict get $q vdc] \
                 [dict get $q pce_pct] [dict get $q segs] [dict get $q settled_to]]
    close $f
}

# A point settled to pct: as it is where its last segment already left less than pct to come,
# else continued from its own extrapolated state at the same power (tag _f), which replaces it.
proc short::firm {p e dut g q pct} {
    variable done
    if {[dict get $q settled_to] < $pct} { return $q }
    dict set p settle_pct $pct
    set n [pcesweep::point $p $e $dut [dict get $q tag]_f [dict get $q pav_dbm] [dict get $q next]]
    dict set n aim_dbm [dict get $q aim_dbm]
    # the periods of both runs, and the climb that placed the point
    if {[dict exists $q periods] && [dict exists $n periods]} { dict incr n periods [dict get $q periods] }
    if {[dict exists $q climbed]} { dict set n climbed [dict get $q climbed] }
    dict set n settled_to [achieved $p $n $pct]
    set done [lmap x $done { expr {[dict get $x pav_dbm] == [dict get $q pav_dbm] ? $n : $x} }]
    note $e $n
    return $n
}

# Does a figure lean on a point near key's level: V_DC within band_v of it (a fraction), PCE
# within band_pce points? A bracket held to tol_db lies within both.
proc short::in_band {p q key level} {
    set y [dict get $q $key]
    if {$key eq "vdc"} { return [expr {abs($y - $level) <= [dict get $p band_v] * $level}] }
    return [expr {abs($y - $level) <= [dict get $p band_pce]}]
}

# A point run for a crossing: firmed to settle_pct where it lies in the band of the level.
proc short::cpoint {p e dut g tag pdel key level} {
    set q [point $p $e $dut $g $tag $pdel]
    if {[in_band $p $q $key $level]} { set q [firm $p $e $dut $g $q [dict get $p settle_pct]] }
    return $q
}

# Is a point on the far side of level (key rising with power: at or over it; falling: under it)?
proc short::past {q key level dir} {
    set y [dict get $q $key]
    return [expr {$dir eq "rising" ? $y >= $level : $y < $level}]
}

# Two neighbours in delivered power among the points run that hold a crossing of key through
# level in direction dir, the narrowest such pair: {a b}, a the lower; or "".
proc short::held {key level dir} {
    set pts [by_del]
    set best ""
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set a [lindex $pts $i-1]; set b [lindex $pts $i]
        if {![past $a $key $level $dir] && [past $b $key $level $dir]} {
            set w [expr {[dict get $b pdel_dbm] - [dict get $a pdel_dbm]}]
            if {$best eq "" || $w < $bw} { set best [list $a $b]; set bw $w }
        }
    }
    return $best
}

# The delivered power where key reaches level, estimated from point q by the guide's curve
# moved along delivered power onto q: the guide's crossing of level less its crossing of q's
# value, on the same branch (PCE rises to its peak and falls after it, and a point on the other
# side of the guide's peak has none). Where the guide never
# takes q's value on that branch, a step by the guide's slope at q, when it has the branch's
# sign. "" when neither serves.
proc short::estimate {g key level dir q} {
    # a point of PCE on the other side of the guide's peak lies on the other branch
    if {$key eq "pce_pct"} {
        set xp [guide_peak $g -Inf Inf]
        set x [dict get $q pdel_dbm]
        if {($dir eq "rising" && $x > $xp) || ($dir eq "falling" && $x < $xp)} { return "" }
    }
    set xl [guide_cross $g $key $level $dir]
    set xq [guide_cross $g $key [dict get $q $key] $dir]
    if {$xl ne "" && $xq ne ""} { return [expr {[dict get $q pdel_dbm] + $xl - $xq}] }
    set s [guide_slope $g $key [dict get $q pdel_dbm]]
    if {($dir eq "rising" && $s > 0) || ($dir eq "falling" && $s < 0)} {
        return [expr {[dict get $q pdel_dbm] + ($level - [dict get $q $key]) / $s}]
    }
    return ""
}

# A crossing of key through level. A bracket among the points already run is taken as it is;
# else a first point where the guide's crossing lies, or, when a point run that rectifies lies
# within 6 dB of it, where that point's estimate (short::estimate) puts it; then steps past the
# level by the last point's estimate and 0.4 tol_db more (by the slope and a fifth more, the
# block's own slope over its last two points where there are two, when the estimate fails), at
# most max_widen, each at least twice the one before and at most widen_db times its count; then
# steps inside the bracket until its two points lie within tol_db of delivered power, and both
# are firmed. Where firming moves both across the level so that no bracket is held (a scout
# that read a little high), the search starts again from the points run, at most max_lost
# times. Returns {a b} (the points either side, a the lower), or "" when the crossing lies
# outside lo..hi delivered.
proc short::crossing {p e dut g name key level dir {lost 0}} {
    set tol [dict get $p tol_db]
    set br [held $key $level $dir]
    if {$br eq ""} {
        set xg [guide_cross $g $key $level $dir]
        if {$xg eq ""} { return "" }
        set x $xg
        set near ""
        foreach q [by_del] {
            if {[dict get $q vdc] < [dict get $p rectifies_from] || abs([dict get $q pdel_dbm] - $xg) > 6.0} continue
            if {$near eq "" || abs([dict get $q pdel_dbm] - $xg) < abs([dict get $near pdel_dbm] - $xg)} { set near $q }
        }
        if {$near ne ""} {
            set xe [estimate $g $key $level $dir $near]
            if {$xe ne "" && abs($xe - [dict get $near pdel_dbm]) <= 6.0} { set x $xe }
        }
        set q [cpoint $p $e $dut $g ${name}_0 $x $key $level]
        set lo_side [expr {![past $q $key $level $dir]}]
        # widen until the crossing is held: toward higher power from a point before the
        # crossing, toward lower power from one past it
        set k 0
        set prev ""
        set dlast 0.0
        while {[set br [held $key $level $dir]] eq ""} {
            incr k
            if {$k > [dict get $p max_widen]} {
                error "short: $name: no bracket of $key = $level after [dict get $p max_widen] steps of [dict get $p widen_db] dB"
            }
            set toward [expr {$lo_side ? 1 : -1}]
            set xe [estimate $g $key $level $dir $q]
            if {$xe ne "" && ($xe - [dict get $q pdel_dbm]) * $toward > 0} {
                set d [expr {abs($xe - [dict get $q pdel_dbm]) + 0.4 * $tol}]
            } else {
                set s [guide_slope $g $key [dict get $q pdel_dbm]]
                if {$prev ne "" && abs([dict get $q pdel_dbm] - [dict get $prev pdel_dbm]) > 0.05} {
                    set s [expr {([dict get $q $key] - [dict get $prev $key]) / ([dict get $q pdel_dbm] - [dict get $prev pdel_dbm])}]
                }
                set d [expr {$s == 0.0 ? [dict get $p widen_db] : abs(($level - [dict get $q $key]) / $s) * 1.2 + 0.4 * $tol}]
            }
            # a step that left the point on the same side makes the next at least twice as long
            set d [expr {min(max($d, 0.1, 2.0 * $dlast), [dict get $p widen_db] * $k)}]
            set dlast $d
            set d [expr {$toward * $d}]
            set prev $q
            set q [cpoint $p $e $dut $g ${name}_w$k [expr {[dict get $prev pdel_dbm] + $d}] $key $level]
            # still on the same side, and past the range's end in the search's direction: the
            # crossing lies outside the range
            set same [expr {[past $q $key $level $dir] != $lo_side}]
            set out [expr {$toward < 0 ? [dict get $q pdel_dbm] < [dict get $p lo_dbm] : [dict get $q pdel_dbm] > [dict get $p hi_dbm]}]
            if {$same && $out} { return "" }
        }
    }
    lassign $br a b

    # refine: the next point aimed 0.4 tol_db past the crossing as interpolated (over a
    # bracket wider than 1 dB, as estimated from the end that needs the shorter step), toward the
    # end further from it, so that the bracket closes from that side; where the same end moved
    # three times running, the middle of the bracket
    set moved ""; set again 0
    for {set i 0} {1} {incr i} {
        set xa [dict get $a pdel_dbm]; set xb [dict get $b pdel_dbm]
        set w [expr {$xb - $xa}]
        if {$w <= $tol} {
            # the figure's two points, firmed; where that moves either across the level, the
            # search goes on from the bracket the points then hold
            set fa [firm $p $e $dut $g $a [dict get $p settle_pct]]
            set fb [firm $p $e $dut $g $b [dict get $p settle_pct]]
            if {$fa eq $a && $fb eq $b} { return [list $a $b] }
            set br [held $key $level $dir]
            if {$br eq ""} {
                if {$lost >= [dict get $p max_lost]} {
                    error "short: $name: the bracket of $key = $level was lost $lost times when its points were settled to [dict get $p settle_pct]%"
                }
                incr lost
                return [crossing $p $e $dut $g ${name}l$lost $key $level $dir $lost]
            }
            lassign $br a b
            continue
        }
        if {$i >= [dict get $p max_steps]} {
            error [format "short: %s: after %d steps the crossing of %s = %s still spans %.3f dB delivered" \
                       $name [dict get $p max_steps] $key $level $w]
        }
        set ya [dict get $a $key]; set yb [dict get $b $key]
        set xs [expr {$ya == $yb ? ($xa + $xb) / 2.0 : $xa + ($level - $ya) * $w / ($yb - $ya)}]
        # over a bracket wider than 1 dB the curve bends (V_DC goes about with the root of
        # power): the estimate from the end that needs the shorter step
        if {$w > 1.0} {
            set best ""
            foreach n [list $a $b] {
                set xe [estimate $g $key $level $dir $n]
                if {$xe ne "" && ($best eq "" || abs($xe - [dict get $n pdel_dbm]) < $bd)} {
                    set best $xe; set bd [expr {abs($xe - [dict get $n pdel_dbm])}]
                }
            }
            # neither end on the crossing's branch of the guide: a straight line through them
            # may span the peak, so the middle
            set xs [expr {$best ne "" ? $best : ($xa + $xb) / 2.0}]
        }
        set xs [expr {$xs + ($xb - $xs > $xs - $xa ? 1 : -1) * 0.4 * $tol}]
        if {$again} { set xs [expr {($xa + $xb) / 2.0}] }
        # at least a tenth of the bracket, or half of tol_db, from either end, so that it shrinks
        set m [expr {min(0.1 * $w, 0.5 * $tol)}]
        set xs [expr {min(max($xs, $xa + $m), $xb - $m)}]
        set q [cpoint $p $e $dut $g ${name}_r$i $xs $key $level]
        set side [expr {[past $q $key $level $dir] ? "b" : "a"}]
        lappend moved $side
        set again [expr {[llength $moved] >= 3 && [lsort -unique [lrange $moved end-2 end]] eq $side}]
        # a point that lands outside the bracket (the map of available power was off) leaves
        # the narrowest bracket of all points to go on from
        lassign [held $key $level $dir] a b
    }
}

# An end of the range: a point delivering at most lo (or at least hi) and within 3 dB of it,
# aimed end_margin_db past it. A point already run there serves.
proc short::end {p e dut g name side} {
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]
    set lvl [expr {$side eq "lo" ? $lo - [dict get $p end_margin_db] : $hi + [dict get $p end_margin_db]}]
    set ok {{q side lo hi} {
        set d [dict get $q pdel_dbm]
        expr {($side eq "lo" && $d <= $lo && $d >= $lo - 3.0) || ($side eq "hi" && $d >= $hi && $d <= $hi + 3.0)}
    }}
    foreach q [by_del] { if {[apply $ok $q $side $lo $hi]} { return $q } }
    # an end's search looks at delivered power, which settles long before V_DC (at 0.16 V a
    # point of cc_tenfold's took 8 segments to 2%): its points are scouts to end_pct; span25 and
    # p1v read PCE and V_DC at the range's ends, so an end near 25% or 1.0 V is firmed
    set pe [dict replace $p scout_pct [dict get $p end_pct] aim_low [expr {$side eq "lo"}]]
    for {set k 0} {$k < [dict get $p max_ends]} {incr k} {
        set q [point $pe $e $dut $g ${name}_$k $lvl]
        if {[in_band $p $q pce_pct [dict get $p pcelevel]] || [in_band $p $q vdc [dict get $p vlevel]]} {
            set q [firm $p $e $dut $g $q [dict get $p settle_pct]]
        }
        if {[apply $ok $q $side $lo $hi]} { return $q }
    }
    error "short: $name: no point past [dict get $p ${side}_dbm] dBm delivered in [dict get $p max_ends] points"
}

# The peak: three points about the guide's, 0.7 tol_db apart in delivered power (the middle one
# the point run nearest it, where one lies within 3 tol_db), then rounds
# until the best point has a neighbour within tol_db on either side. Where no point lies within
# 3 dB on one side of the best, the peak may lie further out: a step out to the top of the
# parabola through the best and its two nearest points, 1 to 8 times 0.7 tol_db; with no top,
# 4 times 0.7 tol_db where PCE falls over 3 points a dB toward the nearest point, else 0.7 tol_db,
# a neighbour (a flat top whose points differ by their settling); twice the last step out, up to
# 8 times 0.7 tol_db, where that step found the best again (the expansion that brackets a peak
# well off the guide's: gates_wrong_phase's lies 1.0 to 1.4 dB under it); none where the top
# lies within 0.7 tol_db of the best or on the other side, where the missing neighbours follow.
# Where points lie on both sides, the top of the parabola through the best and its two
# neighbours, kept inside them, when it lies further than 0.7 tol_db from the best; else the
# missing neighbours, 0.7 tol_db from the best. At most max_peak rounds.
proc short::peak {p e dut g} {
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]; set tol [dict get $p tol_db]
    set h [expr {0.7 * $tol}]
    set best ""
    foreach q [dict get $g points] {
        if {[dict get $q pdel_dbm] < $lo || [dict get $q pdel_dbm] > $hi} continue
        if {$best eq "" || [dict get $q pce_pct] > [dict get $best pce_pct]} { set best $q }
    }
    if {$best eq ""} { error "short: the guide holds no point within the range" }
    # the point run nearest the guide's peak, within 3 tol_db of it, is the middle one: the
    # bench's first point, which its climb placed there (on gates_wrong_phase's block at fs_0
    # it delivered 0.31 dB under the climb's aim)
    set x [dict get $best pdel_dbm]
    set mid ""
    foreach q [by_del] {
        set dq [expr {abs([dict get $q pdel_dbm] - $x)}]
        if {$dq <= 3.0 * $tol && ($mid eq "" || $dq < abs([dict get $mid pdel_dbm] - $x))} { set mid $q }
    }
    if {$mid eq ""} {
        point $p $e $dut $g pk_c $x
    } else {
        set x [dict get $mid pdel_dbm]
    }
    foreach {tag dx} [list pk_m [expr {-$h}] pk_p $h] { point $p $e $dut $g $tag [expr {$x + $dx}] }
    # PCE goes with V_DC squared, so 0.5% still to come in V_DC is about 0.6 points of PCE at
    # the peak: the best point is firmed to peak_settle_pct, then every point that its drift
    # could still lift to the best (PCE times 1 + twice its drift to come), and the rounds run
    # again where that changed the best
    set pk [dict get $p peak_settle_pct]
    for {set pass 0} {$pass < 3} {incr pass} {
        peak_rounds $p $e $dut $g $pass
        set all [lmap q [by_del] { if {[dict get $q pdel_dbm] < $lo || [dict get $q pdel_dbm] > $hi} continue; set q }]
        set b [lindex [lsort -real -decreasing -command {apply {{a b} {
            expr {[dict get $a pce_pct] < [dict get $b pce_pct] ? -1 : ([dict get $a pce_pct] > [dict get $b pce_pct] ? 1 : 0)}
        }}} $all] 0]
        set changed 0
        if {[dict get $b settled_to] >= $pk} { set b [firm $p $e $dut $g $b $pk]; set changed 1 }
        foreach q $all {
            if {[dict get $q pav_dbm] == [dict get $b pav_dbm] || [dict get $q settled_to] < $pk} continue
            if {[dict get $q pce_pct] * (1.0 + 2.0 * [dict get $q settled_to] / 100.0) >= [dict get $b pce_pct]} {
                firm $p $e $dut $g $q $pk
                set changed 1
            }
        }
        if {!$changed} return
    }
    error "short: the peak's points still moved when settled to $pk%"
}

# The rounds of the peak's search (short::peak); pass names the points of a second pass.
proc short::peak_rounds {p e dut g pass} {
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]; set tol [dict get $p tol_db]
    set h [expr {0.7 * $tol}]
    set pre [expr {$pass ? "pk${pass}" : "pk"}]
    set out ""
    for {set i 0} {1} {incr i} {
        set all [lmap q [by_del] { if {[dict get $q pdel_dbm] < $lo || [dict get $q pdel_dbm] > $hi} continue; set q }]
        if {![llength $all]} { error "short: no point within $lo to $hi dBm delivered about the peak" }
        set k 0
        for {set j 1} {$j < [llength $all]} {incr j} {
            if {[dict get [lindex $all $j] pce_pct] > [dict get [lindex $all $k] pce_pct]} { set k $j }
        }
        set b [lindex $all $k]
        set xb [dict get $b pdel_dbm]
        set left [expr {$k > 0 ? [lindex $all $k-1] : ""}]
        set right [expr {$k < [llength $all] - 1 ? [lindex $all $k+1] : ""}]
        set need {}
        if {$left eq "" || $xb - [dict get $left pdel_dbm] > $tol} { lappend need [expr {$xb - $h}] }
        if {$right eq "" || [dict get $right pdel_dbm] - $xb > $tol} { lappend need [expr {$xb + $h}] }
        if {![llength $need]} return
        if {$i >= [dict get $p max_peak]} {
            error "short: the peak has no neighbour within $tol dB delivered after [dict get $p max_peak] rounds"
        }
        set open_lo [expr {$left eq "" || $xb - [dict get $left pdel_dbm] > 3.0}]
        set open_hi [expr {$right eq "" || [dict get $right pdel_dbm] - $xb > 3.0}]
        if {$open_lo || $open_hi} {
            # step out on the open side (the lower one where both are open)
            set sgn [expr {$open_lo ? -1 : 1}]
            set near [lrange [lsort -real -command [list apply {{xb a b} {
                set da [expr {abs([dict get $a pdel_dbm] - $xb)}]; set db [expr {abs([dict get $b pdel_dbm] - $xb)}]
                expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}
            }} $xb] $all] 0 2]
            set top [expr {[llength $near] == 3 ? [vertex {*}$near] : ""}]
            if {$top ne ""} {
                set d [expr {($top - $xb) * $sgn <= $h ? 0.0 : min(abs($top - $xb), 8.0 * $h)}]
            } else {
                # no top: a slope of over 3 points a dB to the nearest point is no flat top
                set n [lindex $near 1]
                set sl [expr {$n eq "" ? 0.0 : abs([dict get $b pce_pct] - [dict get $n pce_pct]) / max(1e-6, abs([dict get $n pdel_dbm] - $xb))}]
                set d [expr {$sl > 3.0 ? 4.0 * $h : $h}]
            }
            # the last step out found the best again: the peak lies further, twice as far
            if {$d > 0.0 && $out ne "" && [lindex $out 0] == $sgn && [lindex $out 2] eq [dict get $b tag]} {
                set d [expr {min(max($d, 2.0 * [lindex $out 1]), 8.0 * $h)}]
            }
            if {$d > 0.0} {
                set q [point $p $e $dut $g ${pre}_${i}_[expr {$sgn < 0 ? "out_lo" : "out_hi"}] [expr {$xb + $sgn * $d}]]
                set out [list $sgn $d [dict get $q tag]]
                continue
            }
        }
        set top [expr {$open_lo || $open_hi ? "" : [vertex $left $b $right]}]
        if {$top ne "" && abs($top - $xb) > $h} {
            set xl [dict get $left pdel_dbm]; set xr [dict get $right pdel_dbm]
            set m [expr {0.1 * ($xr - $xl)}]
            point $p $e $dut $g ${pre}_${i}_v [expr {min(max($top, $xl + $m), $xr - $m)}]
        } else {
            foreach nx $need { point $p $e $dut $g ${pre}_${i}_[expr {$nx < $xb ? "lo" : "hi"}] $nx }
        }
    }
}

# The delivered power at the top of the parabola of PCE through three points, or "" when the
# three lie on a line or a curve that opens upward.
proc short::vertex {a b c} {
    set pts [list $a $b $c]
    lassign [lmap q $pts { dict get $q pdel_dbm }] x1 x2 x3
    lassign [lmap q $pts { dict get $q pce_pct }] y1 y2 y3
    set d [expr {($x1 - $x2) * ($x1 - $x3) * ($x2 - $x3)}]
    if {$d == 0.0} { return "" }
    set A [expr {($x3 * ($y2 - $y1) + $x2 * ($y1 - $y3) + $x1 * ($y3 - $y2)) / $d}]
    set B [expr {($x3 * $x3 * ($y1 - $y2) + $x2 * $x2 * ($y3 - $y1) + $x1 * $x1 * ($y2 - $y3)) / $d}]
    if {$A >= 0.0} { return "" }
    return [expr {-$B / (2.0 * $A)}]
}

# The options of one run of ngspice at available power pav from state ic (rf::segment).
proc short::opts {p e dut pav ic periods} {
    set header [expr {[dict exists $e header] ? [dict get $e header] : ""}]
    return [dict create header $header netlist $dut cell [dict get $p cell] \
                ports [dict get $p ports] freq [dict get $p freq] rs [dict get $p rs] rl [dict get $p rl] \
                vs [rf::vs_for [rf::watts $pav] [dict get $p rs]] periods $periods steps [dict get $p steps] \
                ic $ic nodes [dict get $p rails] mid [dict get $p mid] cells [dict get $p cells] \
                settle_from [dict get $p settle_from] \
                title "[dict get $p cell] at [format %.3f $pav] dBm available"]
}

# One segment of the climb, and the settling at its end (stand-ins replace them in the tests).
proc short::climb_segment {o dir tag} { return [rf::segment $o $dir $tag] }
proc short::hold {o dir tag limit max_seg} { return [rf::point $o $dir $tag $limit $max_seg] }

# The first point of a bench, along the tag's path: RF on from 0 V, the EMF raised in segments
# of climb_periods, each from the state the one before reached, until a segment's delivered
# power comes within half of tol_db of pdel; then settled at that EMF. The first segment runs
# at the guide's available power for pdel; each next one steps up by the change that the
# guide, or past two segments the block's own slope, puts between the delivered power measured
# and pdel, from climb_min_db to climb_step_db. A climb that has not reached pdel after
# max_climb segments, or at max_move_db past the guide's top of the range, is settled where it
# ends, with a line that says so. The point stands whatever its cells do: it lies on the tag's
# path, and is not counted among the runs that replace a point.
proc short::first {p e dut g tag pdel} {
    variable done
    variable notes
    set dir [expr {[dict exists $e dir] ? [dict get $e dir] : ""}]
    set a [snap_db [guide_pav_for $g $pdel]]
    set top [expr {[guide_pav_for $g [dict get $p hi_dbm]] + [dict get $p max_move_db]}]
    set want [expr {$pdel - 0.5 * [dict get $p tol_db]}]
    set ic {}
    set hist {}
    for {set k 1} {1} {incr k} {
        set r [climb_segment [opts $p $e $dut $a $ic [dict get $p climb_periods]] $dir ${tag}_c$k]
        set d [dict get $r pdel_dbm]
        lappend hist [list $a $d]
        set ic [dict get $r ic]
        if {$d >= $want} break
        if {$k >= [dict get $p max_climb] || $a >= $top} {
            lappend notes [format "%s: the climb ended at %.3f dBm available after %d segments, delivering %.3f dBm against the %.3f dBm aimed at; the point stands there" \
                               $tag $a $k $d $pdel]
            break
        }

        # the next step up
        set step [expr {[guide_pav_for $g $pdel] - [guide_pav_for $g $d]}]
        if {[llength $hist] >= 2} {
            lassign [lindex $hist end-1] a1 d1
            if {$a != $a1 && $d != $d1} {
                set slope [expr {min(max(($d - $d1) / ($a - $a1), 0.5), 3.0)}]
                set step [expr {($pdel - $d) / $slope}]
            }
        }
        set step [expr {min(max($step, [dict get $p climb_min_db]), [dict get $p climb_step_db])}]
        set a [snap_db [expr {min($a + $step, $top)}]]
    }

    # settled from the state reached; a peak point to settle_pct, any other a scout
    set pct [dict get $p [expr {[string match pk* $tag] ? "settle_pct" : "scout_pct"}]]
    # the climb leaves the storage rail's midpoint where the two rails' charging put it, which
    # every later point inherits: its move across the windows holds this point back too
    # (rf::settled; at ss_0 one left 0.15 V off, creeping too slowly to extrapolate, put the
    # rising 25% crossing 0.10 dB above the full sweep's)
    set o [opts $p $e $dut $a $ic [dict get $p periods]]
    dict set o mid_move 1
    set q [hold $o $dir $tag $pct [dict get $p max_seg]]
    dict set q periods [expr {[dict get $q periods] + $k * [dict get $p climb_periods]}]
    dict set q pav_dbm $a
    dict set q tag $tag
    dict set q steps [rf::cell_steps [dict get $q ic] [dict get $p cells]]
    dict set q ramped 0
    dict set q climbed $k
    dict set q aim_dbm $pdel
    dict set q settled_to [achieved $p $q $pct]
    if {$dir ne ""} { rf::write_state [file join $dir $tag.state] [dict get $q ic] }
    lappend done $q
    note $e $q
    return $q
}

# p1v953: the first point where the guide makes vlevel, then the crossing's bracket. A crossing
# outside the range prints the range's end it lies beyond, with a line.
proc short::p1v_bench {p e dut g} {
    variable notes
    set lvl [dict get $p vlevel]
    first $p $e $dut $g v1_c [guide_rise $g vdc $lvl]
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]
    set br [crossing $p $e $dut $g v1 vdc $lvl rising]
    if {$br ne ""} {
        lassign $br a b
        set x [sweep::lerp [dict get $a vdc] [dict get $a pdel_dbm] [dict get $b vdc] [dict get $b pdel_dbm] $lvl]
        if {$x >= $lo && $x <= $hi} { return $x }
    }
    # a crossing held beyond an end of the range lies outside it as well
    if {[dict get [lindex [by_del] 0] vdc] >= $lvl || ($br ne "" && $x < $lo)} {
        lappend notes "p1v_dbm: V_DC is at or over $lvl V already at [dict get $p lo_dbm] dBm delivered; the range's start is printed"
        return [dict get $p lo_dbm]
    }
    lappend notes "p1v_dbm: V_DC stays under $lvl V up to [dict get $p hi_dbm] dBm delivered; the range's end is printed"
    return [dict get $p hi_dbm]
}

# peak953: the first point at the guide's peak, then the peak's search (short::peak).
proc short::peak_bench {p e dut g} {
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]
    first $p $e $dut $g pk_c [guide_peak $g $lo $hi]
    peak $p $e $dut $g
    return [sweep::peak [pcesweep::sorted [by_del]] pce_pct $lo $hi]
}

# pce953: the first point where the guide's PCE rises through pcelevel, the rising crossing,
# the range's low end, the falling crossing and the high end; the span of PCE at or over the
# level on those points. A block whose PCE never reaches it has a span of 0, printed with a line.
proc short::pce_bench {p e dut g} {
    variable notes
    set lvl [dict get $p pcelevel]
    first $p $e $dut $g r25_c [guide_rise $g pce_pct $lvl]
    set r25 [crossing $p $e $dut $g r25 pce_pct $lvl rising]
    end $p $e $dut $g elo lo
    if {$r25 ne "" || [dict get [lindex [by_del] 0] pce_pct] >= $lvl} {
        crossing $p $e $dut $g f25 pce_pct $lvl falling
    }
    end $p $e $dut $g ehi hi
    set span [dict get [pcesweep::figures [dict replace $p figures span25_db] [pcesweep::sorted [by_del]]] span25_db]
    if {$span == 0.0} {
        lappend notes "span25_db: PCE stays under $lvl% from [dict get $p lo_dbm] to [dict get $p hi_dbm] dBm delivered; a span of 0 dB is printed"
    }
    return $span
}

# The guide's delivered power where key first rises through level: a bench's place for its
# first point; a guide that never gets there can't place it.
proc short::guide_rise {g key level} {
    set x [guide_cross $g $key $level rising]
    if {$x eq ""} { error "short: the guide's $key never reaches $level" }
    return $x
}

# The guide's delivered power at its best PCE within lo..hi.
proc short::guide_peak {g lo hi} {
    set best ""
    foreach q [dict get $g points] {
        if {[dict get $q pdel_dbm] < $lo || [dict get $q pdel_dbm] > $hi} continue
        if {$best eq "" || [dict get $q pce_pct] > [dict get $best pce_pct]} { set best $q }
    }
    if {$best eq ""} { error "short: the guide holds no point within the range" }
    return [dict get $best pdel_dbm]
}

# One of the three benches in a run folder: e as pcesweep::run_in takes it, g a read guide.
# Returns {figures points pnps notes}: the bench's figure, and pdel_err_pct and pout_err_pct as
# the worst over its own points.
proc short::run_in {bench given e g} {
    variable defaults
    variable benches
    variable done {}
    variable notes {}
    if {![dict exists $benches $bench]} { error "short: no bench $bench (one of [join [dict keys $benches] {, }])" }
    set p [dict merge $pcesweep::defaults $defaults [list figures [dict get $benches $bench]] $given]
    if {[dict exists $e dir]} { file delete [file join [dict get $e dir] short.txt] }
    if {[list {*}[dict get $g nodes]] ne [list {*}[dict get $p rails]]} {
        error "short: the guide's nodes are not the bench's state nodes"
    }
    set ::pcesweep::ramps 0
    lassign [pcesweep::prepare $p $e] dut pnps

    set fig [dict create]
    set main [lindex [dict get $p figures] 0]
    dict set fig $main [[string map {953 _bench} $bench] $p $e $dut $g]
    set pts [pcesweep::sorted $done]
    foreach f {pdel_err_pct pout_err_pct} {
        dict set fig $f [dict get [pcesweep::figures [dict replace $p figures $f] $pts] $f]
    }
    return [list $fig $pts $pnps $notes]
}

# A bench as signoff runs it: the corner's guide (benches/guide, `make guide`), the run
# folder's points.md, each figure printed as "name = value", and each note on stderr.
proc short::main {bench argv} {
    if {[catch {
        set e [pcesweep::env]
        set corner $::env(SIGNOFF_CORNER)
        set g [guide::read [file join $short::guides $corner.guide]]
        lassign [run_in $bench $argv $e $g] fig pts pnps notes
        set f [open [file join [dict get $e dir] points.md] w]
        puts $f "# $bench points, corner $corner, $pnps p+ terminals with substrate PNPs\n"
        puts -nonewline $f [pcesweep::table $pts]
        foreach n $notes { puts $f "\n$n" }
        close $f
        foreach n $notes { puts stderr "$bench: $n" }
        dict for {k v} $fig { puts [format "%s = %.6g" $k $v] }
    } msg]} {
        puts stderr "$bench: $msg"
        exit 1
    }
}
