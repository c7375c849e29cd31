# Rail limiter bench library

namespace eval lim {
    variable defaults {
        cell lim_rail isweep 1.5e-3 imax 1e-3 rsrc 1e3 vmax 4.4 vlow 3.7 t_vi 5e-3 vi_points 3000 ishunt 10e-6
        rl 10e3 routs {1.5e3 3e3} ishunts {100e-6 1e-3}
        cs_half 8.004e-12 cap_wcs 1.1 cap_bcs 0.9
        fstart 10 fstop 1e9 ppd 20
        step_from 0.5e-3 step_by 0.5e-3 step_rise 1e-9 step_hold 1e-6
        ramp_to 6.2 ramp_fast 100e-9 ramp_slow 20e-6 ramp_stop 3e-6
    }
    # the options of every deck: 1 TOhm from each node to ground (rshunt), since a stacked MIM's
    # midpoint has no DC path and an extraction splits it into pieces (4.4 pA a node at 4.4 V)
    variable options ".options itl1=500 itl2=500 rshunt=1e12"
}

# Number check: a value that is not a finite number is an error naming what it was.
proc lim::num {v what} {
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "lim: $what is '$v', not a number" }
    return [expr {double($v)}]
}

# Read a wrdata file of ncol columns: a list of rows, each a list of numbers. A short, empty or
# garbled file is an error.
proc lim::read_table {file ncol} {
    if {![file isfile $file]} { error "lim: $file: no such file" }
    set f [open $file]; set text [read $f]; close $f
    set rows {}
    set k 0
    foreach line [split $text \n] {
        incr k
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $ncol} { error "lim: $file line $k has [llength $line] fields, not $ncol" }
        lappend rows [lmap v $line { num $v "$file line $k" }]
    }
    if {[llength $rows] < 2} { error "lim: $file holds [llength $rows] rows" }
    return $rows
}

# y at x by linear interpolation on a table sorted in x (column xi, column yi). The first
# bracket wins, and an x outside the table is an error.
proc lim::at {rows x xi yi} {
    set p {}
    foreach r $rows {
        set X [lindex $r $xi]; set Y [lindex $r $yi]
        if {[llength $p] && ($X - $x) * ([lindex $p 0] - $x) <= 0 && $X != [lindex $p 0]} {
            lassign $p x0 y0
            return [expr {$y0 + ($Y - $y0) * ($x - $x0) / ($X - $x0)}]
        }
        set p [list $X $Y]
    }
    error "lim: $x lies outside the table ([lindex $rows 0 $xi] to [lindex $rows end $xi])"
}

# The V-I figures. on holds rows {I V} of the current forced into VDD with SG free, off rows
# {V I} of the rail swept with SG held at VSS (divider and reference alone), and low rows {V I}
# of the rail swept with SG free below every knee. The knee is the rail at which the current
# exceeds the held-off current by ishunt. The slope is dV/dI from 100 uA above that to imax.
# i1v and i09 are the currents drawn at 1.0 V and at 0.9 x knee.
proc lim::vi_figures {on off low ishunt imax} {
    set knee {}
    foreach r $on {
        lassign $r i v
        if {$v < [lindex $off 0 0] || $v > [lindex $off end 0]} continue
        if {$i - [at $off $v 0 1] >= $ishunt} { set knee $v; set ik $i; break }
    }
    if {$knee eq ""} { error "lim: no knee: the current never exceeds the held-off current by $ishunt A" }
    set ia [expr {$ik + 100e-6}]
    if {$imax <= $ia} { error "lim: the slope's range ends at $imax A, under the knee's current and 100 uA" }
    set va [at $on $ia 0 1]
    set vb [at $on $imax 0 1]
    return [dict create knee_v $knee slope_ohm [expr {($vb - $va) / ($imax - $ia)}] \
                vmax_v $vb i1v_ua [expr {1e6 * [at $low 1.0 0 1]}] \
                i09_ua [expr {1e6 * [at $low [expr {0.9 * $knee}] 0 1]}]]
}

# Phase margin of a loop response, rows {f dB degrees}, the phase continuous and near 0 at the
# low end (negative feedback): 180 plus the phase at the first fall through 0 dB. Returns
# {pm fc}. A response that never crosses 0 dB is an error.
proc lim::phase_margin {rows} {
    set p {}
    foreach r $rows {
        lassign $r f db ph
        if {[llength $p] && [lindex $p 1] >= 0 && $db < 0} {
            lassign $p f0 db0 ph0
            set u [expr {$db0 / ($db0 - $db)}]
            set fc [expr {exp(log($f0) + $u * (log($f) - log($f0)))}]
            return [list [expr {180.0 + $ph0 + $u * ($ph - $ph0)}] $fc]
        }
        set p $r
    }
    error "lim: the loop gain has no unity-gain crossing"
}

# The worst of a figure over corners: values is a dict corner -> value, bound min or max
# (the row's bound). Returns {corner value}.
proc lim::worst {values bound} {
    if {$bound ni {min max}} { error "lim: bound '$bound', not min or max" }
    if {![dict size $values]} { error "lim: no corners" }
    set best {}
    dict for {c v} $values {
        set v [num $v "$c's value"]
        if {![llength $best] || ($bound eq "max" && $v > [lindex $best 1]) || ($bound eq "min" && $v < [lindex $best 1])} {
            set best [list $c $v]
        }
    }
    return $best
}

# Overshoot of a step, rows {t V}: the largest excursion past the final value after t0, in
# the step's direction, against the step's size. Returns {mV final}.
proc lim::overshoot {rows t0 dir} {
    set final [lindex $rows end 1]
    set peak $final
    foreach r $rows {
        lassign $r t v
        if {$t < $t0} continue
        if {($dir > 0 && $v > $peak) || ($dir < 0 && $v < $peak)} { set peak $v }
    }
    return [list [expr {1e3 * abs($peak - $final)}] $final]
}

# ---------------------------------------------------------------- netlists and decks

# True when net is the port's net or, in an R-C extraction, one of its pieces (PORT__*).
proc lim::on_net {net port} {
    set net [string tolower $net]
    set port [string tolower $port]
    return [expr {$net eq $port || [string match "${port}__*" $net]}]
}

# The block's netlist with its shunt reached from outside. The shunt is every sg13_hv_nmos of
# the cell whose gate is on the cell's second port (SG) and whose drain or source, and only
# one of them, is on its third (VSS): one device in the schematic, one a finger in an
# extraction. None is an error. tian: each finger's gate moves to one node, sgb_tian, with a
# 0 V source from SG to it and a 0 A current source into SG at the break (Tian's method).
# probe: each finger's VSS side moves to a node of its own, with a 0 V source Vshunt1, Vshunt2
# ... from it to the net it left, which reads that finger's current. The number of fingers is
# set in countvar when one is named.
proc lim::rewrite {text cell mode {countvar ""}} {
    if {$mode ni {tian probe}} { error "lim: mode '$mode'" }
    if {$countvar ne ""} { upvar 1 $countvar count }
    set out {}
    set in 0
    set found 0
    set seen 0
    foreach line [split $text \n] {
        set t [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $t -> name ports] && $name eq [string tolower $cell]} {
            if {[llength $ports] < 3} { error "lim: $cell has ports '$ports', not VDD SG VSS" }
            lassign $ports vdd sg vss
            set in 1
            set seen 1
            lappend out $line
            if {$mode eq "tian"} { lappend out "Vtian $sg sgb_tian dc 0 ac {vac}" "Itian 0 $sg dc 0 ac {iac}" }
            continue
        }
        if {$in && [regexp {^\.ends} $t]} { set in 0 }
        if {$in && [regexp {^x\S+} $t] && [lsearch -exact $t sg13_hv_nmos] == 5 && [on_net [lindex $t 2] $sg]} {
            set d [on_net [lindex $t 1] $vss]
            set s [on_net [lindex $t 3] $vss]
            if {$d != $s} {
                incr found
                set words [regexp -all -inline {\S+} $line]
                if {$mode eq "tian"} {
                    set words [lreplace $words 2 2 sgb_tian]
                } else {
                    set k [expr {$d ? 1 : 3}]
                    lappend out "Vshunt$found shunt_src$found [lindex $words $k] 0"
                    set words [lreplace $words $k $k shunt_src$found]
                }
                set line [join $words]
            }
        }
        lappend out $line
    }
    if {!$seen} { error "lim: the netlist holds no subcircuit $cell" }
    if {!$found} { error "lim: no shunt device (sg13_hv_nmos, gate on SG, drain or source on VSS) in $cell" }
    set count $found
    return [join $out \n]\n
}

# The V-I deck, one slow transient from 0 V with no .ic: the rail fed from a source ramped
# behind rsrc up to vmax + isweep rsrc (a current sweep whose matrix stays well conditioned
# where the rail is stiff), the rail ramped to vmax with SG held at VSS, and the rail ramped to
# vlow with SG free, each over t_vi. A DC sweep of the extracted cell at ss_0 took more than the
# bench's 25 minutes: every npn13G2 that is off, its 38 dummies always, sends each point's
# operating point into gmin stepping. The ramps are slow: t_vi of 5 ms moves the rail 1.2 mV a
# microsecond at most, so the current into the cell's own capacitance, a few pF, is under
# 3 nA, and the time step is capped at t_vi / vi_points, 2 mV of the on ramp.
proc lim::deck_vi {o} {
    variable options
    dict with o {}
    set von [expr {$vmax + $isweep * $rsrc}]
    set dt [expr {$t_vi / $vi_points}]
    return [join [list "* lim V-I" ".include $header" ".include $netlist" \
        "Xon vdd sg 0 $cell" "Vsrc src 0 pwl(0 0 $t_vi $von)" "Rsrc src vdd $rsrc" \
        "Xoff vdd_off sg_off 0 $cell" "Voff vdd_off 0 pwl(0 0 $t_vi $vmax)" "Vsg sg_off 0 0" \
        "Xlow vdd_low sg_low 0 $cell" "Vlow vdd_low 0 pwl(0 0 $t_vi $vlow)" \
        $options ".tran $dt $t_vi 0 $dt" \
        .control "set num_threads=1" "set wr_singlescale" "option numdgt=12" \
        "save v(src) v(vdd) v(vdd_off) i(voff) v(vdd_low) i(vlow)" run \
        "let ion = (v(src) - v(vdd)) / $rsrc" "let ioff = -i(voff)" "let ilow = -i(vlow)" \
        "wrdata vi_on.dat ion v(vdd)" "wrdata vi_off.dat v(vdd_off) ioff" "wrdata vi_low.dat v(vdd_low) ilow" \
        .endc .end] \n]\n
}

# One loop deck: the rail held by a Norton source (idc into R_rail = R_out || R_L) and the rail's
# C_S, both runs of Tian's method, the loop gain written as f, dB, degrees. The rail's node is
# set to vrail, its value on the V-I curve: the operating point otherwise falls back on gmin
# stepping and takes a minute.
proc lim::deck_ac {o idc rrail crail vrail tag} {
    variable options
    dict with o {}
    return [join [list "* lim loop $tag" ".include $header" ".include $opened" \
        ".param vac=1 iac=0" "Xlim vdd sg 0 $cell" "Iin 0 vdd $idc" "Rrail vdd 0 $rrail" "Crail vdd 0 $crail" \
        ".nodeset v(vdd)=$vrail" $options \
        .control "set num_threads=1" "set wr_singlescale" "option numdgt=12" op "print v(vdd) v(sg)" \
        "ac dec $ppd $fstart $fstop" "let vx1 = v(sg)" "let ix1 = v.xlim.vtian#branch" \
        "alterparam vac=0" "alterparam iac=1" reset "ac dec $ppd $fstart $fstop" \
        "let vx2 = v(sg)" "let ix2 = v.xlim.vtian#branch" \
        "let tl = -1/(1-1/(2*(ac1.ix1*vx2-ac1.vx1*ix2)+ac1.vx1+ix2))" \
        "let tdb = db(tl)" "let tph = 180/pi*cph(tl)" "wrdata $tag.dat tdb tph" .endc .end] \n]\n
}

# A current step into the rail: from step_from of shunt current to step_from + step_by and
# back, with the rail's C_S and R_out || R_L, the rail's node set as in deck_ac.
proc lim::deck_step {o idc rrail crail vrail tag} {
    variable options
    dict with o {}
    set t1 $step_hold
    set t2 [expr {2 * $step_hold}]
    set pw [expr {$step_hold - $step_rise}]
    return [join [list "* lim step $tag" ".include $header" ".include $netlist" \
        "Xlim vdd sg 0 $cell" "Iin 0 vdd $idc" "Istep 0 vdd pulse(0 $step_by $t1 $step_rise $step_rise $pw 1)" \
        "Rrail vdd 0 $rrail" "Crail vdd 0 $crail" ".nodeset v(vdd)=$vrail" $options \
        ".tran 0.2n [expr {3 * $step_hold}] 0 0.5n" \
        .control "set num_threads=1" "set wr_singlescale" "option numdgt=12" "save v(vdd)" run "wrdata $tag.dat v(vdd)" .endc .end] \n]\n
}

# Start-up: the rectifier as an EMF ramped from 0 V to ramp_to in ramp_time behind R_out, with
# R_L and C_S on the rail and no .ic. The limiter's current and the shunt's are read through
# their own probes, the shunt's as the sum over its fingers (o's fingers, from rewrite).
proc lim::deck_start {o rout crail ramp_time tag} {
    variable options
    dict with o {}
    set saves {}
    for {set k 1} {$k <= $fingers} {incr k} { lappend saves v.xlim.vshunt$k#branch }
    return [join [list "* lim start $tag" ".include $header" ".include $probed" \
        "Xlim vlim sg 0 $cell" "Vprobe vdd vlim 0" \
        "Vemf emf 0 pwl(0 0 $ramp_time $ramp_to)" "Rout emf vdd $rout" "RL vdd 0 $rl" "Crail vdd 0 $crail" \
        $options ".tran 0.5n [expr {$ramp_time + $ramp_stop}] 0 [expr {max(1e-9, $ramp_time / 2000)}] uic" \
        .control "set num_threads=1" "set wr_singlescale" "option numdgt=12" "save v(vdd) i(vprobe) $saves" run \
        "let ishunt = [join $saves { + }]" "wrdata $tag.dat v(vdd) i(vprobe) ishunt" .endc .end] \n]\n
}

# Run a deck in dir under tag. A failed run or an ngspice error line is an error naming the log.
proc lim::run {dir tag text} {
    set sp [file join $dir $tag.sp]
    set log [file join $dir $tag.log]
    set f [open $sp w]; puts -nonewline $f $text; close $f
    if {[catch {exec sh -c "cd [list $dir] && OMP_NUM_THREADS=1 exec ngspice -b [list $tag.sp]" > $log 2>@1} err]} {
        error "lim: ngspice failed on $tag ($err), see $log"
    }
    set f [open $log]; set out [read $f]; close $f
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|operating point could not} $line]} {
            error "lim: $tag: ngspice says '[string trim $line]', see $log"
        }
    }
    return $out
}
