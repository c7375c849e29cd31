#!/usr/bin/env tclsh
# size_rect: the sizing study of the rectifier (architecture, section 5): W_n, W_p and C_c of
# rect_ldcf's cells, each candidate run through the pce953 sweep on the schematic at ss_0,
# ss_85, ff_0, ff_85, sf_0, fs_85 and tt_27, the sizes with the largest least margin over
# pce_peak, p_1v and span_25 chosen. The procedures are in sizing/lib_rect.tcl.
#
#   tclsh sizing/size_rect.tcl [--jobs N] [--resume] [--bench REV]
#       the whole study: runs under build/sizing/rect/CANDIDATE/CORNER/, one folder each, at
#       most N at once (default nproc - 2, at least 1), each one tclsh with one single-threaded
#       ngspice at a time; writes sizing/results/size_rect.csv and size_rect.txt (the run),
#       then the report as --report does. The bench code (benches/lib) is copied once into
#       build/sizing/rect/bench/ and every run sources that copy: from the work tree, or as
#       at commit REV with --bench. --resume keeps a folder's result when its netlist, header
#       and bench code are the same as now.
#   tclsh sizing/size_rect.tcl --report
#       no simulation: from the committed CSV and run record, writes
#       sizing/results/size_rect.md and rectifier/sizes.tcl (make sizing).
#   tclsh sizing/size_rect.tcl --one NETLIST CORNER DIR [PNP [BENCHDIR]]
#       one run (the study starts these): the sweep with DIR/header.spice, with the substrate
#       PNPs (PNP 1, the default) or without (0), the C_c check at +10 dBm, DIR/result.txt;
#       the bench code from BENCHDIR (default benches/lib).
#
# The search is bounded by counts: 7 candidates, at most 2 refinements, every run a bounded
# sweep, then the chosen sizes once more at each corner without the PNPs; nothing is timed. Any run that fails is recorded as failed, never as a margin.

source [file join [file dirname [info script]] lib_rect.tcl]
package require md5

namespace eval ::size_rect {
    variable script [file normalize [info script]]
    variable root $::rectsize::root
    variable out build/sizing/rect
    # the baseline and the one-at-a-time moves (W in um per device, C_c in cmim units)
    variable base {64 64 8}
    variable moves {{32 64 8} {96 64 8} {64 32 8} {64 96 8} {64 64 4} {64 64 12}}
    # a refinement's step along each axis and the axis's bounds
    variable steps {wn {32 32 160} wp {32 32 160} units {4 4 24}}
    variable max_refine 2
    variable jobs ""
    variable resume 0
    variable resumed 0
    variable bench ""
    variable bench_dir ""
    variable bench_rev ""
    variable abort ""
    variable running 0
    variable queue {}
    variable results [dict create]
}

# A candidate named by its sizes.
proc ::size_rect::cand {role wn wp units} {
    return [rectsize::candidate [format n%sp%sc%d [rectsize::fmt_um $wn] [rectsize::fmt_um $wp] $units] $role $wn $wp $units]
}

proc ::size_rect::spew {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# The md5 of the bench code in folder dir (its *.tcl, in name order): every run of a study
# must carry the same, so that no figure comes from another version of the bench.
proc ::size_rect::bench_md5 {dir} {
    set files [lsort [glob -nocomplain -directory $dir *.tcl]]
    if {![llength $files]} { error "size_rect: no bench code in $dir" }
    set text ""
    foreach f $files { append text [file tail $f] \n [rectsize::slurp $f] }
    return [string tolower [md5::md5 -hex $text]]
}

# The CPU seconds of this process and of its waited-for children (the ngspice runs), from
# /proc/self/stat (fields 14 to 17, in clock ticks).
proc ::size_rect::cpu_s {} {
    set h [open /proc/self/stat]; set s [read $h]; close $h
    set rest [regexp -all -inline {\S+} [string range $s [expr {[string last ) $s] + 1}] end]]
    # rest starts at field 3 (state): utime is field 14
    set t 0
    foreach k {11 12 13 14} { incr t [lindex $rest $k] }
    set tck [string trim [exec getconf CLK_TCK]]
    if {![string is integer -strict $tck] || $tck <= 0} { error "size_rect: CLK_TCK '$tck'" }
    return [expr {double($t) / $tck}]
}

# ---------------------------------------------------------------- one run (a child process)

# The C_c check at +10 dBm: one transient of two segments' periods at the available power
# that interpolates hi_dbm delivered between the sweep's two points around it, started from
# the lower one's settled state; over its last half, the largest |V(X) - V(RFP)| and
# |V(Y) - V(RFN)| of every cell and the largest instantaneous rail, with the delivered power
# it measured over its last tenth. Returns {vcc at rail pdel_dbm}.
proc ::size_rect::cc_check {p e dut pts} {
    set hi [dict get $p hi_dbm]
    set a ""; set b ""
    foreach q $pts {
        if {[dict get $q pdel_dbm] >= $hi} { set b $q; break }
        set a $q
    }
    if {$a eq "" || $b eq ""} { error "size_rect: no two points around $hi dBm delivered" }
    set pav [sweep::lerp [dict get $a pdel_dbm] [dict get $a pav_dbm] [dict get $b pdel_dbm] [dict get $b pav_dbm] $hi]
    dict set p periods [expr {2 * [dict get $p periods]}]
    set o [dict create header [dict get $e header] netlist $dut cell [dict get $p cell] \
               ports [dict get $p ports] freq [dict get $p freq] rs [dict get $p rs] rl [dict get $p rl] \
               vs [rf::vs_for [rf::watts $pav] [dict get $p rs]] periods [dict get $p periods] \
               steps [dict get $p steps] ic [dict get $a ic] nodes [dict get $p rails] \
               title "C_c check at [format %.3f $pav] dBm available"]
    set T [expr {1.0 / [dict get $p freq]}]
    set tstop [expr {[dict get $p periods] * $T}]
    set win [format "from=%.12g to=%.12g" [expr {$tstop / 2.0}] $tstop]
    set add {}
    set names {rail10}
    set where [dict create]
    foreach n [dict get $p rails] {
        if {![regexp {^xdut\.([xy])_(\w+)$} $n -> side cell]} continue
        set rf [expr {$side eq "x" ? "rfp" : "rfn"}]
        set m cc_${side}_$cell
        lappend add "let d_$m = abs(v($n) - v($rf))" "meas tran $m max d_$m $win"
        lappend names $m
        dict set where $m [format XC%s_%s [string toupper $side] $cell]
    }
    if {[llength $names] != 13} { error "size_rect: [expr {[llength $names] - 1}] C_c nodes among the rails, not 12" }
    lappend add "meas tran rail10 max v(vdd) $win"
    set text [rf::deck $o cc10]
    set i [string first "\nrun\n" $text]
    if {$i < 0} { error "size_rect: the deck has no run line" }
    set text "[string range $text 0 [expr {$i + 4}]][join $add \n]\n[string range $text [expr {$i + 5}] end]"
    set m [rf::measures [rf::run [dict get $e dir] cc10 $text] $names]
    set cols [power::samples [file join [dict get $e dir] cc10.tail]]
    set t_tail [expr {$tstop - max(1, [dict get $p periods] / 10) * $T}]
    lassign [power::both $cols [dict get $p freq] $t_tail $tstop] pvi pfour
    if {$pvi <= 0} { error "size_rect: the C_c check delivered no power" }
    set best ""; set bat ""
    foreach n [lrange $names 1 end] {
        if {$best eq "" || [dict get $m $n] > $best} { set best [dict get $m $n]; set bat [dict get $where $n] }
    }
    return [list $best $bat [dict get $m rail10] [rf::dbm $pvi]]
}

proc ::size_rect::one {netlist corner dir {pnp 1} {bench ""}} {
    if {$bench eq ""} { set bench [file join $::size_rect::root benches lib] }
    set res [dict create corner $corner pnp $pnp bench_md5 [bench_md5 $bench]]
    if {[catch {
        uplevel #0 [list source [file join $bench pcesweep.tcl]]
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        set ::env(OMP_NUM_THREADS) 1
        # ngspice runs inside the run folder: every path it reads is absolute
        set netlist [file normalize $netlist]
        set dir [file normalize $dir]
        set e [list netlist $netlist header [file join $dir header.spice] dir [file join $dir sweep]]
        set p [dict merge $::pcesweep::defaults {cell rect_ldcf}]
        if {$pnp ni {0 1}} { error "pnp '$pnp', not 0 or 1" }
        lassign [pcesweep::run_in [list cell rect_ldcf pnp $pnp] $e] fig pts pnps
        spew [file join $dir points.md] [pcesweep::table $pts]
        dict for {k v} $fig { dict set res $k $v }
        dict set res vdc10_v [sweep::at $pts vdc [dict get $p hi_dbm]]
        lassign [cc_check $p $e [file join $dir sweep dut.spice] $pts] vcc at rail pdel
        dict set res vcc10_v $vcc
        dict set res vcc10_at $at
        dict set res rail10_v $rail
        dict set res points [llength $pts]
        dict set res pnps $pnps
        dict set res note [format "%d points, %d PNPs, C_c check at %.2f dBm delivered" [llength $pts] $pnps $pdel]
        dict set res status ok
    } msg]} {
        dict set res status failed
        dict set res note [string map {\n " "} $msg]
    }
    dict set res core_s [format %.1f [cpu_s]]
    set lines {}
    dict for {k v} $res { lappend lines "$k = $v" }
    spew [file join $dir result.txt] [join $lines \n]\n
    return [dict get $res status]
}

# A result file: a dict, or an error.
proc ::size_rect::read_result {file} {
    set d [dict create]
    foreach line [split [string trim [rectsize::slurp $file]] \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> k v]} { error "size_rect: $file: can't read: $line" }
        dict set d $k $v
    }
    if {![dict exists $d status]} { error "size_rect: $file: no status" }
    return $d
}

# ---------------------------------------------------------------- the study

proc ::size_rect::dir_of {c corner pnp} {
    return [file join $::size_rect::out [dict get $c name] [expr {$pnp ? $corner : "${corner}_nopnp"}]]
}

# Start one job {cand corner pnp}: its folder, header and the child.
proc ::size_rect::start {job} {
    variable running
    variable script
    lassign $job c corner pnp
    set dir [dir_of $c $corner $pnp]
    set net [file join $::size_rect::out [dict get $c name] dut_sch.spice]
    set key [md5::md5 -hex "[rectsize::slurp $net]\n[rectsize::header [dict get $::size_rect::table $corner] $::env(PDK_ROOT)][expr {$pnp ? "" : "\nno PNPs"}]\nbench $::size_rect::bench"]
    if {$::size_rect::resume && [file isfile $dir/result.txt] && [file isfile $dir/key.txt] && [rectsize::slurp $dir/key.txt] eq $key} {
        puts "size_rect.resume = [dict get $c name] $corner pnp $pnp"
        incr ::size_rect::resumed
        finish $job $dir
        return
    }
    file delete -force $dir
    file mkdir $dir
    spew $dir/header.spice [rectsize::header [dict get $::size_rect::table $corner] $::env(PDK_ROOT)]
    spew $dir/key.txt $key
    set h [open |[list [info nameofexecutable] $script --one $net $corner $dir $pnp $::size_rect::bench_dir 2>@1] r]
    fconfigure $h -blocking 0
    incr running
    fileevent $h readable [list ::size_rect::readable $h $job $dir]
}

proc ::size_rect::readable {h job dir} {
    variable running
    append ::size_rect::log($dir) [read $h]
    if {![eof $h]} return
    fconfigure $h -blocking 1
    catch {close $h}
    spew $dir/child.log $::size_rect::log($dir)
    incr running -1
    finish $job $dir
}

# A job has ended: its result (a child that left none failed), then the next job. Anything
# wrong here stops the study: the queue is emptied and batch raises it.
proc ::size_rect::finish {job dir} {
    if {[catch {record $job $dir} msg]} {
        if {$::size_rect::abort eq ""} { set ::size_rect::abort $msg }
        set ::size_rect::queue {}
    }
    next_job
}

proc ::size_rect::record {job dir} {
    variable results
    lassign $job c corner pnp
    if {[catch {read_result $dir/result.txt} r]} {
        set r [dict create status failed note "no result: $r" core_s 0 bench_md5 $::size_rect::bench]
    }
    if {![dict exists $r bench_md5] || [dict get $r bench_md5] ne $::size_rect::bench} {
        error "size_rect: [dict get $c name] at $corner ran another version of benches/lib than the study's ([expr {[dict exists $r bench_md5] ? [dict get $r bench_md5] : "none"}] against $::size_rect::bench): run again with --resume"
    }
    dict set r pnp $pnp
    dict set results [list [dict get $c name] $corner $pnp] $r
    puts [format "size_rect.run = %s %s%s %s %s" [dict get $c name] $corner [expr {$pnp ? "" : " without PNPs"}] [dict get $r status] \
              [expr {[dict get $r status] eq "ok" ? "p1v [format %.3f [dict get $r p1v_dbm]] dBm, span [format %.2f [dict get $r span25_db]] dB, pce [format %.1f [dict get $r pce_peak_pct]] %, rail [format %.2f [dict get $r vdc10_v]] V" : [dict get $r note]}]]
    flush stdout
}

proc ::size_rect::next_job {} {
    variable running
    variable queue
    variable jobs
    while {$running < $jobs && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {start $job} msg]} {
            if {$::size_rect::abort eq ""} { set ::size_rect::abort $msg }
            set queue {}
        }
    }
    if {$running == 0 && ![llength $queue]} { set ::size_rect::done 1 }
}

# Run jobs {cand corner pnp} ..., at most jobs at once; returns when all have ended.
proc ::size_rect::batch {list} {
    variable queue
    if {![llength $list]} return
    set queue $list
    set ::size_rect::done 0
    next_job
    if {!$::size_rect::done} { vwait ::size_rect::done }
    if {$::size_rect::abort ne ""} { error $::size_rect::abort }
}

# The CSV's rows of every candidate's results so far, candidates in their order.
proc ::size_rect::csv_text {} {
    variable results
    set lines [list [csv::join $::rectsize::columns]]
    foreach pnp {1 0} {
        foreach c $::size_rect::cands {
            foreach corner $::rectsize::corners {
                if {![dict exists $results [list [dict get $c name] $corner $pnp]]} continue
                set r [dict get $results [list [dict get $c name] $corner $pnp]]
                if {[dict get $r status] eq "ok"} {
                    foreach k {pce_peak_pct p1v_dbm span25_db pdel_err_pct vdc10_v rail10_v vcc10_v} {
                        dict set r $k [format %.4f [dict get $r $k]]
                    }
                }
                lappend lines [rectsize::csv_row $c $corner $r]
            }
        }
    }
    return [join $lines \n]\n
}

proc ::size_rect::scores_now {} {
    set f [file join $::size_rect::out results.csv]
    spew $f [csv_text]
    lassign [rectsize::ext_loss] m loss
    return [rectsize::scores [rectsize::read_csv $f] $::size_rect::lim $::rectsize::corners $loss]
}

# Run the candidates given at the corners given, those not run yet; pnp 0 without the PNPs.
proc ::size_rect::run_at {cands corners {pnp 1}} {
    variable results
    set jl {}
    foreach c $cands {
        set net [file join $::size_rect::out [dict get $c name] dut_sch.spice]
        file mkdir [file dirname $net]
        spew $net [rectsize::dut_text $c]
        foreach corner $corners {
            if {![dict exists $results [list [dict get $c name] $corner $pnp]]} { lappend jl [list $c $corner $pnp] }
        }
    }
    batch $jl
}

# The refinements from the screened scores: the best improving move one step further along
# its axis, and the improving moves of different axes together; at most max_refine, none
# already a candidate.
proc ::size_rect::refinements {sc} {
    variable steps
    variable cands
    set b [lindex $cands 0]
    set bl [dict get $sc [dict get $b name] least]
    if {$bl eq ""} { return {} }
    set best [dict create]
    foreach c [lrange $cands 1 end] {
        set s [dict get $sc [dict get $c name]]
        if {[dict get $s least] eq "" || [dict get $s least] <= $bl + $::rectsize::tie_db} continue
        foreach ax {wn wp units} {
            if {[dict get $c $ax] != [dict get $b $ax]} {
                if {![dict exists $best $ax] || [dict get $s least] > [lindex [dict get $best $ax] 1]} {
                    dict set best $ax [list $c [dict get $s least]]
                }
            }
        }
    }
    set out {}
    set names [lmap c $cands { dict get $c name }]
    if {[dict size $best]} {
        # the best of all, one step further
        set top ""
        dict for {ax v} $best { if {$top eq "" || [lindex $v 1] > [lindex [dict get $best $top] 1]} { set top $ax } }
        set c [lindex [dict get $best $top] 0]
        lassign [dict get $steps $top] st lo hi
        set dir [expr {[dict get $c $top] > [dict get $b $top] ? 1 : -1}]
        set v [expr {[dict get $c $top] + $dir * $st}]
        if {$v >= $lo && $v <= $hi} {
            set sz [dict create wn [dict get $c wn] wp [dict get $c wp] units [dict get $c units]]
            dict set sz $top $v
            lappend out [cand refine [dict get $sz wn] [dict get $sz wp] [dict get $sz units]]
        }
        if {[dict size $best] >= 2} {
            set sz [dict create wn [dict get $b wn] wp [dict get $b wp] units [dict get $b units]]
            dict for {ax v} $best { dict set sz $ax [dict get [lindex $v 0] $ax] }
            lappend out [cand refine [dict get $sz wn] [dict get $sz wp] [dict get $sz units]]
        }
    }
    set keep {}
    foreach c $out {
        if {[dict get $c name] ni $names && [llength $keep] < $::size_rect::max_refine} {
            lappend keep $c; lappend names [dict get $c name]
        }
    }
    return $keep
}

proc ::size_rect::study {} {
    variable root
    variable cands
    variable jobs
    cd $root
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        error "size_rect: PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    set ::env(PDK) ihp-sg13g2
    set ng [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]
    if {$ng eq ""} { error "size_rect: no ngspice version" }
    if {$jobs eq ""} { set jobs [expr {max(1, [string trim [exec nproc]] - 2)}] }
    set ::size_rect::table [dict create]
    foreach c [::vth_sweep::read_corners signoff/corners.toml] { dict set ::size_rect::table [dict get $c name] $c }
    foreach c $::rectsize::corners {
        if {![dict exists $::size_rect::table $c]} { error "size_rect: signoff/corners.toml has no corner $c" }
    }
    set ::size_rect::lim [rectsize::limits signoff/rectifier.limits.toml {pce_peak p_1v span_25}]
    set t0 [clock seconds]
    # the bench code, frozen for the whole study: the work tree's benches/lib, or the version
    # of a commit (--bench REV)
    set bd [file normalize [file join $::size_rect::out bench]]
    file delete -force $bd
    file mkdir $bd
    if {$::size_rect::bench_rev eq ""} {
        foreach f [glob -directory benches/lib *.tcl] { file copy $f $bd }
        set same [expr {[catch {exec git -C $root diff --quiet HEAD -- benches/lib}] ? "with changes not committed" : "as committed at HEAD"}]
        set bwhat "benches/lib of the work tree, $same"
    } else {
        set rev [exec git -C $root rev-parse --short $::size_rect::bench_rev]
        foreach f [split [string trim [exec git -C $root ls-tree --name-only $rev benches/lib/]] \n] {
            if {[file extension $f] ne ".tcl"} continue
            spew [file join $bd [file tail $f]] [exec git -C $root show $rev:$f]\n
        }
        set bwhat "benches/lib as at commit $rev"
    }
    set ::size_rect::bench_dir $bd
    set ::size_rect::bench [bench_md5 $bd]
    set cands [list [cand baseline {*}$::size_rect::base]]
    foreach m $::size_rect::moves { lappend cands [cand move {*}$m] }
    # screen every candidate, then the refinements
    run_at $cands $::rectsize::screen
    set sc [scores_now]
    set ref [refinements $sc]
    lappend cands {*}$ref
    run_at $ref $::rectsize::screen
    # complete the baseline and, while one could still win, the partial candidate of the
    # highest bound; at most one pass per candidate
    set sc [scores_now]
    set first [list [lindex $cands 0]]
    set top [top_partial $sc]
    if {$top ne "" && [dict get $top name] ne [dict get [lindex $cands 0] name]} { lappend first $top }
    run_at $first $::rectsize::corners
    for {set k 0} {$k < [llength $cands]} {incr k} {
        set sc [scores_now]
        set top [top_partial $sc]
        if {$top eq ""} break
        set bl ""; set chosen ""
        dict for {n s} $sc {
            if {[dict get $s state] eq "complete" && ($bl eq "" || [dict get $s least] > $bl)} { set bl [dict get $s least] }
        }
        if {$bl eq ""} break
        # of those within the tie, the one the tie-break takes
        dict for {n s} $sc {
            if {[dict get $s state] ne "complete" || [dict get $s least] < $bl - $::rectsize::tie_db} continue
            if {$chosen eq "" || [rectsize::key_before [rectsize::tie_key $s] [rectsize::tie_key $chosen]]} { set chosen $s }
        }
        set next ""
        foreach c $::size_rect::cands {
            set s [dict get $sc [dict get $c name]]
            if {[dict get $s state] ne "partial" || ![rectsize::could_win $s $chosen $bl]} continue
            if {$next eq "" || [dict get $s least] > [dict get $sc [dict get $next name] least]} { set next $c }
        }
        if {$next eq ""} break
        run_at [list $next] $::rectsize::corners
    }
    # the chosen sizes without the PNPs: the other half of rail_10dbm's worse of the two
    set best [rectsize::choose [scores_now]]
    foreach c $cands { if {[dict get $c name] eq $best} { run_at [list $c] $::rectsize::corners 0 } }
    file mkdir sizing/results
    spew sizing/results/size_rect.csv [csv_text]
    set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} h] ? "" : $h}]
    set run [list "command = tclsh sizing/size_rect.tcl --jobs $jobs[expr {$::size_rect::resume ? " --resume" : ""}][expr {$::size_rect::bench_rev ne "" ? " --bench $::size_rect::bench_rev" : ""}]" \
                 "date = [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
                 "ngspice = $ng" "bench = $bwhat" "bench_md5 = $::size_rect::bench" "jobs = $jobs" "corners = $::rectsize::corners" "screen = $::rectsize::screen" \
                 "wall_min = [format %.1f [expr {([clock seconds] - $t0) / 60.0}]]"]
    if {$commit ne ""} { lappend run "commit = $commit" }
    if {$::size_rect::resumed} {
        lappend run "resumed = $::size_rect::resumed runs kept from the run folders of earlier runs of the same netlists, headers and bench code (their core_s are those runs')"
    }
    spew sizing/results/size_rect.txt [join $run \n]\n
}

# The partial, unfailed candidate of the highest bound, or "".
proc ::size_rect::top_partial {sc} {
    set top ""; set tl ""
    foreach c $::size_rect::cands {
        set s [dict get $sc [dict get $c name]]
        if {[dict get $s state] ne "partial" || [dict get $s least] eq ""} continue
        if {$top eq "" || [dict get $s least] > $tl} { set top $c; set tl [dict get $s least] }
    }
    return $top
}

# The report and rectifier/sizes.tcl from the committed CSV and run record.
proc ::size_rect::report {} {
    variable root
    cd $root
    set rowsl [rectsize::read_csv sizing/results/size_rect.csv]
    set run [rectsize::read_run sizing/results/size_rect.txt]
    set lim [rectsize::limits signoff/rectifier.limits.toml {pce_peak p_1v span_25 vpair_10dbm rail_10dbm}]
    lassign [rectsize::ext_loss] m loss
    set sc [rectsize::scores $rowsl $lim $::rectsize::corners $loss]
    set best [rectsize::choose $sc]
    set cut [rectsize::first_cut sizing/results [dict get $sc $best sizes nf_p] 10e3]
    lassign [rectsize::report $rowsl $run $lim $cut [list [lindex [dict get $lim vpair_10dbm] 1] [lindex [dict get $lim rail_10dbm] 1]]] md chosen
    spew sizing/results/size_rect.md $md
    spew rectifier/sizes.tcl [rectsize::sizes_text [dict get $sc $best] $best $run]
    puts "size_rect.chosen = $best"
    puts "size_rect.least_margin_db = [format %.4f [dict get $sc $best least]]"
    puts "size_rect = sizing/results/size_rect.md and rectifier/sizes.tcl written"
}

proc ::size_rect::main {argv} {
    if {[lindex $argv 0] eq "--one"} {
        if {[llength $argv] ni {4 5 6}} { error "usage: size_rect.tcl --one NETLIST CORNER DIR \[PNP \[BENCHDIR\]\]" }
        lassign $argv - net corner dir pnp bench
        if {$pnp eq ""} { set pnp 1 }
        return [expr {[one $net $corner $dir $pnp $bench] eq "ok" ? 0 : 1}]
    }
    if {$argv eq "--report"} { report; return 0 }
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --jobs {
                set argv [lassign $argv n]
                if {![string is integer -strict $n] || $n < 1} { error "size_rect: --jobs '$n'" }
                set ::size_rect::jobs $n
            }
            --resume { set ::size_rect::resume 1 }
            --bench {
                set argv [lassign $argv r]
                if {$r eq ""} { error "size_rect: --bench needs a commit" }
                set ::size_rect::bench_rev $r
            }
            default { error "usage: size_rect.tcl \[--jobs N\] \[--resume\] \[--bench REV\] | --report | --one NETLIST CORNER DIR \[PNP \[BENCHDIR\]\]" }
        }
    }
    study
    report
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::size_rect::main $::argv} rc opts]} {
        puts stderr [dict get $opts -errorinfo]
        exit 1
    }
    exit $rc
}
