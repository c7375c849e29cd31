#!/usr/bin/env tclsh
# extcost: time one DDCC cell's transient on the schematic pair netlists and on the Magic R-C
# extracted ones (design review R8). Run from the project root:
#
#   tclsh benches/extcost/run.tcl ?REPEATS? ?--step-div N? ?--tstop T?
#
# REPEATS (default 3) runs of each deck; --step-div N sets the maximum step to one RF period
# over N (default 40, at least 10); --tstop T the transient's length (default 400n; p, n, u
# and m scale it). V_DC is the mean over the last 10% of the transient, vdc_prev over the 10%
# before. Each case runs in its own folder, build/extcost/div<N>_<T>ns/, and leaves its
# output there in result.txt as well.
#
# It copies build/extracted/xpair_{n,p}_rect.spice into build/extcost/ext_*.spice (other runs
# overwrite build/extracted/) when there is no copy yet or EXTCOST_RECOPY is set, fills
# benches/extcost/ddcc_cell.sp for each netlist, runs each deck REPEATS times as one
# single-threaded ngspice process under GNU time, and prints `name = value` lines.
# core-seconds are user+sys CPU of the ngspice process; the figure kept is the median over the
# repeats. Anything it can't measure makes it fail (exit 1).

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source benches/extcost/lib.tcl

proc main {argv} {
    set opt [extcost::parse_args $argv]
    set repeats [dict get $opt repeats]
    set div [dict get $opt step_div]
    set tstop [dict get $opt tstop]
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        extcost::fail "PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    if {[auto_execok ngspice] eq ""} { extcost::fail "ngspice is not on PATH" }
    # GNU time, found on PATH; another time would garble the time file, which read_run refuses
    set gtime [lindex [auto_execok time] 0]
    if {$gtime eq ""} { extcost::fail "GNU time is not on PATH" }
    set pdk $::env(PDK_ROOT)
    set ::env(PDK) ihp-sg13g2
    file mkdir build/extcost
    set out build/extcost/[extcost::case_name $opt]
    file mkdir $out
    # the kit's .spiceinit beside the decks: it loads the PSP OSDI models and the model path
    file copy -force $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $out/.spiceinit
    set ::result [open $out/result.txt w]

    # copy the extracted netlists once; a later run reuses the copy unless told to refresh it
    foreach c {n p} {
        set src build/extracted/xpair_${c}_rect.spice
        set dst build/extcost/ext_xpair_${c}_rect.spice
        if {![file exists $dst] || [info exists ::env(EXTCOST_RECOPY)]} {
            if {![file exists $src]} { extcost::fail "no $src and no copy in build/extcost" }
            file copy -force $src $dst
        }
    }

    set template [extcost::slurp benches/extcost/ddcc_cell.sp]
    set runs [list \
        sch [list [file normalize cells/xpair_n_rect.spice] [file normalize cells/xpair_p_rect.spice]] \
        ext [list [file normalize build/extcost/ext_xpair_n_rect.spice] \
                  [file normalize build/extcost/ext_xpair_p_rect.spice]]]
    # the bench elements around the pairs: VP VN RSP RSN CCP CCN RL CS
    set bench_elements 8

    set period [expr {1.0 / $extcost::f0}]
    set step [expr {$period / $div}]
    set periods [expr {$tstop * $extcost::f0}]
    set map [list @PDK_ROOT@ $pdk @TSTEP@ [format %.6g $step] @TSTOP@ [format %.6g $tstop] \
                 @W80@ [format %.6g [expr {0.8 * $tstop}]] @W90@ [format %.6g [expr {0.9 * $tstop}]]]

    say "date = [exec date -Iseconds]"
    say "nproc = [exec nproc]"
    # after nproc, which honours OMP_NUM_THREADS
    set ::env(OMP_NUM_THREADS) 1
    say "host_load1 = [lindex [extcost::slurp /proc/loadavg] 0]"
    say "ngspice = [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]"
    say "case = [file tail $out]"
    say "repeats = $repeats"
    say [format "tran = %g ns, max step %.2f ps (period/%d), 953 MHz, tt, v(dc_out) saved only" \
             [expr {$tstop * 1e9}] [expr {$step * 1e12}] $div]

    foreach {name files} $runs {
        lassign $files fn fp
        set cn [extcost::count $fn]; set cp [extcost::count $fp]
        set xn [extcost::instance xn xpair_n_rect [dict get $cn ports] 0]
        set xp [extcost::instance xp xpair_p_rect [dict get $cp ports] dc_out]
        set deck [string map [list @PAIR_N@ $fn @PAIR_P@ $fp @XN@ $xn @XP@ $xp {*}$map] $template]
        if {[regexp {@[A-Z0-9_]+@} $deck hole]} { extcost::fail "deck left $hole unfilled" }
        set h [open $out/$name.sp w]; puts -nonewline $h $deck; close $h
        foreach k {mos r c elements nodes} {
            set $k [expr {[dict get $cn $k] + [dict get $cp $k]}]
        }
        say "$name.netlist_n = [rel $fn]"
        say "$name.netlist_p = [rel $fp]"
        say "$name.ports_n = [dict get $cn ports]"
        say "$name.ports_p = [dict get $cp ports]"
        say "$name.mos = $mos"
        say "$name.r = $r"
        say "$name.c = $c"
        say "$name.pair_elements = $elements"
        say "$name.pair_nodes = $nodes"
        say "$name.deck_elements = [expr {$elements + $bench_elements}]"
        set cores {}; set anas {}
        for {set i 1} {$i <= $repeats} {incr i} {
            set log $out/$name.$i.log
            file delete $out/$name.$i.time
            # ngspice runs in the run folder, so it reads the kit's .spiceinit copied there
            if {[catch {exec sh -c "cd $out && exec $gtime -o $name.$i.time -f '%U %S %e %M' ngspice -b $name.sp" > $log 2>@1} err]} {
                extcost::fail "$name run $i: ngspice failed ($err), see $log"
            }
            set m [extcost::read_run $log $out/$name.$i.time]
            lappend cores [dict get $m core]; lappend anas [dict get $m ana]
            say [format "%s.run%d = core_s %.2f (user %.2f sys %.2f) wall_s %.2f analysis_s %.2f maxrss_MB %.0f" \
                     $name $i [dict get $m core] [dict get $m user] [dict get $m sys] [dict get $m wall] \
                     [dict get $m ana] [expr {[dict get $m maxrss_kb] / 1024.0}]]
        }
        set med [extcost::median $cores]
        set vdc [dict get $m vdc]
        set res($name.core) $med
        set res($name.vdc) $vdc
        say "$name.equations = [dict get $m eq]"
        say "$name.timepoints = [dict get $m tp]"
        say "$name.rejected = [dict get $m rej]"
        say [format "%s.core_s = %.2f" $name $med]
        say [format "%s.core_s_min = %.2f" $name [lindex [lsort -real $cores] 0]]
        say [format "%s.core_s_max = %.2f" $name [lindex [lsort -real $cores] end]]
        say [format "%s.analysis_s = %.2f" $name [extcost::median $anas]]
        say [format "%s.vdc_v = %.5f" $name $vdc]
        say [format "%s.vdc_settle_pct = %.3f" $name [expr {100.0 * ($vdc - [dict get $m vdc_prev]) / $vdc}]]
    }

    say [format "periods = %.1f" $periods]
    foreach name {sch ext} {
        set e [extcost::point_est $res($name.core) $tstop]
        say [format "%s.core_ms_per_cell_period = %.2f" $name [expr {1e3 * [dict get $e per_cell_period_s]}]]
        say [format "%s.point_est_s = %.1f  (%d cells x %d periods, scaled)" $name \
                 [dict get $e point_s] $extcost::point_cells $extcost::point_periods]
        say [format "%s.point_periods_in_6s = %d  (%d cells)" $name \
                 [extcost::periods_in_target [dict get $e per_cell_period_s]] $extcost::point_cells]
    }
    say [format "ext_over_sch_cost = %.2f" [expr {$res(ext.core) / $res(sch.core)}]]
    say [format "vdc_diff_pct = %.2f  (ext minus sch, over sch)" \
             [expr {100.0 * ($res(ext.vdc) - $res(sch.vdc)) / $res(sch.vdc)}]]
    say [format "target_6s_this_run = %s" [extcost::verdict $res(ext.core)]]
    say [format "target_6s_full_point_est = %s" \
             [extcost::verdict [dict get [extcost::point_est $res(ext.core) $tstop] point_s]]]
    close $::result
}

# a line to stdout and to the case's result.txt
proc say {s} {
    puts $s
    flush stdout
    if {[info exists ::result]} { puts $::result $s }
}

# a path under the project root, as the project names it
proc rel {f} {
    set r $::root/
    return [expr {[string first $r $f] == 0 ? [string range $f [string length $r] end] : $f}]
}

if {[catch {main $argv} msg]} {
    puts stderr [expr {[string match extcost:* $msg] ? $msg : "extcost: $::errorInfo"}]
    exit 1
}
