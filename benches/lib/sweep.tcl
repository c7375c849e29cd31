# The figures of a PCE sweep from its points, interpolated on delivered power (architecture,
# section 6, pce953). A point is a dict with at least pdel_dbm, vdc and pce_pct. Every figure
# that can't be computed (no crossing, an empty range, powers out of order) is an error.

namespace eval sweep {}

# The points in order of delivered power, which must rise strictly with available power (the
# order they were run in, given as the list's order by the caller's sort on available power).
proc sweep::ordered {pts} {
    if {[llength $pts] < 2} { error "sweep: [llength $pts] points, at least 2 are needed" }
    set prev ""
    foreach p $pts {
        foreach k {pdel_dbm vdc pce_pct} {
            if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]]} {
                error "sweep: a point without a number for $k: $p"
            }
        }
        set x [dict get $p pdel_dbm]
        if {$prev ne "" && $x <= $prev} {
            error "sweep: delivered power does not rise with available power ($prev then $x dBm)"
        }
        set prev $x
    }
    return $pts
}

# Linear interpolation of y at x between two points {x1 y1} {x2 y2}.
proc sweep::lerp {x1 y1 x2 y2 x} {
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
}

# Delivered power at which V_DC first reaches level (1.0 V) going up in power. Errors when the
# first point is already at or over it (the sweep must start lower) or when no point reaches it.
proc sweep::p_at {pts key level} {
    set pts [ordered $pts]
    set first [lindex $pts 0]
    if {[dict get $first $key] >= $level} {
        error "sweep: $key is already [dict get $first $key] at the lowest point ([dict get $first pdel_dbm] dBm), at or over $level"
    }
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set a [lindex $pts [expr {$i - 1}]]; set b [lindex $pts $i]
        if {[dict get $b $key] >= $level} {
            return [lerp [dict get $a $key] [dict get $a pdel_dbm] [dict get $b $key] [dict get $b pdel_dbm] $level]
        }
    }
    error "sweep: $key never reaches $level (largest [tcl::mathfunc::max {*}[lmap p $pts {dict get $p $key}]])"
}

# The value of key at delivered power x, interpolated; x must lie within the points.
proc sweep::at {pts key x} {
    set pts [ordered $pts]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set a [lindex $pts [expr {$i - 1}]]; set b [lindex $pts $i]
        if {$x >= [dict get $a pdel_dbm] && $x <= [dict get $b pdel_dbm]} {
            return [lerp [dict get $a pdel_dbm] [dict get $a $key] [dict get $b pdel_dbm] [dict get $b $key] $x]
        }
    }
    error "sweep: $x dBm lies outside the points ([dict get [lindex $pts 0] pdel_dbm] to [dict get [lindex $pts end] pdel_dbm] dBm)"
}

# Intervals of delivered power within lo..hi where key is at least level: a list of {x1 x2},
# the ends interpolated where key crosses level, cut at lo and hi. The points must cover lo..hi.
proc sweep::regions {pts key level lo hi} {
    set pts [ordered $pts]
    if {[dict get [lindex $pts 0] pdel_dbm] > $lo || [dict get [lindex $pts end] pdel_dbm] < $hi} {
        error "sweep: the points ([dict get [lindex $pts 0] pdel_dbm] to [dict get [lindex $pts end] pdel_dbm] dBm) do not cover $lo to $hi dBm"
    }
    # the curve on lo..hi: the points inside, with the values at lo and hi added
    set curve [list [list $lo [at $pts $key $lo]]]
    foreach p $pts {
        set x [dict get $p pdel_dbm]
        if {$x > $lo && $x < $hi} { lappend curve [list $x [dict get $p $key]] }
    }
    lappend curve [list $hi [at $pts $key $hi]]
    set out {}
    set start ""
    lassign [lindex $curve 0] x0 y0
    if {$y0 >= $level} { set start $x0 }
    for {set i 1} {$i < [llength $curve]} {incr i} {
        lassign [lindex $curve [expr {$i - 1}]] xa ya
        lassign [lindex $curve $i] xb yb
        if {$start eq "" && $yb >= $level} {
            set start [lerp $ya $xa $yb $xb $level]
        } elseif {$start ne "" && $yb < $level} {
            lappend out [list $start [lerp $ya $xa $yb $xb $level]]
            set start ""
        }
    }
    if {$start ne ""} { lappend out [list $start $hi] }
    return $out
}

# The widest interval of regions, in dB; 0 when there is none.
proc sweep::widest {regions} {
    set w 0.0
    foreach r $regions {
        lassign $r a b
        set w [expr {max($w, $b - $a)}]
    }
    return $w
}

# The largest value of key over the points whose delivered power lies within lo..hi.
proc sweep::peak {pts key lo hi} {
    set best ""
    foreach p [ordered $pts] {
        set x [dict get $p pdel_dbm]
        if {$x < $lo || $x > $hi} continue
        set y [dict get $p $key]
        if {$best eq "" || $y > $best} { set best $y }
    }
    if {$best eq ""} { error "sweep: no point within $lo to $hi dBm" }
    return $best
}
