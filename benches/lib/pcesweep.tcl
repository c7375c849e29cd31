# PCE sweep over delivered power

foreach f {netlist rf sweep} { source [file join [file dirname [info script]] $f.tcl] }

namespace eval pcesweep {
    variable defaults {
        cell rect_ldcf freq 953e6 rl 10e3 rs 50.0
        lo_dbm -15.0 hi_dbm 10.0 vlevel 1.0 pcelevel 25.0
        start_dbm -2.0 step_db 1.0 max_down 6 max_up 45
        periods 160 max_seg 12 steps 20 settle_pct 0.5
        tol_db 0.25 max_bisect 6 max_peak 8
        ports {rfp rfn vdd vmid 0} mid vmid
        rails {vdd vmid xdut.a xdut.b xdut.c xdut.d xdut.x_p1 xdut.y_p1 xdut.x_p2 xdut.y_p2
               xdut.x_p3 xdut.y_p3 xdut.x_n1 xdut.y_n1 xdut.x_n2 xdut.y_n2 xdut.x_n3 xdut.y_n3}
        cells {{n1 0 xdut.c} {n2 xdut.c xdut.d} {n3 xdut.d vmid}
               {p1 vmid xdut.a} {p2 xdut.a xdut.b} {p3 xdut.b vdd}}
        ramp_periods 160 max_ramps 2 rectifies_from 0.3 settle_from 0.1
        pnp 1 pnp_merge 1 figures {pce_peak_pct p1v_dbm span25_db pdel_err_pct pout_err_pct}
        hold_off 0 shunt_gate xdut.sg_lim
    }
    # runs along the tag's path so far in this sweep (one corner)
    variable ramps 0
}

# The environment that signoff's command form sets, checked.
proc pcesweep::env {} {
    foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "pcesweep: $v is not set (signoff sets it)" }
    }
    foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![file isfile $::env($v)]} { error "pcesweep: $v names no file: $::env($v)" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "pcesweep: PDK_ROOT is not set" }
    set ::env(PDK) ihp-sg13g2
    return [list netlist $::env(SIGNOFF_NETLIST) header $::env(SIGNOFF_HEADER) dir $::env(SIGNOFF_DIR)]
}

# Prepare the run folder: the kit's .spiceinit, the netlist with the PNPs added (one a p+
# terminal, or one a pair of nets with pnp_merge) or as given, and a check that every rail node
# named for .ic, and the shunt gate when hold_off is set (given as "hold_off 1" to a bench, for
# the cores' figures with lim_rail's shunt held off), is a node of the block. Returns the netlist path the decks include and the
# count of p+ terminals that the PNPs stand for.
proc pcesweep::prepare {p e} {
    set dir [dict get $e dir]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set subs [netlist::read [dict get $e netlist]]
    set cell [string tolower [dict get $p cell]]
    set devs [netlist::flatten $subs $cell [dict get $p ports] xdut]
    set nodes [dict create]
    foreach d $devs { foreach n [dict get $d nodes] { dict set nodes $n 1 } }
    foreach r [dict get $p rails] {
        if {![dict exists $nodes $r]} { error "pcesweep: the rail node $r is not a node of $cell" }
    }
    if {[dict get $p hold_off] && ![dict exists $nodes [dict get $p shunt_gate]]} {
        error "pcesweep: the shunt gate [dict get $p shunt_gate] to hold off is not a node of $cell"
    }
    set out [file join $dir dut.spice]
    if {[dict get $p pnp]} {
        set text [lindex [netlist::with_pnps [dict get $e netlist] [dict get $p pnp_merge]] 0]
    } else {
        set f [open [dict get $e netlist]]; set text [read $f]; close $f
    }
    set f [open $out w]; puts $f $text; close $f
    # the count in the block as simulated: a subcircuit's lines count once per call, a merged
    # instance m times
    set count 0
    foreach d [netlist::flatten [netlist::read $out] $cell [dict get $p ports] xdut] {
        if {[dict get $d kind] ne "pnp"} continue
        incr count [expr {[dict exists $d params m] ? [dict get $d params m] : 1}]
    }
    return [list $out $count]
}

# One point at available power pav_dbm, started from ic, under the valid-state rule
# (rf::valid_point): its record, its state written to tag.state in the run folder, or an error
# when it did not settle.
proc pcesweep::point {p e dut tag pav_dbm ic} {
    variable ramps
    set o [dict create header [dict get $e header] netlist $dut cell [dict get $p cell] \
               ports [dict get $p ports] freq [dict get $p freq] rs [dict get $p rs] rl [dict get $p rl] \
               vs [rf::vs_for [rf::watts $pav_dbm] [dict get $p rs]] periods [dict get $p periods] \
               steps [dict get $p steps] ic $ic nodes [dict get $p rails] mid [dict get $p mid] \
               cells [dict get $p cells] ramp [dict get $p ramp_periods] rectifies_from [dict get $p rectifies_from] \
               settle_from [dict get $p settle_from] hold [expr {[dict get $p hold_off] ? [dict get $p shunt_gate] : ""}] \
               title "[dict get $p cell] at [format %.3f $pav_dbm] dBm available"]
    set r [rf::valid_point $o [dict get $e dir] $tag [dict get $p settle_pct] [dict get $p max_seg] \
               ramps [dict get $p max_ramps]]
    dict set r pav_dbm $pav_dbm
    dict set r tag $tag
    rf::write_state [file join [dict get $e dir] $tag.state] [dict get $r ic]
    return $r
}

# The grid: from start_dbm up in step_db steps until a point delivers at least hi_dbm. The
# first point (a cold start) must deliver under lo_dbm at V_DC under vlevel; to waste few grid
# points, a first point over 6 dB under lo_dbm moves the start up one step, a first point at or
# over lo_dbm moves it down one step, at most max_down moves; a move up that overshoots keeps
# the point below.
proc pcesweep::grid {p e dut} {
    set start [dict get $p start_dbm]
    set step [dict get $p step_db]
    set lo [dict get $p lo_dbm]
    set below ""
    for {set k 0} {1} {incr k} {
        set pt [point $p $e $dut g0_$k $start {}]
        set d [dict get $pt pdel_dbm]
        set ok [expr {$d < $lo && [dict get $pt vdc] < [dict get $p vlevel]}]
        if {$ok && $d >= $lo - 6.0} { set first $pt; break }
        if {!$ok && $below ne ""} { set first $below; set start [dict get $below pav_dbm]; break }
        if {$k >= [dict get $p max_down]} {
            if {$ok} { set first $pt; break }
            error "pcesweep: after [dict get $p max_down] moves the first point delivers [format %.2f $d] dBm at V_DC [format %.3f [dict get $pt vdc]] V, not under $lo dBm and [dict get $p vlevel] V"
        }
        if {$ok} { set below $pt; set start [expr {$start + $step}] } else { set start [expr {$start - $step}] }
    }
    set pts [list $first]
    set k 0
    while {[dict get [lindex $pts end] pdel_dbm] < [dict get $p hi_dbm]} {
        incr k
        if {$k > [dict get $p max_up]} {
            error "pcesweep: after [dict get $p max_up] steps the grid delivers only [format %.2f [dict get [lindex $pts end] pdel_dbm]] dBm, under [dict get $p hi_dbm]"
        }
        set prev [lindex $pts end]
        lappend pts [point $p $e $dut g$k [expr {$start + $k * $step}] [dict get $prev ic]]
    }
    return $pts
}

# Points sorted by available power.
proc pcesweep::sorted {pts} {
    return [lsort -real -command {apply {{a b} {
        expr {[dict get $a pav_dbm] < [dict get $b pav_dbm] ? -1 : ([dict get $a pav_dbm] > [dict get $b pav_dbm] ? 1 : 0)}
    }}} $pts]
}

# Brackets to refine: pairs of neighbours (by available power) where key crosses level, or
# the neighbours of the largest key for the peak; only those that touch lo..hi delivered.
proc pcesweep::brackets {pts key level p} {
    set pts [sorted $pts]
    set out {}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set a [lindex $pts [expr {$i - 1}]]; set b [lindex $pts $i]
        if {[dict get $b pdel_dbm] < [dict get $p lo_dbm] || [dict get $a pdel_dbm] > [dict get $p hi_dbm]} continue
        if {([dict get $a $key] < $level) != ([dict get $b $key] < $level)} { lappend out [list $a $b] }
    }
    return $out
}

# Bisect one bracket of available power until it spans at most tol_db of delivered power;
# each new point starts from the lower end's state. Returns the new points.
proc pcesweep::bisect {p e dut a b key level tagbase} {
    set new {}
    for {set i 0} {$i < [dict get $p max_bisect]} {incr i} {
        if {[dict get $b pdel_dbm] - [dict get $a pdel_dbm] <= [dict get $p tol_db]} break
        set mid [expr {([dict get $a pav_dbm] + [dict get $b pav_dbm]) / 2.0}]
        set m [point $p $e $dut ${tagbase}_$i $mid [dict get $a ic]]
        lappend new $m
        if {([dict get $m $key] < $level) == ([dict get $a $key] < $level)} { set a $m } else { set b $m }
    }
    if {[dict get $b pdel_dbm] - [dict get $a pdel_dbm] > [dict get $p tol_db]} {
        error [format "pcesweep: %s: after %d bisections the crossing of %s = %s still spans %.3f dB delivered" \
                   $tagbase [dict get $p max_bisect] $key $level [expr {[dict get $b pdel_dbm] - [dict get $a pdel_dbm]}]]
    }
    return $new
}

# Refine the peak of PCE: halve the wider gap beside the best point (within lo..hi delivered)
# until both neighbours lie within tol_db delivered of it, at most max_peak new points.
proc pcesweep::peak {p e dut pts} {
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]; set tol [dict get $p tol_db]
    set new {}
    for {set i 0} {1} {incr i} {
        set all [sorted [concat $pts $new]]
        set k -1
        for {set j 0} {$j < [llength $all]} {incr j} {
            set q [lindex $all $j]
            if {[dict get $q pdel_dbm] < $lo || [dict get $q pdel_dbm] > $hi} continue
            if {$k < 0 || [dict get $q pce_pct] > [dict get [lindex $all $k] pce_pct]} { set k $j }
        }
        if {$k < 0} { error "pcesweep: no point within $lo to $hi dBm to refine a peak in" }
        set best [lindex $all $k]
        set glo [expr {$k > 0 ? [dict get $best pdel_dbm] - [dict get [lindex $all $k-1] pdel_dbm] : 0.0}]
        set ghi [expr {$k < [llength $all] - 1 ? [dict get [lindex $all $k+1] pdel_dbm] - [dict get $best pdel_dbm] : 0.0}]
        if {max($glo, $ghi) <= $tol} { return $new }
        if {$i >= [dict get $p max_peak]} {
            error "pcesweep: the peak was not refined to $tol dB within [dict get $p max_peak] points"
        }
        if {$glo >= $ghi} {
            set a [lindex $all $k-1]; set b $best
        } else {
            set a $best; set b [lindex $all $k+1]
        }
        set mid [expr {([dict get $a pav_dbm] + [dict get $b pav_dbm]) / 2.0}]
        lappend new [point $p $e $dut pk_$i $mid [dict get $a ic]]
    }
}

# The grid and its refinement: every point run, sorted by available power.
proc pcesweep::sweep {p e dut} {
    set pts [grid $p $e $dut]
    set n 0
    foreach {key level} [list vdc [dict get $p vlevel] pce_pct [dict get $p pcelevel]] {
        foreach br [brackets $pts $key $level $p] {
            lassign $br a b
            lappend pts {*}[bisect $p $e $dut $a $b $key $level b[incr n]]
        }
    }
    lappend pts {*}[peak $p $e $dut $pts]
    return [sorted $pts]
}

# The figures of the points, as the parameters name them.
proc pcesweep::figures {p pts} {
    set lo [dict get $p lo_dbm]; set hi [dict get $p hi_dbm]
    set fig [dict create]
    foreach f [dict get $p figures] {
        switch -- $f {
            pce_peak_pct { dict set fig $f [sweep::peak $pts pce_pct $lo $hi] }
            p1v_dbm      { dict set fig $f [sweep::p_at $pts vdc [dict get $p vlevel]] }
            span25_db    { dict set fig $f [sweep::widest [sweep::regions $pts pce_pct [dict get $p pcelevel] $lo $hi]] }
            pdel_err_pct { dict set fig $f [tcl::mathfunc::max {*}[lmap q $pts {dict get $q err_pct}]] }
            pout_err_pct { dict set fig $f [tcl::mathfunc::max {*}[lmap q $pts {dict get $q pout_err_pct}]] }
            default      { error "pcesweep: no figure named $f" }
        }
    }
    return $fig
}

# The whole sweep and its figures, in signoff's environment. Returns {figures points pnps}.
proc pcesweep::run {given} {
    return [run_in $given [env]]
}

# The same for a caller that names the netlist, the corner's header and the run folder itself
# (the sizing study): e is a dict {netlist PATH header PATH dir PATH}; PDK_ROOT must be set.
proc pcesweep::run_in {given e} {
    variable defaults
    variable ramps 0
    set p [dict merge $defaults $given]
    foreach k {netlist header dir} {
        if {![dict exists $e $k]} { error "pcesweep: no $k given" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "pcesweep: PDK_ROOT is not set" }
    set ::env(PDK) ihp-sg13g2
    lassign [prepare $p $e] dut pnps
    set pts [sweep $p $e $dut]
    return [list [figures $p $pts] $pts $pnps]
}

# A short Markdown table of the points, for the run folder.
proc pcesweep::table {pts} {
    set out "| point | P_av dBm | P_del dBm | V_DC V | PCE % | segments | periods | moved % | to come % | Fourier err % | load err % | cell steps n1 n2 n3 / p1 p2 p3 V | tag's path |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach q $pts {
        set path [expr {[dict get $q ramped] ? "replaced [rf::steps_text [dict get $q replaced]]" : "-"}]
        if {[dict exists $q climbed]} { set path "climbed from 0 V in [dict get $q climbed] segments" }
        append out [format "| %s | %.3f | %.3f | %.4f | %.2f | %d | %d | %.3f | %.3f | %.2f | %.3f | %s | %s |\n" [dict get $q tag] \
                        [dict get $q pav_dbm] [dict get $q pdel_dbm] [dict get $q vdc] [dict get $q pce_pct] \
                        [dict get $q segs] [dict get $q periods] [dict get $q moved_pct] [dict get $q remain_pct] \
                        [dict get $q err_pct] [dict get $q pout_err_pct] \
                        [rf::steps_text [dict get $q steps]] $path]
    }
    return $out
}
