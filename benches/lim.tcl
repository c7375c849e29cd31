# lim bench
source [file join [file dirname [info script]] lib lim.tcl]

# Run every case at the corner signoff gives and return the figures.
proc lim::main {argv} {
    variable defaults
    set o $defaults
    foreach {k v} $argv { dict set o [string trimleft $k -] $v }

    # read the environment and set up the run folder
    foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "$v is not set (signoff sets it)" }
    }
    foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![file isfile $::env($v)]} { error "$v names no file: $::env($v)" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set ::env(PDK) ihp-sg13g2
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set f [open $::env(SIGNOFF_NETLIST)]; set text [read $f]; close $f
    set cell [dict get $o cell]
    foreach mode {tian probe} {
        set f [open [file join $dir $mode.spice] w]; puts -nonewline $f [rewrite $text $cell $mode n]; close $f
    }
    dict set o fingers $n
    dict set o header [file normalize $::env(SIGNOFF_HEADER)]
    dict set o netlist [file normalize $::env(SIGNOFF_NETLIST)]
    dict set o opened [file join [file normalize $dir] tian.spice]
    dict set o probed [file join [file normalize $dir] probe.spice]
    set fig [dict create]

    # V-I curve
    puts stderr "lim: V-I curve"
    run $dir vi [deck_vi $o]
    set on [lmap r [read_table [file join $dir vi_on.dat] 3] { lrange $r 1 2 }]
    set off [lmap r [read_table [file join $dir vi_off.dat] 3] { lrange $r 1 2 }]
    set low [lmap r [read_table [file join $dir vi_low.dat] 3] { lrange $r 1 2 }]
    set fig [vi_figures $on $off $low [dict get $o ishunt] [dict get $o imax]]
    set knee [dict get $fig knee_v]
    set ioff [at $off $knee 0 1]

    # loop gain, Tian's method, at every R_out, shunt current and C_S
    set rl [dict get $o rl]
    set pm {}
    foreach cap {wcs bcs} {
        set crail [expr {[dict get $o cs_half] * [dict get $o cap_$cap] / 2.0}]
        foreach rout [dict get $o routs] {
            set rrail [expr {$rout * $rl / ($rout + $rl)}]
            foreach ish [dict get $o ishunts] {
                set ilim [expr {$ish + $ioff}]
                set v [at $on $ilim 0 1]
                set tag [format "ac_%s_r%g_i%g" $cap $rout [expr {$ish * 1e6}]]
                puts stderr "lim: loop, C_S $cap, R_out $rout Ohm, shunt [expr {$ish * 1e6}] uA"
                run $dir $tag [deck_ac $o [expr {$ilim + $v / $rrail}] $rrail $crail $v $tag]
                lassign [phase_margin [read_table [file join $dir $tag.dat] 3]] p fc
                puts stderr [format "lim:   phase margin %.1f deg at %.3g MHz" $p [expr {$fc / 1e6}]]
                dict set pm $tag [list $p $fc $cap]
            }
        }
    }
    foreach cap {wcs bcs} {
        set worst {}
        dict for {tag r} $pm {
            if {[lindex $r 2] eq $cap && (![llength $worst] || [lindex $r 0] < [lindex $worst 0])} { set worst $r }
        }
        dict set fig pm_${cap}_deg [lindex $worst 0]
        dict set fig fc_${cap}_mhz [expr {[lindex $worst 1] / 1e6}]
    }
    dict set fig pm_deg [expr {min([dict get $fig pm_wcs_deg], [dict get $fig pm_bcs_deg])}]

    # current step, up and back, at the first R_out and both C_S
    set rout [lindex [dict get $o routs] 0]
    set rrail [expr {$rout * $rl / ($rout + $rl)}]
    set hold [dict get $o step_hold]
    set ilim [expr {[dict get $o step_from] + $ioff}]
    set v [at $on $ilim 0 1]
    set os 0.0
    foreach cap {wcs bcs} {
        set crail [expr {[dict get $o cs_half] * [dict get $o cap_$cap] / 2.0}]
        puts stderr "lim: current step, C_S $cap"
        run $dir step_$cap [deck_step $o [expr {$ilim + $v / $rrail}] $rrail $crail $v step_$cap]
        set rows [read_table [file join $dir step_$cap.dat] 2]
        set up {}; set down {}
        foreach r $rows {
            if {[lindex $r 0] >= $hold && [lindex $r 0] < 2 * $hold} { lappend up $r }
            if {[lindex $r 0] >= 2 * $hold} { lappend down $r }
        }
        set os [expr {max($os, [lindex [overshoot $up $hold 1] 0], [lindex [overshoot $down [expr {2 * $hold}] -1] 0])}]
    }
    dict set fig overshoot_mv $os

    # start-up from 0 V, no .ic: a slow ramp for the shunt below the knee, a fast one for the peak
    set crail [expr {[dict get $o cs_half] * [dict get $o cap_bcs] / 2.0}]
    foreach speed {slow fast} {
        puts stderr "lim: start-up from 0 V, $speed ramp"
        run $dir start_$speed [deck_start $o $rout $crail [dict get $o ramp_$speed] start_$speed]
        set rows [read_table [file join $dir start_$speed.dat] 4]
        set below 0.0
        set vtop 0.0
        foreach r $rows {
            lassign $r t vr ip is
            set vtop [expr {max($vtop, $vr)}]
            if {$vr < 0.9 * $knee} { set below [expr {max($below, $is)}] }
        }
        if {$speed eq "slow"} {
            dict set fig start_shunt_ua [expr {1e6 * $below}]
        } else {
            dict set fig start_max_v $vtop
            dict set fig start_final_v [lindex $rows end 1]
        }
    }
    return $fig
}

if {[catch {
    set fig [lim::main $argv]
    dict for {k v} $fig { puts [format "%s = %.6g" $k $v] }
} msg]} {
    puts stderr $msg
    exit 1
}
