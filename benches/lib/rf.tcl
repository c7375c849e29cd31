# RF point runner

source [file join [file dirname [info script]] power.tcl]

namespace eval rf {}

# Available power (W) of a source of EMF peak vs and resistance rs, and the inverse.
proc rf::pav {vs rs} { return [expr {$vs * $vs / (8.0 * $rs)}] }
proc rf::vs_for {pav_w rs} { return [expr {sqrt(8.0 * $rs * $pav_w)}] }
proc rf::dbm {w} {
    if {$w <= 0} { error "rf: power $w W has no dBm" }
    return [expr {10.0 * log10($w / 1e-3)}]
}
proc rf::watts {dbm} { return [expr {1e-3 * pow(10.0, $dbm / 10.0)}] }

# The deck of one segment of a point. The block is driven from a source centre-tapped at VSS,
# node 0 (the tile's ground): an EMF of peak vs between RFP and RFN, each leg carrying half of it
# and half of R_S. R_L sits from VDD to VSS behind its own current probe, VIL. o: a dict with
# header, netlist, cell, ports (the block's port order as nets of the deck, VSS as 0), freq, rs,
# rl, vs, periods, steps (time steps per period), ic (a dict node -> volts, may be empty), nodes
# (the state nodes: each one's mean is reported over the last tenth and over one period at each
# of three times D apart, D a quarter of the segment, for the extrapolation), title, and
# optionally ramp (periods over which the EMF rises from 0, the tag's path) and hold (a node of
# the block, its limiter's shunt gate, held at VSS by a 0 V source, VHOLD, so that the shunt
# stays off and the core is measured alone; empty or absent: none). The samples of RFP,
# RFN, VDD and the load current go to the file tag.tail in the run folder.
proc rf::deck {o {tag run}} {
    dict with o {}
    set T [expr {1.0 / $freq}]
    set tstop [expr {$periods * $T}]
    set tail [expr {max(1, $periods / 10)}]
    set t_tail [expr {$tstop - $tail * $T}]
    set D [expr {max(1, $periods / 4) * $T}]
    set tmax [expr {$T / $steps}]
    set lines [list "* $title" ".include $header" ".include $netlist" "XDUT [join $ports] $cell"]

    # source: switched on at t = 0, or its EMF ramped from 0 over ramp periods
    set ramp [expr {[info exists ramp] ? $ramp : 0}]
    if {$ramp > 0} {
        set tr [format %.12g [expr {$ramp * $T}]]
        foreach {name node sign} {BSP sp 1 BSN sn -1} {
            lappend lines [format "%s %s 0 V = %.12g * min(time / %s, 1) * sin(%.12g * time)" \
                               $name $node [expr {$sign * $vs / 2.0}] $tr [expr {2.0 * acos(-1) * $freq}]]
        }
    } else {
        lappend lines "VSP sp 0 sin(0 [expr {$vs / 2.0}] $freq)" "VSN sn 0 sin(0 [expr {-$vs / 2.0}] $freq)"
    }
    lappend lines "RSP sp rfpi [expr {$rs / 2.0}]" "RSN sn rfni [expr {$rs / 2.0}]" \
        "VIP rfpi rfp 0" "VIN rfni rfn 0" "VIL vdd vload 0" "RL vload 0 $rl"
    if {[info exists hold] && $hold ne ""} { lappend lines "VHOLD $hold 0 0" }
    if {[dict size $ic]} {
        lappend lines ".ic [join [lmap {n v} $ic { format {v(%s)=%.6g} $n $v }]]"
    }
    # KLU: the same V_DC, about 1.6 times faster on the extracted block than the default solver.
    # rshunt: a stacked C_c's midpoint has no DC path, so the operating point needs 1 TOhm on
    # every node (with 2 pF, 2 s: nothing a run of microseconds sees)
    lappend lines ".options klu rshunt=1e12"
    lappend lines ".tran [format %.6g $tmax] [format %.12g $tstop] 0 [format %.6g $tmax]"
    lappend lines .control "set num_threads=1" \
        "save v(rfp) v(rfn) i(vip) i(vin) v(vdd) i(vil) [join [lmap n $nodes { format v(%s) $n }]]" \
        run "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata $tag.tail v(rfp) i(vip) v(rfn) i(vin) v(vdd) i(vil)" \
        [format "meas tran vdc_last avg v(vdd) from=%.12g to=%.12g" [expr {$tstop - $T}] $tstop] \
        [format "meas tran vdc_before avg v(vdd) from=%.12g to=%.12g" [expr {$t_tail - $T}] $t_tail]
    set k 0
    foreach n $nodes {
        lappend lines [format "meas tran node%d avg v(%s) from=%.12g to=%.12g" $k $n $t_tail $tstop]
        foreach w {1 2 3} {
            set te [expr {$tstop - (3 - $w) * $D}]
            lappend lines [format "meas tran node%d_w%d avg v(%s) from=%.12g to=%.12g" $k $w $n [expr {$te - $T}] $te]
        }
        incr k
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Run a deck in folder dir under the name tag (dir holds the kit's .spiceinit). Returns the
# output's text; a failed run, an ngspice error or a failed measure is an error naming the log.
proc rf::run {dir tag text} {
    set sp [file join $dir $tag.sp]
    set log [file join $dir $tag.log]
    set f [open $sp w]; puts -nonewline $f $text; close $f
    if {[catch {exec sh -c "cd [list $dir] && exec ngspice -b [list $tag.sp]" > $log 2>@1} err]} {
        error "rf: ngspice failed on $tag ($err), see $log"
    }
    set f [open $log]; set out [read $f]; close $f
    set bad [log_fault $out]
    if {$bad ne ""} { error "rf: $tag: ngspice says '$bad', see $log" }
    return $out
}

# The first line of an ngspice log that voids its run, or "". The operating point's steps
# (dynamic gmin, true gmin, source stepping) print "failed" as ngspice moves on to the next one;
# such a line stands only when a later step completed.
proc rf::log_fault {out} {
    set lines [split $out \n]
    set done [lsearch -regexp -nocase $lines {stepping completed|Transient op finished successfully}]
    set k 0
    foreach line $lines {
        if {[regexp -nocase {^\s*Warning: (dynamic gmin|true gmin|source) stepping failed} $line] && $done > $k} {
            incr k; continue
        }
        foreach pat {{^Error} {^\s*Error:} {failed} {^\s*Warning: .*singular} {doAnalyses: }} {
            if {[regexp -nocase -- $pat $line]} { return [string trim $line] }
        }
        incr k
    }
    return ""
}

# The measures of a point's output: a dict name -> value for each "name = number" line.
proc rf::measures {out names} {
    set m [dict create]
    foreach n $names {
        if {![regexp -line "^$n\\s+=\\s+(\\S+)" $out -> v] || ![string is double -strict $v]} {
            error "rf: no measure $n in the output"
        }
        dict set m $n $v
    }
    return $m
}

# Aitken's extrapolation of three equally spaced means x1 x2 x3 of a settling node: the value
# it tends to and the drift still to come, {xinf remain}. The ratio q of the two steps must lie
# in (0, 0.9] for a geometric approach; a ratio of 0 or less (no trend, or noise) gives x3 and a
# drift of the last step; a ratio over 0.9 (not yet converging) gives x3 and an unknown drift,
# returned as Inf.
proc rf::aitken {x1 x2 x3} {
    set d1 [expr {$x2 - $x1}]
    set d2 [expr {$x3 - $x2}]
    if {$d1 == 0.0 || $d2 == 0.0} { return [list $x3 [expr {abs($d2)}]] }
    set q [expr {$d2 / $d1}]
    if {$q <= 0.0} { return [list $x3 [expr {abs($d2)}]] }
    if {$q > 0.9} { return [list $x3 Inf] }
    set r [expr {$d2 * $q / (1.0 - $q)}]
    return [list [expr {$x3 + $r}] [expr {abs($r)}]]
}

# One segment: run it and return a dict with vs, pav_dbm, vdc, pdel_w (v*i), pdel_four_w,
# pdel_dbm, pce_pct, pout_w (v*i of the load through its probe), pout_err_pct (that against
# V_DC^2 / R_L), moved_pct (V_DC's move over the last tenth), remain_pct (the drift of V_DC still
# to come, by Aitken's extrapolation over windows a quarter of the segment apart, Inf when
# unknown), mid_remain_pct (the same of the midpoint, o's mid, "" without one), with o's
# mid_move set mid_moved_pct (the midpoint's move from the first window to the third), all in % of
# V_DC (of 0.1 V where V_DC is less: near zero output the ratio is noise), err_pct, ic (each
# state node's mean over the last tenth) and next (each node extrapolated, the start of a
# further segment).
proc rf::segment {o dir tag} {
    set out [run $dir $tag [deck $o $tag]]
    set nodes [dict get $o nodes]
    if {"vdd" ni $nodes} { error "rf: the state nodes must hold vdd" }
    set names {vdc_last vdc_before}
    for {set k 0} {$k < [llength $nodes]} {incr k} {
        lappend names node$k node${k}_w1 node${k}_w2 node${k}_w3
    }
    set m [measures $out $names]
    set T [expr {1.0 / [dict get $o freq]}]
    set tstop [expr {[dict get $o periods] * $T}]
    set t_tail [expr {$tstop - max(1, [dict get $o periods] / 10) * $T}]

    # powers from the samples
    set cols [power::samples [file join $dir $tag.tail]]
    lassign [power::both $cols [dict get $o freq] $t_tail $tstop] pvi pfour
    lassign [power::load $cols [dict get $o rl] $t_tail $tstop] pout vdc pout_err
    if {$pvi <= 0 || $pfour <= 0} {
        error "rf: $tag: delivered power is not positive (v*i $pvi W, Fourier $pfour W)"
    }
    set scale [expr {max(abs([dict get $m vdc_last]), 0.1)}]

    # state, windows and extrapolation of each node
    set ic [dict create]; set next [dict create]; set win [dict create]
    set remain Inf
    set mid [expr {[dict exists $o mid] ? [dict get $o mid] : ""}]
    set mid_remain ""
    set k 0
    foreach n $nodes {
        dict set ic $n [dict get $m node$k]
        set w [list [dict get $m node${k}_w1] [dict get $m node${k}_w2] [dict get $m node${k}_w3]]
        dict set win $n $w
        lassign [aitken {*}$w] xinf r
        dict set next $n $xinf
        if {$n eq "vdd"} { set remain [expr {$r eq "Inf" ? "Inf" : 100.0 * $r / $scale}] }
        if {$n eq $mid} {
            set mid_remain [expr {$r eq "Inf" ? "Inf" : 100.0 * $r / $scale}]
            set mid_moved [expr {100.0 * abs([lindex $w 2] - [lindex $w 0]) / $scale}]
        }
        incr k
    }

    set rl [dict get $o rl]
    set extra {}
    if {[dict exists $o mid_move] && [dict get $o mid_move] && $mid ne ""} { set extra [list mid_moved_pct $mid_moved] }
    return [dict create {*}$extra vs [dict get $o vs] pav_dbm [dbm [pav [dict get $o vs] [dict get $o rs]]] \
                vdc $vdc pdel_w $pvi pdel_four_w $pfour pdel_dbm [dbm $pvi] \
                pce_pct [expr {100.0 * $vdc * $vdc / $rl / $pvi}] pout_w $pout pout_err_pct $pout_err \
                moved_pct [expr {100.0 * abs([dict get $m vdc_last] - [dict get $m vdc_before]) / $scale}] \
                remain_pct $remain mid_remain_pct $mid_remain \
                err_pct [expr {100.0 * abs($pfour - $pvi) / $pvi}] ic $ic next $next \
                win $win D [expr {max(1, [dict get $o periods] / 4) * $T}]]
}

# The state with the storage rail's midpoint moved to vm: every node between the midpoint and
# the top rail keeps its share of that half, every node between VSS (0) and the midpoint its
# share of the lower half, as the stacked cells share each half of the rail.
proc rf::recentre {state mid top vm} {
    set v0 [dict get $state $mid]
    set vt [dict get $state $top]
    # the shares hold only for cells the right way round: where a node lies under VSS, or the
    # midpoint outside a hundredth of either rail, scaling would blow up (a sweep of the p_1v
    # study went from -0.36 V to -5.66 V), and moving the midpoint alone kept a sweep with a
    # reversed cell from settling (fb3.ss_0), so the state stays as extrapolated
    if {[tcl::mathfunc::min {*}[dict values $state]] < 0 || $v0 < 0.01 * $vt || $v0 > 0.99 * $vt} {
        return $state
    }
    set out [dict create]
    dict for {n v} $state {
        if {$n eq $top} {
            dict set out $n $v
        } elseif {$v >= $v0} {
            dict set out $n [expr {$vm + ($v - $v0) * ($vt - $vm) / ($vt - $v0)}]
        } else {
            dict set out $n [expr {$v * $vm / $v0}]
        }
    }
    return $out
}

# The next start of the midpoint: where its drift rate, measured over the windows of the
# segments run so far (hist: a list of {mean rate}), is zero, by the secant through the last
# two, at most a tenth of the top rail from the last; after one segment, a probe step in the
# drift's direction, of the drift over four window spacings but at least a hundredth and at
# most a twentieth of the top rail. The result lies within a hundredth and 99 hundredths of
# the top rail: a rail that collapses at high power (a sizing run at ss_0 settled its midpoint
# near 0.15 V on a 2.3 V rail) must be reached.
proc rf::mid_next {hist D top} {
    lassign [lindex $hist end] v r
    set lim [expr {0.05 * $top}]
    if {[llength $hist] >= 2} {
        lassign [lindex $hist end-1] v1 r1
        if {$r != $r1 && $v != $v1} {
            set vm [expr {$v - $r * ($v - $v1) / ($r - $r1)}]
            # at most a tenth of the top rail a segment: two drifts that differ little put the
            # zero far off (at ss_0 near 1.0 V one went from 0.57 V to 0.80 V on a 1.09 V rail,
            # past its zero, and reversed cell p2)
            set vm [expr {min(max($vm, $v - 0.1 * $top), $v + 0.1 * $top)}]
            return [expr {min(max($vm, 0.01 * $top), 0.99 * $top)}]
        }
    }
    # the drift over four spacings, at least a hundredth of the top rail so that the two rates
    # differ by more than their noise
    set step [expr {($r < 0 ? -1 : 1) * min(max(abs($r * 4 * $D), 0.01 * $top), $lim)}]
    return [expr {min(max($v + $step, 0.01 * $top), 0.99 * $top)}]
}

# Has a segment settled: V_DC moved under limit over the last tenth, and has less than limit
# still to come by its extrapolation to zero drift; so has the storage rail's midpoint, where
# the record gives its drift to come (mid_remain_pct, in % of V_DC) and its approach
# extrapolates: V_DC can stand still over a segment while the midpoint relaxes (on the extracted
# block at ss_0 near the peak V_DC moved 0.05% in a segment of 60 periods while the midpoint
# went 55 mV, and over the next 340 periods V_DC fell 0.85% with it). A midpoint too slow to
# extrapolate (Inf) does not hold a point back: on the schematic at tt_27 and 0.37 V one crept
# 30 mV over 12 segments while V_DC moved under 0.02%. Under floor volts of V_DC only
# the move counts: the block does not rectify there, its inner nodes creep as junction leakage
# sets them, and none of its figures leans on such a point beyond its lying under the levels.
# Where the record gives mid_moved_pct (the short form's first point, after its climb from
# 0 V), a midpoint that moved the limit or more across the windows holds the point back too,
# however slowly it approaches: at ss_0 such a point settled with its midpoint 0.15 V off,
# creeping too slowly to extrapolate, and V_DC rose 0.65% over the next 1200 periods. How much
# V_DC follows the midpoint differs from corner to corner, so rf::point lets that term hold a
# point back for a bounded count of segments only.
proc rf::settled {r limit {floor 0.0}} {
    set m [dict get $r moved_pct]
    if {[dict get $r vdc] >= $floor} {
        set q [dict get $r remain_pct]
        if {$q eq "Inf" || $q >= $limit} { return 0 }
        if {[dict exists $r mid_remain_pct]} {
            set q [dict get $r mid_remain_pct]
            if {$q ne "" && $q ne "Inf" && $q >= $limit} { return 0 }
        }
        if {[dict exists $r mid_moved_pct] && [dict get $r mid_moved_pct] >= $limit} { return 0 }
    }
    return [expr {$m < $limit}]
}

# One point: segments from the start ic until it has settled (rf::settled). Each further segment
# starts from the extrapolated state of the one before; a segment whose approach is too slow for
# the extrapolation (a ratio over 0.9) makes the next one twice as long, up to four times the
# count given, so that its windows lie further apart; and where the approach stays too slow for
# it but a segment ends within a fifth of the limit of the one before, which started from
# another state, that difference stands for the drift to come. The storage rail's midpoint (o's
# key mid, when given) is the slowest state at the low end of the range: only the difference of
# the two rails' currents moves it, through both halves of C_S. Its next start is where its
# drift rate is zero (rf::mid_next), the other nodes following it (rf::recentre). A ramp in o
# applies to the first segment only, which then runs ramp more periods; o's settle_from is
# the floor of rf::settled. A segment that V_DC's terms would pass but the midpoint's move
# (mid_moved_pct) holds back counts toward o's mid_holds (3 unless given), past which the point
# stands, its record giving mid_held. At most max_seg segments; a point that has not settled
# then is an error. Returns the last segment's record with segs (the count run) and periods (the periods
# simulated in all).
proc rf::point {o dir tag limit max_seg} {
    set base [dict get $o periods]
    set mid [expr {[dict exists $o mid] ? [dict get $o mid] : ""}]
    set ramp [expr {[dict exists $o ramp] ? [dict get $o ramp] : 0}]
    set floor [expr {[dict exists $o settle_from] ? [dict get $o settle_from] : 0.0}]
    if {$ramp > 0} { dict set o periods [expr {$base + $ramp}] }
    set total 0
    set hist {}
    set last ""
    set held 0
    set mid_holds [expr {[dict exists $o mid_holds] ? [dict get $o mid_holds] : 3}]
    for {set s 1} {$s <= $max_seg} {incr s} {
        set r [segment $o $dir ${tag}_s$s]
        incr total [dict get $o periods]
        dict set r segs $s
        dict set r periods $total

        # take a repeated end for the drift still to come
        set end [lindex [dict get $r win vdd] 2]
        if {[dict get $r remain_pct] eq "Inf" && $last ne ""} {
            set rep [expr {100.0 * abs($end - $last) / max(abs($end), 0.1)}]
            if {$rep < $limit / 5.0} { dict set r remain_pct $rep }
        }
        set last $end
        if {[settled $r $limit $floor]} { return $r }

        # the midpoint's move holds a point back for mid_holds segments at most: at fs_0 one
        # climbed 0.6 V over eight segments, the secant's step held to a tenth of the rail
        # each, while V_DC stayed within 0.3%
        if {[dict exists $r mid_moved_pct] && [settled [dict remove $r mid_moved_pct] $limit $floor]} {
            dict set r mid_held [incr held]
            if {$held > $mid_holds} { return $r }
        }

        # start the next segment: from the extrapolated state, or after a ramp from the state
        # reached (the windows of a ramped segment lie on the ramp, not on an approach: one at
        # ss_85 extrapolated 0.69 V to 2.27 V, and the point took 7 more segments)
        set next [dict get $r [expr {$s == 1 && $ramp > 0 ? "ic" : "next"}]]
        if {$mid ne ""} {
            lassign [dict get $r win $mid] w1 w2 w3
            lappend hist [list $w2 [expr {($w3 - $w1) / (2.0 * [dict get $r D])}]]
            set top [dict get $next vdd]
            set next [recentre $next $mid vdd [mid_next $hist [dict get $r D] $top]]
        }
        dict set o ic $next
        if {$s == 1 && $ramp > 0} {
            dict unset o ramp
            dict set o periods $base
        }
        if {[dict get $r remain_pct] eq "Inf"} {
            dict set o periods [expr {min(2 * [dict get $o periods], 4 * $base)}]
        }
    }
    set q [dict get $r remain_pct]
    set q [expr {$q eq "Inf" ? "an unknown" : [format %.3f%% $q]}]
    error [format "rf: %s did not settle in %d segments (%d periods): V_DC moved %.3f%% over the last tenth, %s still to come (limit %.3g%%)" \
               $tag $max_seg $total [dict get $r moved_pct] $q $limit]
}

# Each cell's DC step in a state (a dict node -> volts): cells is a list of {name lo hi}, node 0
# being VSS at 0 V. Returns a dict name -> volts, in the order given.
proc rf::cell_steps {state cells} {
    set out [dict create]
    foreach c $cells {
        if {[llength $c] != 3} { error "rf: a cell is {name lo hi}, not '$c'" }
        lassign $c name lo hi
        set v {}
        foreach n [list $lo $hi] {
            if {$n eq "0"} { lappend v 0.0; continue }
            if {![dict exists $state $n]} { error "rf: the state has no node $n (cell $name)" }
            set x [dict get $state $n]
            if {![string is double -strict $x]} { error "rf: node $n is '$x', not a number" }
            lappend v $x
        }
        dict set out $name [expr {[lindex $v 1] - [lindex $v 0]}]
    }
    return $out
}

# The cells whose step is below zero by more than 10 mV. A cell within 10 mV of zero carries no
# charge either way: at ss_85 one candidate's n1 went from +2 mV to -3 mV between neighbouring
# points while the midpoint sank.
proc rf::reversed {steps} {
    set out {}
    dict for {name v} $steps { if {$v < -0.01} { lappend out $name } }
    return $out
}

# Steps as text, the negative rail's cells first: "n1 n2 n3 / p1 p2 p3"
proc rf::steps_text {steps} {
    set v [lmap {name x} $steps { format %.3f $x }]
    set h [expr {[llength $v] / 2}]
    return "[join [lrange $v 0 $h-1]] / [join [lrange $v $h end]]"
}

# Write and read a state file: a line "node volts" for each node, # for comments
proc rf::write_state {path state} {
    set f [open $path w]
    dict for {n v} $state { puts $f [format "%s %.9g" $n $v] }
    close $f
}

proc rf::read_state {path} {
    if {![file isfile $path]} { error "rf: there is no state file $path" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set state [dict create]
    set k 0
    foreach l $lines {
        incr k
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 2 || ![string is double -strict [lindex $w 1]]} {
            error "rf: $path:$k: '$l' is not a node and its volts"
        }
        if {[dict exists $state [lindex $w 0]]} { error "rf: $path:$k: node [lindex $w 0] twice" }
        dict set state {*}$w
    }
    if {![dict size $state]} { error "rf: $path holds no node" }
    return $state
}

# One point under the valid-state rule. A point settled from a given start may land in a steady
# state that RF switched on from 0 V never reaches, seen as a cell whose DC step is reversed.
# Such a point is replaced by one run along the tag's path: RF on from 0 V, the EMF ramped to
# the point's over ramp periods within the run, then settled. That run stands whatever its
# cells do, and so does a point whose reversed cells were not rectifying in its start already:
# that start lies on the tag's path (at +10 dBm at ss_85 the path itself reverses cell n1).
# countVar counts the replacements of the corner; one past max_ramps fails the run. o must hold
# cells (rf::cell_steps), ramp and rectifies_from. The record gains steps, ramped (0 or 1) and,
# when replaced, the steps of the state it replaced.
#
# Cells are judged only where V_DC is at least rectifies_from: below about six steps of 2 kT/q
# (0.3 V) junction leakage, not rectification, sets the inner nodes. In the schematic sweeps of
# every corner, each point from 0.10 to 0.15 V that settled with a reversed cell gave the same
# steps within 20 mV when run along the tag's path.
proc rf::valid_point {o dir tag limit max_seg countVar max_ramps} {
    upvar 1 $countVar count
    set ramp [dict get $o ramp]
    dict unset o ramp
    set r [point $o $dir $tag $limit $max_seg]
    set steps [cell_steps [dict get $r ic] [dict get $o cells]]
    dict set r steps $steps
    dict set r ramped 0
    set bad [reversed $steps]

    # cells that were not rectifying in the start state itself (a step under +10 mV), reached
    # along the tag's path before: one of them reversed now has not turned over from a healthy
    # state (at fs_85 near +10 dBm cell n2 went from +4 mV to -13 mV while n1 stood reversed)
    set floor [dict get $o rectifies_from]
    set inherited {}
    set ic [dict get $o ic]
    if {[dict size $ic] && [dict exists $ic vdd] && [dict get $ic vdd] >= $floor} {
        dict for {c v} [cell_steps $ic [dict get $o cells]] { if {$v < 0.01} { lappend inherited $c } }
    }
    set anew [lmap c $bad { if {$c in $inherited} continue; set c }]
    if {![llength $anew] || [dict get $r vdc] < $floor} { return $r }

    # run it again along the tag's path
    if {$count >= $max_ramps} {
        error "rf: $tag settled with cells [join $bad {, }] reversed (steps [steps_text $steps] V), and the corner's $max_ramps runs along the tag's path are spent"
    }
    incr count
    dict set o ic {}
    dict set o ramp $ramp
    set q [point $o $dir ${tag}_ramp $limit $max_seg]
    dict set q steps [cell_steps [dict get $q ic] [dict get $o cells]]
    dict set q ramped 1
    dict set q replaced $steps
    return $q
}
