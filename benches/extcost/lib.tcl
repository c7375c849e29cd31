# extcost: the procs of benches/extcost/run.tcl, apart so benches/extcost/test.tcl can run them
# on small cases without ngspice. Every proc that can't read its input raises an error that
# starts "extcost:", so the driver fails and never prints a figure it did not measure.

namespace eval extcost {
    # the RF frequency of the bench (ddcc_cell.sp's f0) and the architecture's pce953 point:
    # the whole rectifier, two rails of three cells, settled over about 100 periods
    # (architecture, Section 5), against the target of 6 s on one core
    variable f0 953e6
    variable point_cells 6
    variable point_periods 100
    variable point_target_s 6.0
    # a 953 MHz sine sampled coarser than period/10 is no longer a sine to the integrator;
    # such a run would time something other than the bench
    variable step_div_min 10
}

proc extcost::fail {msg} { error "extcost: $msg" }

# A time with an optional SPICE scale letter and optional s: 400n, 100ns, 0.4u, 4e-7.
proc extcost::parse_time {s} {
    set scale {"" 1.0 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([pnum]?)s?$} $s -> num unit]} {
        fail "'$s' is not a time (e.g. 100n)"
    }
    set v [expr {$num * [dict get $scale [string tolower $unit]]}]
    if {$v <= 0} { fail "time '$s' is not positive" }
    return $v
}

# The command line: ?REPEATS? ?--step-div N? ?--tstop T?, in any order. Returns a dict
# repeats, step_div, tstop (seconds). Anything it does not know is refused.
proc extcost::parse_args {argv} {
    variable step_div_min
    set opt [dict create repeats 3 step_div 40 tstop 400e-9]
    set seen_repeats 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --step-div - --tstop {
                if {$i + 1 >= [llength $argv]} { fail "$a needs a value" }
                set v [lindex $argv [incr i]]
                if {$a eq "--step-div"} {
                    if {![string is integer -strict $v]} { fail "--step-div '$v' is not an integer" }
                    if {$v < $step_div_min} {
                        fail "--step-div $v is under $step_div_min (a step over period/$step_div_min)"
                    }
                    dict set opt step_div [expr {int($v)}]
                } else {
                    dict set opt tstop [parse_time $v]
                }
            }
            default {
                if {[string match -* $a] && ![string is integer -strict $a]} {
                    fail "unknown option '$a' (known: REPEATS --step-div N --tstop T)"
                }
                if {$seen_repeats} { fail "more than one REPEATS ('$a')" }
                if {![string is integer -strict $a] || $a < 1} {
                    fail "REPEATS '$a' is not a whole number of at least 1"
                }
                dict set opt repeats [expr {int($a)}]
                set seen_repeats 1
            }
        }
    }
    return $opt
}

# The case's name, which is also its run folder under build/extcost/: div40_400ns.
proc extcost::case_name {opt} {
    return [format "div%d_%gns" [dict get $opt step_div] [expr {[dict get $opt tstop] * 1e9}]]
}

proc extcost::slurp {f} {
    if {![file readable $f]} { fail "no file $f" }
    set h [open $f]; set s [read $h]; close $h; return $s
}

# Element and node counts of a pair netlist (one .subckt, flat, as Magic and the cells write it).
proc extcost::count {file} {
    set mos 0; set r 0; set c 0
    set nodes {}
    set ports {}
    set subckts 0
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* +}} continue
        set t [regexp -all -inline {\S+} $line]
        set k [string tolower [string index [lindex $t 0] 0]]
        switch -- $k {
            . {
                switch -- [string tolower [lindex $t 0]] {
                    .subckt { set ports [lrange $t 2 end]; incr subckts }
                    .ends {}
                    default { fail "$file: can't parse: $line" }
                }
                continue
            }
            x {
                if {[llength $t] < 6 || ![regexp {^sg13_(hv|lv)_(n|p)mos$} [lindex $t 5]]} {
                    fail "$file: can't parse: $line"
                }
                incr mos; set nn [lrange $t 1 4]
            }
            r - c {
                if {[llength $t] < 4 || ![regexp -nocase {^[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?[a-z]*$} [lindex $t 3]]} {
                    fail "$file: can't parse: $line"
                }
                if {$k eq "r"} { incr r } else { incr c }
                set nn [lrange $t 1 2]
            }
            default { fail "$file: unknown element: $line" }
        }
        foreach n $nn { dict set nodes $n 1 }
    }
    if {$subckts != 1} { fail "$file: $subckts .subckt lines, not one" }
    if {[llength $ports] == 0} { fail "$file: a .subckt without ports" }
    if {$mos == 0} { fail "$file: no MOS" }
    # nodes of the subckt itself: every net but ground (0), ports included
    set internal [llength [lsearch -all -inline -not -exact [dict keys $nodes] 0]]
    return [list mos $mos r $r c $c elements [expr {$mos + $r + $c}] nodes $internal ports $ports]
}

# One pair instance, wired by port name: XA=X, XB=Y, B=DC_in, ISO=DC_out, VSS=DC_in (the bench
# ground); S is DC_in for the NMOS pair and DC_out for the PMOS pair.
proc extcost::instance {inst cell ports s} {
    if {[llength $ports] == 0} { fail "$cell: no ports" }
    set wire [dict create XA x XB y S $s B 0 ISO dc_out VSS 0]
    set nets {}
    foreach p $ports {
        set k [string toupper $p]
        if {![dict exists $wire $k]} { fail "$cell: port $p has no place in the bench" }
        lappend nets [dict get $wire $k]
    }
    return "$inst [join $nets] $cell"
}

proc extcost::median {l} {
    if {![llength $l]} { fail "median of no values" }
    set l [lsort -real $l]; set n [llength $l]
    if {$n % 2} { return [lindex $l [expr {$n / 2}]] }
    return [expr {([lindex $l [expr {$n/2 - 1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
}

# The pce953 point estimated from one cell's run: cost per cell-period (s) times 6 cells times
# 100 periods. Scaling by cells assumes cost grows with device count, as device load dominates.
proc extcost::point_est {core_s tstop} {
    variable f0; variable point_cells; variable point_periods
    if {$core_s <= 0} { fail "core-seconds $core_s is not positive" }
    set per [expr {$core_s / ($tstop * $f0)}]
    return [dict create per_cell_period_s $per point_s [expr {$per * $point_cells * $point_periods}]]
}

# The most whole periods a point of 6 cells may settle over and stay inside the 6 s target,
# at a cost per cell-period of per (s).
proc extcost::periods_in_target {per} {
    variable point_cells; variable point_target_s
    if {$per <= 0} { fail "cost per cell-period $per is not positive" }
    return [expr {int(floor($point_target_s / ($per * $point_cells) + 1e-9))}]
}

# Against the 6 s target: inside when at most 6 s.
proc extcost::verdict {s} {
    variable point_target_s
    return [expr {$s <= $point_target_s ? "inside" : "outside"}]
}

# The figures ngspice and GNU time leave in a run's log and time file.
proc extcost::read_run {log tf} {
    set t [regexp -all -inline {\S+} [slurp $tf]]
    if {[llength $t] != 4 || ![string is double -strict [lindex $t 0]] \
            || ![string is double -strict [lindex $t 1]]} {
        fail "$tf: not 'user sys wall maxrss' from GNU time: [slurp $tf]"
    }
    lassign $t u s e kb
    set txt [slurp $log]
    set out [dict create user $u sys $s wall $e maxrss_kb $kb core [expr {$u + $s}]]
    foreach {v pat} {vdc {\nvdc\s+=\s+(\S+)} vdc_prev {\nvdc_prev\s+=\s+(\S+)} \
                     eq {Circuit Equations = (\d+)} tp {Accepted timepoints = (\d+)} \
                     rej {Rejected timepoints = (\d+)} ana {Total analysis time \(seconds\) = (\S+)}} {
        if {![regexp $pat $txt -> val]} { fail "no $v in $log" }
        dict set out $v $val
    }
    foreach v {vdc vdc_prev ana} {
        if {![string is double -strict [dict get $out $v]]} { fail "$v '[dict get $out $v]' in $log is not a number" }
    }
    return $out
}
