# Delivered and load power from a run's samples

# Delivered RF power is taken two ways from the samples a run writes (ngspice's wrdata of time,
# the voltage and the current at each input terminal): the mean of v times i over whole periods,
# and 1/2 V1 I1 cos(phi) summed over the terminals from the fundamentals' Fourier integrals over
# the same periods. Both integrate by the trapezoidal rule, each end of the window interpolated.
# Neither ngspice's meas avg nor its `fourier` serves: on a 50 Ohm run at 20 steps a period meas
# avg put the mean of a sine's square 0.3% high, `fourier`'s linear interpolation takes 0.8% off
# each fundamental, and its cubic one failed on a rectifier's unequal steps.

namespace eval power {}

# Read the samples a run wrote with `set wr_singlescale`, `set wr_vecnames`: a dict column
# name -> list of numbers, time first. A short row, text where a number goes or too few rows
# is an error.
proc power::samples {path} {
    if {![file isfile $path]} { error "power: there is no file $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} { error "power: $path does not start with a time column" }
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    set k 1
    foreach l [lrange $lines 1 end] {
        incr k
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != [llength $names]} { error "power: $path:$k: [llength $w] values, [llength $names] columns" }
        foreach n $names x $w {
            if {![string is double -strict $x]} { error "power: $path:$k: '$x' is not a number" }
            dict lappend cols $n $x
        }
    }
    if {[llength [dict get $cols time]] < 3} { error "power: $path holds too few samples" }
    return $cols
}

# The mean over t1..t2 of the wave x sampled at times t, by the trapezoidal rule on the
# samples, the wave interpolated linearly at t1 and t2.
proc power::mean {t x t1 t2} {
    if {$t2 <= $t1} { error "power: an empty window $t1 .. $t2" }
    # the samples are written to 12 digits: an end within a millionth of the window is the end
    set eps [expr {1e-6 * ($t2 - $t1)}]
    if {[lindex $t 0] > $t1 + $eps || [lindex $t end] < $t2 - $eps} {
        error "power: the samples ([lindex $t 0] .. [lindex $t end] s) do not cover $t1 .. $t2 s"
    }
    set t1 [expr {max($t1, [lindex $t 0])}]
    set t2 [expr {min($t2, [lindex $t end])}]
    set sum 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $t $i-1]; set tb [lindex $t $i]
        if {$tb <= $t1 || $ta >= $t2} continue
        set xa [lindex $x $i-1]; set xb [lindex $x $i]
        # clip the step to the window, the wave interpolated on it
        set a [expr {max($ta, $t1)}]; set b [expr {min($tb, $t2)}]
        set ya [expr {$xa + ($xb - $xa) * ($a - $ta) / ($tb - $ta)}]
        set yb [expr {$xa + ($xb - $xa) * ($b - $ta) / ($tb - $ta)}]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$sum / ($t2 - $t1)}]
}

# The mean of v*i summed over terminals: pairs of column names {voltage current}.
proc power::vi {cols pairs t1 t2} {
    set t [dict get $cols time]
    set p 0.0
    foreach pair $pairs {
        lassign $pair vn in
        foreach c [list $vn $in] { if {![dict exists $cols $c]} { error "power: no column $c" } }
        set prod [lmap v [dict get $cols $vn] i [dict get $cols $in] { expr {$v * $i} }]
        set p [expr {$p + [mean $t $prod $t1 $t2]}]
    }
    return $p
}

# The fundamental at freq of column name over t1..t2 (whole periods): {mag phase_deg}.
proc power::fundamental {cols name freq t1 t2} {
    if {![dict exists $cols $name]} { error "power: no column $name" }
    set t [dict get $cols time]
    set w [expr {2.0 * acos(-1) * $freq}]
    set xc [lmap tt $t x [dict get $cols $name] { expr {$x * cos($w * $tt)} }]
    set xs [lmap tt $t x [dict get $cols $name] { expr {$x * sin($w * $tt)} }]
    set c [expr {2.0 * [mean $t $xc $t1 $t2]}]
    set s [expr {2.0 * [mean $t $xs $t1 $t2]}]
    return [list [expr {hypot($c, $s)}] [expr {atan2($c, $s) * 180.0 / acos(-1)}]]
}

# 1/2 V1 I1 cos(phi) summed over terminals: fund is a dict name -> {mag phase_deg}, pairs a
# list of {voltage_name current_name}, the current flowing into the block at that terminal.
proc power::fundamental_power {fund pairs} {
    set p 0.0
    foreach pair $pairs {
        lassign $pair vv iv
        foreach v [list $vv $iv] {
            if {![dict exists $fund $v]} { error "power: no fundamental of $v" }
        }
        lassign [dict get $fund $vv] vm vp
        lassign [dict get $fund $iv] im ip
        set phi [expr {($vp - $ip) * acos(-1) / 180.0}]
        set p [expr {$p + 0.5 * $vm * $im * cos($phi)}]
    }
    return $p
}

# Both powers of a run's samples at the block's RFP and RFN: {p_vi p_fundamental}.
proc power::both {cols freq t1 t2} {
    set pairs {{v(rfp) i(vip)} {v(rfn) i(vin)}}
    set fund [dict create]
    foreach c {v(rfp) i(vip) v(rfn) i(vin)} { dict set fund $c [fundamental $cols $c $freq $t1 $t2] }
    return [list [vi $cols $pairs $t1 $t2] [fundamental_power $fund $pairs]]
}

# Load power through its own probe against V_DC^2 / R_L: {p_vi vdc err_pct}
proc power::load {cols rl t1 t2} {
    foreach c {v(vdd) i(vil)} { if {![dict exists $cols $c]} { error "power: no column $c" } }
    if {![string is double -strict $rl] || $rl <= 0} { error "power: R_L '$rl' is not a positive number" }
    set t [dict get $cols time]
    set vdc [mean $t [dict get $cols v(vdd)] $t1 $t2]
    set pvi [vi $cols {{v(vdd) i(vil)}} $t1 $t2]
    set pr [expr {$vdc * $vdc / $rl}]
    if {$pr <= 0} { error "power: V_DC is 0, so V_DC^2 / R_L gives no power to compare" }
    return [list $pvi $vdc [expr {100.0 * abs($pvi - $pr) / $pr}]]
}
