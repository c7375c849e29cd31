#!/usr/bin/env tclsh
# P for 1.0 V on the extracted block

package require md5

namespace eval ::p1vx {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file normalize [info script]]
    variable build build/p1v_extracted
    variable jobs 2
    # The CI run whose extracted netlists and p1v953 folders the analysis starts from (--ci DIR):
    # netlists/BLOCK.rect_ldcf.spice and folders/BLOCK.p1v953.ss_0, BLOCK clean or
    # gates_wrong_phase, copied from that run's build/signoff/rectifier (netlists/, spec/p1v953/ss_0,
    # and the same under faults/gates_wrong_phase_p1v/run). Each is copied again into the run
    # folder here before use.
    variable ci [file join $root build ci-run]
    variable ci_what "the CI run of commit d07a837 (2026-12-23, 16:01 UTC)"
    variable corner ss_0
    variable blocks {clean gates_wrong_phase}
    # each cell's low and high DC nets, the negative rail's cells first
    variable cells {n1 {vss c} n2 {c d} n3 {d vmid} p1 {vmid a} p2 {a b} p3 {b vdd}}
}

source [file join $::p1vx::root sizing p1v_study.tcl]

proc ::p1vx::slurp {f} { return [::p1v::slurp $f] }
proc ::p1vx::spew {f s} { ::p1v::spew $f $s }

# ---- inputs ----

# The points of a p1v953 run folder's points.md: a list of dicts {tag pav_dbm pdel_dbm vdc}.
# A row of the table that is not a point with numbers, or a table with no row, is an error.
proc ::p1vx::read_points {path} {
    set rows {}
    set inside 0
    set k 0
    foreach l [split [slurp $path] \n] {
        incr k
        if {[string match "| point |*" $l]} { set inside 1; continue }
        if {!$inside || [string match "|---*" $l]} continue
        if {![string match "|*" $l]} { set inside 0; continue }
        set f [lmap x [lrange [split $l |] 1 end-1] { string trim $x }]
        if {[llength $f] < 4} { error "p1vx: $path:$k: a point row with [llength $f] fields" }
        lassign $f tag pav pdel vdc
        foreach x [list $pav $pdel $vdc] {
            if {![string is double -strict $x]} { error "p1vx: $path:$k: '$x' is not a number" }
        }
        if {![regexp {^[a-z0-9_]+$} $tag]} { error "p1vx: $path:$k: '$tag' is not a point's tag" }
        lappend rows [dict create tag $tag pav_dbm $pav pdel_dbm $pdel vdc $vdc]
    }
    if {![llength $rows]} { error "p1vx: $path holds no point" }
    return $rows
}

# The points that bracket level on V_DC (p1v::crossing) and the crossing's available and
# delivered power, each interpolated linearly on V_DC: {pav pdel a b}.
proc ::p1vx::bracket {pts level} {
    lassign [::p1v::crossing $pts $level] pav a b
    set pdel [sweep::lerp [dict get $a vdc] [dict get $a pdel_dbm] [dict get $b vdc] [dict get $b pdel_dbm] $level]
    return [list $pav $pdel $a $b]
}

# The md5 of what a job's figures rest on: the files given and the bench's code.
proc ::p1vx::inputs_md5 {files} {
    variable root
    set text ""
    foreach f [concat $files [lsort [glob [file join $root benches lib *.tcl]]] [list [file join $root sizing p1v_study.tcl]]] {
        append text [slurp $f]
    }
    return [string tolower [md5::md5 -hex $text]]
}

# ---- devices by cell ----

# The net of a node of the flattened block: extraction names a wiring node NET__..., the
# block's ports stand for themselves and VSS is node 0.
proc ::p1vx::net {node} {
    if {$node eq "0"} { return vss }
    return [regsub {__.*$} [regsub {^xdut\.} $node {}] {}]
}

# Where a MOS of the block belongs: {cell class role drain gate}. role is "pair" for a finger
# of a cell's cross-coupled pair, drain and gate the cell node (X or Y) it drains and is gated
# by; "dummy" for a finger whose drain, gate and source lie on one net, placed by that net
# (an NMOS dummy on its cell's L, a PMOS one on its H). A MOS on no cell's nodes is an error.
proc ::p1vx::place {d} {
    variable cells
    set cls [expr {[string match *nmos [dict get $d model]] ? "nmos" : "pmos"}]
    lassign [lmap n [dict get $d nodes] { net $n }] dn gn sn bn
    foreach n [list $dn $sn] {
        if {![regexp {^([xy])_([np][123])$} $n -> side cell]} continue
        if {![dict exists $cells $cell]} break
        lassign [dict get $cells $cell] lo hi
        set other [expr {$n eq $dn ? $sn : $dn}]
        set want [expr {$cls eq "nmos" ? $lo : $hi}]
        if {$other ne $want} { error "p1vx: [dict get $d path] drains ${side}_$cell but its other terminal is on $other, not $want" }
        if {![regexp "^(\[xy\])_$cell\$" $gn -> gs]} { error "p1vx: [dict get $d path] drains ${side}_$cell but is gated by $gn" }
        return [list $cell $cls pair [string toupper $side] [string toupper $gs]]
    }
    if {$dn eq $gn && $gn eq $sn} {
        dict for {cell lh} $cells {
            lassign $lh lo hi
            if {$cls eq "nmos" && $dn eq $lo && $bn eq $lo} { return [list $cell $cls dummy - -] }
            if {$cls eq "pmos" && $dn eq $hi && $bn eq $lo} { return [list $cell $cls dummy - -] }
        }
    }
    error "p1vx: [dict get $d path] ([dict get $d model] on $dn $gn $sn $bn) belongs to no cell"
}

# The per-device figures of an analysis (p1v::measure's per) summed by cell, class, role and
# the node drained (place, in places: path -> place): a dict "cell class role drain" ->
# {n p_fwd p_rev i_fwd i_rev p_j p_dev od_peak od_lo od_hi}, od_peak the mean over the
# fingers, od_lo and od_hi its range.
proc ::p1vx::by_cell {places per} {
    set out [dict create]
    foreach x $per {
        lassign $x path cls r
        if {![dict exists $places $path]} { error "p1vx: no device $path in the block" }
        lassign [dict get $places $path] cell c role drain
        set key [list $cell $c $role $drain]
        if {![dict exists $out $key]} {
            dict set out $key [dict create n 0 p_fwd 0.0 p_rev 0.0 i_fwd 0.0 i_rev 0.0 p_j 0.0 p_dev 0.0 \
                                   od_peak 0.0 od_lo Inf od_hi -Inf]
        }
        set g [dict get $out $key]
        dict incr g n
        foreach k {p_fwd p_rev i_fwd i_rev p_j p_dev od_peak} { dict set g $k [expr {[dict get $g $k] + [dict get $r $k]}] }
        dict set g od_lo [expr {min([dict get $g od_lo], [dict get $r od_peak])}]
        dict set g od_hi [expr {max([dict get $g od_hi], [dict get $r od_peak])}]
        dict set out $key $g
    }
    dict for {key g} $out { dict set out $key od_peak [expr {[dict get $g od_peak] / [dict get $g n]}] }
    return $out
}

# The groups of by_cell that match a pattern of {cell class role drain}, summed; od_peak is
# the mean over their fingers.
proc ::p1vx::sum_groups {groups pattern} {
    set s [dict create n 0 p_fwd 0.0 p_rev 0.0 i_fwd 0.0 i_rev 0.0 p_j 0.0 p_dev 0.0 od_sum 0.0 od_lo Inf od_hi -Inf]
    dict for {key g} $groups {
        if {![string match $pattern $key]} continue
        foreach k {n p_fwd p_rev i_fwd i_rev p_j p_dev} { dict set s $k [expr {[dict get $s $k] + [dict get $g $k]}] }
        dict set s od_sum [expr {[dict get $s od_sum] + [dict get $g od_peak] * [dict get $g n]}]
        dict set s od_lo [expr {min([dict get $s od_lo], [dict get $g od_lo])}]
        dict set s od_hi [expr {max([dict get $s od_hi], [dict get $g od_hi])}]
    }
    if {![dict get $s n]} { error "p1vx: no device group matches '$pattern'" }
    dict set s od_peak [expr {[dict get $s od_sum] / [dict get $s n]}]
    return $s
}

# The largest of a dict of losses: {name value}. An empty dict or a value that is no number
# is an error.
proc ::p1vx::largest {losses} {
    if {![dict size $losses]} { error "p1vx: no losses to choose from" }
    set best ""
    dict for {k v} $losses {
        if {![string is double -strict $v]} { error "p1vx: loss $k is '$v', not a number" }
        if {$best eq "" || $v > [lindex $best 1]} { set best [list $k $v] }
    }
    return $best
}

# ---- the analysis ----

# Run script in the caller with every deck on ngspice's default solver, not KLU. With a 0 V
# probe on each terminal of the extracted block's 216 MOS, KLU took six times the time steps
# and 13 times the CPU over one period at ss_0 (15.3 s against 1.2 s); without the probes
# both solvers give the same V_DC within 1 uV at the same cost.
proc ::p1vx::sparse {script} {
    rename ::rf::deck ::p1vx::klu_deck
    proc ::rf::deck {o {tag run}} {
        set text [::p1vx::klu_deck $o $tag]
        if {[string first "\n.options klu " $text] < 0} { error "p1vx: the deck has no KLU option line to take out" }
        return [string map {"\n.options klu " "\n.options "} $text]
    }
    catch {uplevel 1 $script} out opts
    rename ::rf::deck {}
    rename ::p1vx::klu_deck ::rf::deck
    return -options $opts $out
}

# Where a block's inputs come from: {folder netlist}, the p1v953 run folder at the corner and
# the netlist it ran. clean and gates_wrong_phase are the CI run's; dt is attempt a's netlist
# edit and the folder of this script's own bench on it.
proc ::p1vx::sources {block} {
    variable ci
    variable build
    variable corner
    if {$block eq "dt"} {
        set b [file normalize [file join $build bench.dt.$corner]]
        return [list [file join $b run] [file join $b rect_ldcf.spice]]
    }
    if {$block ni $::p1vx::blocks} { error "p1vx: no block $block ([join $::p1vx::blocks {, }] or dt)" }
    return [list [file join $ci folders $block.p1v953.$corner] [file join $ci netlists $block.rect_ldcf.spice]]
}

# One block's point at V_DC = 1.0 V at the corner: its p1v953 folder and netlist copied, the
# bench's PNPs checked against the folder's dut.spice, the point started from the lower
# bracketing point's state at the available power interpolated on V_DC, measured by
# p1v::measure with every wiring node sampled; the wiring's own dissipation added, by net.
proc ::p1vx::analysis {block} {
    variable root
    variable build
    variable corner
    cd $root
    set t0 [clock milliseconds]
    set name an.$block.$corner
    lassign [sources $block] src net
    set dir [file normalize [file join $build $name]]
    file delete -force $dir
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    foreach f {header.spice dut.spice points.md} { file copy -force [file join $src $f] $dir }
    file copy -force $net [file join $dir rect_ldcf.spice]
    puts "p1vx: $name: inputs copied from $src"

    # check the copied dut.spice is the bench's: the netlist (in CI under signoff's title line,
    # cells.spice) with the PNPs as pcesweep adds them
    set p [dict merge $pcesweep::defaults $::p1v::sweep_params]
    set given [file join $dir rect_ldcf.spice]
    if {[file isfile [file join $src cells.spice]]} {
        file copy -force [file join $src cells.spice] $dir
        set cells [slurp [file join $dir cells.spice]]
        if {[string range $cells [string first \n $cells]+1 end] ne [slurp $given]} {
            error "p1vx: $name: $src/cells.spice is not $net under a title line"
        }
        set given [file join $dir cells.spice]
    }
    lassign [netlist::with_pnps $given [dict get $p pnp_merge]] text npnp
    if {"$text\n" ne [slurp [file join $dir dut.spice]]} {
        error "p1vx: $name: $src/dut.spice is not [file tail $given] with the bench's PNPs added"
    }

    # the bracket and its lower point's state
    set pts [read_points [file join $dir points.md]]
    lassign [bracket $pts $::p1v::vlevel] pav pdel_run a b
    set sf [file join $src [dict get $a tag].state]
    file copy -force $sf $dir
    set ic [rf::read_state $sf]
    set md5 [inputs_md5 [list [file join $dir rect_ldcf.spice] [file join $dir header.spice] $sf [file join $dir points.md]]]
    puts "p1vx: $name: P_av [format %.3f $pav] dBm between [dict get $a tag] and [dict get $b tag], started from [dict get $a tag].state"

    # the point, measured with every wiring node
    set o [::p1v::point_opts $p [file join $dir header.spice] [dict get $p cell] $pav $ic \
               "rect_ldcf ($block, extracted) at [format %.3f $pav] dBm available, the p1v analysis"]
    set devs [netlist::flatten [netlist::read [file join $dir dut.spice]] [dict get $p cell] [dict get $p ports] xdut]
    set rnodes [dict create]
    foreach d $devs { if {[dict get $d kind] eq "R"} { foreach n [dict get $d nodes] { dict set rnodes $n 1 } } }
    set m [sparse {::p1v::measure $o $p $dir [file join $dir dut.spice] $corner -nodes [concat [dict keys $rnodes] [dict get $p rails]] -cols cols}]
    lassign [dict get $m window] t1 t2
    set tc [dict get $cols time]

    # the wiring's dissipation, each extracted R counted to the net of its first node
    set wiring [dict create]
    foreach d $devs {
        if {[dict get $d kind] ne "R"} continue
        lassign [dict get $d nodes] n1 n2
        set r [dict get $d params value]
        set w [power::mean $tc [lmap x [::p1v::col $cols $n1] y [::p1v::col $cols $n2] { expr {($x - $y) ** 2 / $r} }] $t1 $t2]
        dict set wiring [net $n1] [expr {([dict exists $wiring [net $n1]] ? [dict get $wiring [net $n1]] : 0.0) + $w}]
    }

    # each cell's X and Y over the window
    set xy [dict create]
    dict for {c lh} $::p1vx::cells {
        foreach n [list x_$c y_$c] { dict set xy $n [power::mean $tc [::p1v::col $cols xdut.$n] $t1 $t2] }
    }
    set places [dict create]
    foreach d $devs { if {[dict get $d kind] eq "mos"} { dict set places [dict get $d path] [place $d] } }
    set res [dict merge [dict create status ok name $name block $block corner $corner pav_dbm $pav pdel_run_dbm $pdel_run \
                             bracket [list [dict get $a tag] [dict get $b tag]] start [dict get $a tag].state pnps $npnp] \
                 $m [dict create wiring $wiring places $places xy $xy \
                         date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] md5 $md5 \
                         cpu_s [::p1v::cpu_s] wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]]
    spew [file join $dir result.txt] $res
    set pw [::tcl::mathop::+ {*}[dict values $wiring]]
    puts "p1vx.$name = V_DC [format %.4f [dict get $res vdc]] V at [format %.3f [rf::dbm [dict get $res pdel]]] dBm delivered, wiring [format %.2f [expr {1e6 * $pw}]] uW, rest [format %.2f [expr {100 * ([dict get $res rest] - $pw) / [dict get $res pdel]}]]%"
    return $res
}

# ---- attempt a on the extracted netlist ----

# The netlist text with the body of every NMOS finger of a cell's pair tied to its own gate
# node, as attempt a of the study draws it with one tub per device. Dummies keep their body.
# Only the netlist changes: no tub is drawn, so its pwell/NBL and NBL/substrate junctions and
# the bipolars they form are not in it. Returns {text count}.
proc ::p1vx::own_gate_bodies {text} {
    set out {}
    set count 0
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 6 && [string tolower [lindex $w 5]] eq "sg13_hv_nmos"} {
            lassign [lrange $w 1 4] dn gn sn bn
            set nets [lmap n [list $dn $gn $sn] { net [string tolower $n] }]
            if {[llength [lsort -unique $nets]] > 1} {
                if {![regexp {^[xy]_[np][123]$} [lindex $nets 1]]} { error "p1vx: [lindex $w 0] is gated by [lindex $nets 1], no cell's X or Y" }
                set l [join [lreplace $w 4 4 $gn]]
                incr count
            }
        }
        lappend out $l
    }
    if {!$count} { error "p1vx: the netlist holds no NMOS of a pair to re-tie" }
    return [list [join $out \n] $count]
}

# One p1v953 bench at the corner on a netlist, as CI runs it (benches/sweep.tcl one, the
# corner's guide): bench.clean is the clean extracted netlist again, bench.dt attempt a's edit.
proc ::p1vx::bench {which} {
    variable root
    variable build
    variable ci
    variable corner
    cd $root
    set t0 [clock milliseconds]
    set name bench.$which.$corner
    set dir [file normalize [file join $build $name]]
    file delete -force $dir
    file mkdir $dir
    set text [slurp [file join $ci netlists clean.rect_ldcf.spice]]
    set edits 0
    switch -- $which {
        clean {}
        dt { lassign [own_gate_bodies $text] text edits }
        default { error "p1vx: no bench $which (clean or dt)" }
    }
    set net [file join $dir rect_ldcf.spice]
    spew $net $text
    set guide [file join $root benches guide $corner.guide]
    set md5 [inputs_md5 [list $net $guide]]
    puts "p1vx: $name: p1v953 on [file tail $net] ($edits NMOS bodies re-tied)"
    set out [exec [info nameofexecutable] [file join $root benches sweep.tcl] one $corner p1v953 $net [file join $dir run] $guide 2>@1]
    if {![regexp -line {^p1v_dbm = (\S+)$} $out -> p1v] || ![string is double -strict $p1v]} {
        error "p1vx: $name: the bench printed no p1v_dbm:\n$out"
    }
    set res [dict create status ok name $name which $which corner $corner p1v_dbm $p1v edits $edits \
                 points [read_points [file join $dir run points.md]] output $out \
                 date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] md5 $md5 \
                 cpu_s [::p1v::cpu_s] wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    spew [file join $dir result.txt] $res
    puts "p1vx.$name = p1v_dbm [format %.3f $p1v]"
    return $res
}

# ---- jobs ----

proc ::p1vx::read_result {dir} {
    set f [file join $dir result.txt]
    if {![file isfile $f]} { return "" }
    set r [slurp $f]
    if {[catch {dict size $r}] || ![dict exists $r status]} { error "p1vx: $f is garbled" }
    return $r
}

# The jobs, at most `jobs` at once, each a child process of this script that writes its
# result.txt; its output goes to build/p1v_extracted/NAME.out. Returns a dict job -> ok or fail.
proc ::p1vx::pool {names} {
    variable jobs
    variable build
    variable script
    variable done
    set state [dict create]
    set queue $names
    set running [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set n [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [split $n .] kind which
            set arg [expr {$kind eq "an" ? [list --analysis $which] : [list --bench $which]}]
            file mkdir $build
            set ch [open "|[list [info nameofexecutable] $script --ci $::p1vx::ci {*}$arg] 2>@1" r]
            fconfigure $ch -blocking 0
            set log [open [file join $build $n.out] w]
            dict set running $ch [list $n $log]
            fileevent $ch readable [list ::p1vx::pool_read $ch $log]
            puts "p1vx: $n started"
        }
        vwait ::p1vx::done
        lassign $done ch ok
        lassign [dict get $running $ch] n log
        close $log
        dict unset running $ch
        dict set state $n [expr {$ok ? "ok" : "fail"}]
        puts "p1vx: $n [dict get $state $n]"
    }
    return $state
}

proc ::p1vx::pool_read {ch log} {
    puts -nonewline $log [read $ch]
    flush $log
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set ok [expr {![catch {close $ch}]}]
        set ::p1vx::done [list $ch $ok]
    }
}

# ---- the report ----

proc ::p1vx::uw {w} { return [format %.1f [expr {1e6 * $w}]] }
proc ::p1vx::pct {a b} { return [format %.2f [expr {100.0 * $a / $b}]] }
proc ::p1vx::span {vals fmt} {
    set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
    if {[format $fmt $lo] eq [format $fmt $hi]} { return [format $fmt $lo] }
    return "[format $fmt $lo] to [format $fmt $hi]"
}

# The rows of the accounting of one analysis: a dict row -> watts, the pairs' fingers apart
# from the dummies.
proc ::p1vx::losses {x} {
    set g [by_cell [dict get $x places] [dict get $x per]]
    set out [dict create load [dict get $x pl]]
    foreach cls {nmos pmos} {
        set s [sum_groups $g "* $cls pair *"]
        dict set out $cls.fwd [dict get $s p_fwd]
        dict set out $cls.rev [dict get $s p_rev]
        dict set out $cls.j [dict get $s p_j]
        dict set out $cls.charge [expr {[dict get $s p_dev] - [dict get $s p_fwd] - [dict get $s p_rev] - [dict get $s p_j]}]
    }
    set dummy 0.0
    dict for {key v} $g { if {[lindex $key 2] eq "dummy"} { set dummy [expr {$dummy + [dict get $v p_dev]}] } }
    dict set out dummy $dummy
    set bj 0.0
    dict for {k v} [dict get $x bj] { set bj [expr {$bj + [dict get $v p]}] }
    dict set out pnp $bj
    set pw [::tcl::mathop::+ {*}[dict values [dict get $x wiring]]]
    dict set out wiring $pw
    dict set out rest [expr {[dict get $x rest] - $pw}]
    return $out
}

# One cell's figures at an analysis point: step, X and Y over L, the fundamental of X - Y,
# and per class {i_fwd drop od p_dev}; the cell's whole MOS power.
proc ::p1vx::cell_figures {x cell} {
    set g [by_cell [dict get $x places] [dict get $x per]]
    set steps [rf::cell_steps [dict get $x settle ic] [dict get $pcesweep::defaults cells]]
    lassign [dict get $::p1vx::cells $cell] lo
    set vl [expr {$lo eq "vss" ? 0.0 : [dict get $x settle ic [expr {$lo eq "vmid" ? "vmid" : "xdut.$lo"}]]}]
    # measure gives the C_c divider's ratios in this order
    set k [lsearch {p1 p2 p3 n1 n2 n3} $cell]
    set out [dict create step [dict get $steps $cell] \
                 xl [expr {[dict get $x xy x_$cell] - $vl}] yl [expr {[dict get $x xy y_$cell] - $vl}] \
                 swing [expr {[lindex [dict get $x ratios] $k] * [dict get $x rf1]}]]
    foreach cls {nmos pmos} {
        set s [sum_groups $g "$cell $cls pair *"]
        set drop [expr {[dict get $s i_fwd] > 1e-6 ? [dict get $s p_fwd] / [dict get $s i_fwd] : ""}]
        dict set out $cls [dict create i_fwd [dict get $s i_fwd] drop $drop od [dict get $s od_peak] \
                               od_lo [dict get $s od_lo] od_hi [dict get $s od_hi] p_dev [dict get $s p_dev] p_j [dict get $s p_j]]
    }
    set all 0.0
    dict for {key v} $g { if {[lindex $key 0] eq $cell} { set all [expr {$all + [dict get $v p_dev]}] } }
    dict set out mos $all
    return $out
}

proc ::p1vx::report {} {
    variable root
    variable build
    variable corner
    variable ci_what
    cd $root
    set an [dict create]; set bn [dict create]
    foreach b {clean gates_wrong_phase dt} {
        set r [read_result [file join $build an.$b.$corner]]
        if {$r eq "" || [dict get $r status] ne "ok"} { error "p1vx: report: the analysis an.$b.$corner has no result" }
        dict set an $b $r
    }
    foreach b {clean dt} {
        set r [read_result [file join $build bench.$b.$corner]]
        if {$r eq "" || [dict get $r status] ne "ok"} { error "p1vx: report: the bench bench.$b.$corner has no result" }
        dict set bn $b $r
    }
    set c [dict get $an clean]; set w [dict get $an gates_wrong_phase]; set a [dict get $an dt]
    set lc [losses $c]; set lw [losses $w]; set la [losses $a]
    foreach x {c w a} { set pd($x) [dict get [set $x] pdel] }
    set limit -4.0
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set rl [dict get $pcesweep::defaults rl]
    set L {}

    lappend L "# P for 1.0 V on the extracted rectifier at ss_0" ""
    lappend L "Generated by \`tclsh sizing/p1v_extracted.tcl --all\` on $date; do not edit. Its runs, each a job of" \
        "the script in build/p1v_extracted/NAME/: an.clean.ss_0, an.gates_wrong_phase.ss_0 and an.dt.ss_0" \
        "(\`--analysis BLOCK\`, the loss accounting of the sensitivity study's analysis at V_DC = 1.0 V)" \
        "and bench.clean.ss_0 and bench.dt.ss_0 (\`--bench clean|dt\`, the p1v953 bench as CI runs it," \
        "\`tclsh benches/sweep.tcl one ss_0 p1v953 NETLIST DIR benches/guide/ss_0.guide\`), dated in the" \
        "last table. The extracted netlists (Magic's R-C extraction, the sign-off pex output) and the" \
        "p1v953 run folders at ss_0 are those of $ci_what." ""
    lappend L "The block is rect_ldcf as drawn, at ss_0 (mos_ss, res, cap and hbt wcs, 0 C), with the" \
        "substrate PNP of each PMOS p+ terminal added as every RF bench adds it. The row is p_1v: the" \
        "delivered power at which V_DC reaches 1.0 V across 10 kOhm at 953 MHz, at most $limit dBm." ""

    # the row
    set pc [dict get $bn clean p1v_dbm]; set pa [dict get $bn dt p1v_dbm]
    lappend L "## The row" "" "| block | P for 1.0 V (dBm) | against $limit dBm | run |" "|---|---|---|---|"
    lappend L "| rect_ldcf, extracted | [format %.2f [dict get $c pdel_run_dbm]] | [format %+.2f [expr {[dict get $c pdel_run_dbm] - $limit}]] dB (unmet) | p1v953 of the CI run; bench.clean.ss_0 gives [format %.3f $pc] dBm again |"
    lappend L "| gates_wrong_phase fault, extracted | [format %.2f [dict get $w pdel_run_dbm]] | [format %+.2f [expr {[dict get $w pdel_run_dbm] - $limit}]] dB | p1v953 of the CI run |"
    lappend L "| attempt a as a netlist edit of the extracted block | [format %.2f $pa] | [format %+.2f [expr {$pa - $limit}]] dB ([expr {$pa <= $limit ? "met" : "unmet"}]) | bench.dt.ss_0 |" ""

    # the points
    lappend L "## Where the delivered power goes at V_DC = 1.0 V" ""
    lappend L "Each block's point is placed as the study places it on the schematic. The available power is" \
        "interpolated on V_DC between the two points of the block's p1v953 folder that bracket 1.0 V. The" \
        "point is settled by rf::point from the lower one's state, to 0.5% in segments of 160 periods" \
        "under the valid-state rule, and then run for 60 periods with every MOS terminal in series with a" \
        "0 V probe. All figures are means over the last 20 periods. Every wiring node is sampled as well," \
        "so the extracted resistors' dissipation has its own row. The analysis decks run on ngspice's" \
        "default solver, not KLU. With a probe on each terminal of the 216 fingers, KLU took 13 times the" \
        "CPU time of the default solver over one period of an.clean.ss_0's settling deck (a test run of" \
        "each on 2026-12-23, build/p1v_extracted/speed). The charge rows are differences of larger figures, so a few uW either way" \
        "lie within the integration, and a PMOS row comes out below zero." ""
    lappend L "| figure | clean | gates_wrong_phase | attempt a (netlist edit) |" "|---|---|---|---|"
    set row {{label cmd} {
        upvar c c w w a a
        return "| $label | [apply [list x $cmd] $c] | [apply [list x $cmd] $w] | [apply [list x $cmd] $a] |"
    }}
    lappend L [apply $row "bracket of the p1v953 folder, start" {format "%s, %s (%s)" {*}[dict get $x bracket] [dict get $x start]}]
    lappend L [apply $row "available power (dBm)" {format %.3f [dict get $x pav_dbm]}]
    lappend L [apply $row "segments to settle" {dict get $x settle segs}]
    lappend L [apply $row "V_DC (V)" {format %.4f [dict get $x vdc]}]
    lappend L [apply $row "delivered power, mean of v x i (uW)" {format "%.1f (%.3f dBm)" [expr {1e6 * [dict get $x pdel]}] [rf::dbm [dict get $x pdel]]}]
    lappend L [apply $row "P for 1.0 V of the folder's bracket (dBm)" {format %.3f [dict get $x pdel_run_dbm]}]
    lappend L [apply $row "PCE (%)" {format %.2f [expr {100.0 * [dict get $x pl] / [dict get $x pdel]}]}]
    lappend L [apply $row "fundamental of X - Y over that of RFP - RFN" {::p1vx::span [dict get $x ratios] %.3f}]
    lappend L [apply $row "cell steps n1 n2 n3 / p1 p2 p3 (V)" {::p1v::steps_text $x}] ""

    set rows {
        load      "into the load R_L (not a loss)"                "mean of v(vdd)^2 / R_L"
        nmos.fwd  "NMOS channels, forward (96 fingers)"            "\\|ids\\| x \\|v_d - v_s\\| while the finger passes charge from L to X or Y"
        pmos.fwd  "PMOS channels, forward (96 fingers)"            "the same while it passes charge from X or Y to H"
        nmos.rev  "NMOS channels, reverse"                         "the same the other way"
        pmos.rev  "PMOS channels, reverse"                         "the same the other way"
        nmos.j    "NMOS drain and source junctions"                "PSP's junction currents, each times its forward voltage"
        pmos.j    "PMOS drain and source junctions"                "the same"
        nmos.charge "NMOS charge currents"                         "terminal power (sum of v x i of the probes) less channel and junction power"
        pmos.charge "PMOS charge currents"                         "the same"
        dummy     "dummy fingers (24)"                             "their terminal power"
        pnp       "substrate PNPs (216 p+ terminals)"              "i_c v_c + i_b v_b + i_e v_e of each pnpMPA"
        wiring    "wiring resistance (extracted R)"                "(v_1 - v_2)^2 / R of every resistor"
        rest      "rest: MIM series R, C_S drift, integration"     "delivered power less every row above"
    }
    lappend L "| loss | clean (uW) | share | gates_wrong_phase (uW) | share | attempt a (uW) | share | how |" "|---|---|---|---|---|---|---|---|"
    foreach {k label how} $rows {
        lappend L "| $label | [uw [dict get $lc $k]] | [pct [dict get $lc $k] $pd(c)]% | [uw [dict get $lw $k]] | [pct [dict get $lw $k] $pd(w)]% | [uw [dict get $la $k]] | [pct [dict get $la $k] $pd(a)]% | $how |"
    }
    lappend L "| delivered power | [uw $pd(c)] | 100% | [uw $pd(w)] | 100% | [uw $pd(a)] | 100% | mean of v x i at RFP and RFN |" ""
    foreach x {c w a} {
        set k [dict create xy 0.0 rf 0.0 rails 0.0]
        dict for {n v} [dict get [set $x] wiring] {
            set g [expr {[regexp {^m?[xy]_} $n] ? "xy" : ([regexp {^rf[pn]$} $n] ? "rf" : "rails")}]
            dict set k $g [expr {[dict get $k $g] + $v}]
        }
        set wk($x) $k
    }
    lappend L [format "Of the wiring's dissipation the nets of the cells' X and Y and the C_c midpoints take %s, %s and %s uW (clean, gates_wrong_phase, attempt a), the RF inputs %s, %s and %s uW and the DC rails %s, %s and %s uW." \
                   [uw [dict get $wk(c) xy]] [uw [dict get $wk(w) xy]] [uw [dict get $wk(a) xy]] \
                   [uw [dict get $wk(c) rf]] [uw [dict get $wk(w) rf]] [uw [dict get $wk(a) rf]] \
                   [uw [dict get $wk(c) rails]] [uw [dict get $wk(w) rails]] [uw [dict get $wk(a) rails]]] ""

    # the cells
    lappend L "Each cell at the same points. A cell's pair has 16 fingers of each class. Forward current" \
        "is the pair's mean \\|ids\\| while forward, drop its forward channel power over that current, and" \
        "overdrive V_GS - V_th at each finger's peak of forward current (the mean over the fingers), V_th" \
        "from the body-effect fit at ss_0 at the instant's V_sb. X and Y are their means over the window," \
        "taken from the cell's L. Swing is the fundamental of X - Y." ""
    lappend L "| block | cell | step (V) | X, Y over L (V) | swing (V) | NMOS current (uA) | NMOS drop (V) | NMOS overdrive (V) | PMOS current (uA) | PMOS drop (V) | PMOS overdrive (V) | step + drops (V) | cell's MOS (uW) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {b x} [list clean $c gates_wrong_phase $w dt $a] {
        foreach cell {n1 n2 n3 p1 p2 p3} {
            set f [cell_figures $x $cell]
            set sum -
            if {[dict get $f nmos drop] ne "" && [dict get $f pmos drop] ne ""} {
                set sum [format %.3f [expr {[dict get $f step] + [dict get $f nmos drop] + [dict get $f pmos drop]}]]
            }
            set cols {}
            foreach cls {nmos pmos} {
                set d [dict get $f $cls]
                set drop -; set od -
                if {[dict get $d drop] ne ""} {
                    set drop [format %.3f [dict get $d drop]]
                    set od [span [list [dict get $d od_lo] [dict get $d od_hi]] %.3f]
                }
                lappend cols [format %.1f [expr {1e6 * [dict get $d i_fwd]}]] $drop $od
            }
            lappend L "| [expr {$b eq "dt" ? "attempt a" : $b}] | $cell | [format %.3f [dict get $f step]] | [format "%.3f, %.3f" [dict get $f xl] [dict get $f yl]] | [format %.3f [dict get $f swing]] | [join $cols { | }] | $sum | [uw [dict get $f mos]] |"
        }
    }
    lappend L ""
    set fit [dict get $c fit]
    lappend L "The fit at ss_0 (sizing/bodyfit.tcl): NMOS V_th0 [format %.4f [dict get $fit nmos vth0]] V, PMOS [format %.4f [dict get $fit pmos vth0]] V." ""

    lappend L {*}[reasons $c $w $a $lc $lw $la $bn]

    # cost
    lappend L "## Runs" "" "| run | what | date | core-min |" "|---|---|---|---|"
    set tot 0.0
    foreach {n r what} [list an.clean.$corner $c "the clean block's 1.0 V point" an.gates_wrong_phase.$corner $w "the fault's 1.0 V point" \
                            an.dt.$corner $a "attempt a's 1.0 V point, from bench.dt.ss_0's bracket" \
                            bench.clean.$corner [dict get $bn clean] "p1v953 on the clean extracted netlist" \
                            bench.dt.$corner [dict get $bn dt] "p1v953 on attempt a's netlist edit"] {
        lappend L "| $n | $what | [dict get $r date] | [format %.1f [expr {[dict get $r cpu_s] / 60.0}]] |"
        set tot [expr {$tot + [dict get $r cpu_s]}]
    }
    lappend L "" "[format %.1f [expr {$tot / 60.0}]] core-minutes in all (user and system CPU of each job and of the ngspice processes it waited for)." \
        "You can run every job and this report again with \`tclsh sizing/p1v_extracted.tcl --all\` (two ngspice" \
        "processes at a time, \`--jobs N\` for more), or write the report alone from build/p1v_extracted with" \
        "\`--report\`. \`--ci DIR\` names another CI run's folder of netlists and p1v953 folders."
    spew [file join $root sizing results p1v_extracted.md] [join $L \n]\n
    puts "p1vx = sizing/results/p1v_extracted.md written"
}

# The explanation's paragraphs, from the figures of the three analyses and the two benches.
proc ::p1vx::reasons {c w a lc lw la bn} {
    set cells {n1 n2 n3 p1 p2 p3}
    foreach x {c w a} { foreach cell $cells { set f($x,$cell) [cell_figures [set $x] $cell] } }
    set sd {{x cell} { upvar f f; set g $f($x,$cell); expr {[dict get $g step] + [dict get $g nmos drop] + [dict get $g pmos drop]} }}
    set good(c) $cells
    set good(w) [lmap cell $cells { if {[dict get $f(w,$cell) step] < 0} continue; set cell }]
    set bad [lmap cell $cells { if {[dict get $f(w,$cell) step] >= 0} continue; set cell }]
    if {[llength $bad] != 1} { error "p1vx: report: the wrong-phase point has [llength $bad] reversed cells ($bad), the text expects one" }
    set n1 [lindex $bad 0]
    foreach x {c w} {
        set share($x) [lmap cell $good($x) { apply $sd $x $cell }]
        set swing($x) [lmap cell $good($x) { dict get $f($x,$cell) swing }]
        set step($x) [lmap cell $good($x) { dict get $f($x,$cell) step }]
        foreach cls {nmos pmos} {
            set drop($x,$cls) [lmap cell $good($x) { dict get $f($x,$cell) $cls drop }]
            set od($x,$cls) [lmap cell $good($x) { dict get $f($x,$cell) $cls od }]
        }
        set fwd($x) 0.0
        foreach cell $good($x) {
            set g [by_cell [dict get [set $x] places] [dict get [set $x] per]]
            foreach cls {nmos pmos} { set fwd($x) [expr {$fwd($x) + [dict get [sum_groups $g "$cell $cls pair *"] p_fwd]}] }
        }
    }
    set il [expr {[dict get $w vdc] / [dict get $pcesweep::defaults rl]}]
    set fn $f(w,$n1)
    set ndc [expr {-[dict get $fn step] * $il}]
    set pnp_extra [expr {[dict get $lw pnp] - [dict get $lc pnp]}]
    set cost [expr {[dict get $fn mos] + $pnp_extra}]
    set ic [dict get $w bj sub ic]
    set dp [expr {[dict get $w pdel] - [dict get $c pdel]}]
    set ddb [expr {[rf::dbm [dict get $w pdel]] - [rf::dbm [dict get $c pdel]]}]
    set dci [expr {[dict get $w pdel_run_dbm] - [dict get $c pdel_run_dbm]}]
    set L {}
    lappend L "## Why the gates_wrong_phase block needs less power for 1.0 V" ""
    lappend L "A cell's X swings peak to peak by about the fundamental of X - Y, and that swing spans the cell's" \
        "step, the NMOS's drop at the trough and the PMOS's drop at the crest. In every rectifying cell of" \
        "both blocks the step and the two current-weighted drops add up to [span [concat $share(c) $share(w)] %.3f] V, against a" \
        "swing of [span [concat $swing(c) $swing(w)] %.3f] V. Each such cell passes the load's current (about [format %.0f [expr {1e6 * $il}]] uA), so it" \
        "absorbs nearly the same RF power whatever its step, and only the step's part of it reaches the load." ""
    lappend L [format "In the gates_wrong_phase block cell %s stands at %.3f V. Its NMOS are diode-connected on X, and their channels carry no current either way. The load's current crosses the cell from VSS down to C through the forward-biased n+/pwell junctions of those NMOS (%s uW), the PMOS drained from X (%s uW in all for the PMOS pair) and, for %.0f uA, the nwell/substrate junction of cell n2's PMOS, whose body is C (the substrate PNPs take %s uW against %s uW on the clean block). The cell and that junction cost %s uW, of which %s uW is the load's current falling %.3f V, not RF power. Cell %s's NMOS tub has its pwell on VSS and its NBL on C, so its pwell/NBL and NBL/substrate junctions stand forward-biased by the same %.3f V. The extracted netlist has no element for either junction, so these figures hold for the netlist as extracted." \
                   $n1 [dict get $fn step] [uw [dict get $fn nmos p_j]] [uw [dict get $fn pmos p_dev]] \
                   [expr {1e6 * $ic}] [uw [dict get $lw pnp]] [uw [dict get $lc pnp]] [uw $cost] [uw $ndc] [expr {-[dict get $fn step]}] \
                   $n1 [expr {-[dict get $fn step]}]] ""
    set sw [::tcl::mathop::+ {*}$step(w)]
    lappend L [format "The other five cells must therefore make %.3f V, %s V each against %s V in the clean block. With the same swing, a larger step leaves less for the drops: the PMOS drop falls from %s V to %s V, as the PMOS's source stands further above its gate's trough (overdrive at the current peak %s V against %s V), and the NMOS drop from %s V to %s V. The five cells lose %s uW in forward conduction, where the clean block's six lose %s uW." \
                   $sw [span $step(w) %.3f] [span $step(c) %.3f] [span $drop(c,pmos) %.3f] [span $drop(w,pmos) %.3f] \
                   [span $od(w,pmos) %.3f] [span $od(c,pmos) %.3f] [span $drop(c,nmos) %.3f] [span $drop(w,nmos) %.3f] [uw $fwd(w)] [uw $fwd(c)]] ""
    lappend L [format "The saving in forward loss (%s uW) exceeds what the reversed cell costs (%s uW), and the wiring takes %s uW more, so the wrong-phase block delivers %s uW less at 1.0 V, %.2f dB (the CI run's p1v953: %.2f dB)." \
                   [uw [expr {$fwd(c) - $fwd(w)}]] [uw $cost] [uw [expr {[dict get $lw wiring] - [dict get $lc wiring]}]] [uw [expr {-$dp}]] $ddb $dci] \
        "No device works better in the fault. It takes one cell out of the stack and puts the other five at a step where they convert more of their RF share." ""

    # what limits the clean block
    set big [largest [dict remove $lc load]]
    set names {nmos.fwd "NMOS forward conduction" pmos.fwd "PMOS forward conduction" wiring "the wiring" pnp "the substrate PNPs"}
    set bname [expr {[dict exists $names [lindex $big 0]] ? [dict get $names [lindex $big 0]] : [lindex $big 0]}]
    set conv [lmap cell $cells { expr {100.0 * [dict get $f(c,$cell) step] / [apply $sd c $cell]} }]
    set need [expr {100.0 * [dict get $c vdc] ** 2 / [dict get $pcesweep::defaults rl] / [rf::watts -4.0]}]
    lappend L "## What limits the clean drawn block" ""
    lappend L [format "The largest loss is %s, %s%% of the delivered power (%s uW, an.clean.ss_0), then PMOS forward conduction (%s%%) and the wiring (%s%%). At the peak of its current each NMOS finger clears V_th by only %s V, and its current-weighted drop, %s V, is larger than that. The NMOS therefore conduct in saturation. Their current is set by the little overdrive the swing gives against the NMOS V_th of %.3f V at ss_0, and their drop is whatever the swing leaves after the step and the PMOS drop. The PMOS, whose V_th the LDCF body bias lowers, get %s V of overdrive." \
                   $bname [pct [lindex $big 1] [dict get $c pdel]] [uw [lindex $big 1]] [pct [dict get $lc pmos.fwd] [dict get $c pdel]] [pct [dict get $lc wiring] [dict get $c pdel]] \
                   [span $od(c,nmos) %.3f] [span $drop(c,nmos) %.3f] [dict get $c fit nmos vth0] [span $od(c,pmos) %.3f]]
    lappend L [format "A cell's step is %s%% of its step and drops together, so the cells turn only that share of their RF power into output. The block converts %s%% at 1.0 V, where %.1f%% is needed for -4.0 dBm." \
                   [span $conv %.0f] [pct [dict get $c pl] [dict get $c pdel]] $need]
    lappend L "Only more current per volt of NMOS overdrive, or a lower NMOS threshold against the swing, moves the" \
        "largest loss. The wrong-phase block shows a second lever: at this current a cell standing a larger" \
        "step converts more of its RF share, so fewer cells could reach 1.0 V with less loss. No block with fewer" \
        "cells was run here, and fewer cells also lower V_DC at the top of the range." ""
    set chg [expr {[dict get $lc nmos.charge] + [dict get $lc pmos.charge]}]
    lappend L [format "The extracted block reaches 1.0 V at less delivered power than the schematic (%.2f against -2.90 dBm, the sensitivity study's run base.ss_0). The MOS charge currents take %s uW here against 47.2 uW at the study's schematic point (an.base.ss_0), where each device is one model instance of eight fingers. The extraction gives each finger to the model as an instance of its own with its drawn junctions. The wiring's %s uW takes back about half of that difference." \
                   [dict get $c pdel_run_dbm] [uw $chg] [uw [dict get $lc wiring]]] ""

    # attempt a
    set pa [dict get $bn dt p1v_dbm]; set pc [dict get $bn clean p1v_dbm]
    set ca [lmap cell $cells { dict get $f(a,$cell) step }]
    set dra [lmap cell $cells { dict get $f(a,$cell) nmos drop }]
    set oda [lmap cell $cells { dict get $f(a,$cell) nmos od }]
    set rev [lmap cell $cells { if {[dict get $f(a,$cell) step] >= -0.01} continue; set cell }]
    lappend L "## Attempt a on the extracted netlist" ""
    lappend L [format "Attempt a of the study puts each NMOS body at its own gate. Here it is a netlist edit, not a drawn layout. In a copy of the clean extracted netlist the body terminal of each of the %d NMOS fingers of the pairs is moved to its own gate node, as if each device had a tub of its own, and the dummies keep theirs on L. No tub is drawn, so the tub's own pwell/NBL and NBL/substrate junctions are not in the netlist, nor are the pwell/NBL PNP and the n+/pwell/NBL NPN that the study's run dtbj adds on the schematic. Only ss_0 was run." \
                   [dict get $bn dt edits]]
    lappend L [format "The p1v953 bench gives %.2f dBm at ss_0 (bench.dt.ss_0), %+.2f dB against the clean extracted block's %.2f dBm (bench.clean.ss_0, the CI run's figure again), and %.2f dB short of %.1f dBm. On the schematic the study's run dt.ss_0 gave %+.2f dB against its base." \
                   $pa [expr {$pa - $pc}] $pc [expr {$pa + 4.0}] -4.0 -0.53]
    set xla [lmap cell $cells { dict get $f(a,$cell) xl }]
    set xlc [lmap cell $cells { dict get $f(c,$cell) xl }]
    set dpa [lmap cell $cells { dict get $f(a,$cell) pmos drop }]
    lappend L [format "At its own 1.0 V point (an.dt.ss_0) the NMOS drop falls to %s V at %s V of overdrive, and the NMOS forward loss to %s%% of the delivered power (clean %s%%). The cells' X and Y now sit %s V above L, against %s V on the clean block, so the swing's crest passes H by more and the PMOS take most of what the NMOS gave up: PMOS drop %s V, PMOS forward %s%% (clean %s%%). The cells share the rail unequally (steps %s V), %s." \
                   [span $dra %.3f] [span $oda %.3f] [pct [dict get $la nmos.fwd] [dict get $a pdel]] [pct [dict get $lc nmos.fwd] [dict get $c pdel]] \
                   [span $xla %.3f] [span $xlc %.3f] [span $dpa %.3f] [pct [dict get $la pmos.fwd] [dict get $a pdel]] [pct [dict get $lc pmos.fwd] [dict get $c pdel]] \
                   [::p1v::steps_text $a] [expr {[llength $rev] ? "cells [join $rev {, }] reversed" : "none reversed"}]] ""
    return $L
}

# Every job, then the report. Attempt a's analysis starts from the bracket of its own bench,
# so it runs after the others.
proc ::p1vx::main {} {
    variable root
    variable build
    cd $root
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        error "p1vx: PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    set st [pool {bench.dt an.clean an.gates_wrong_phase bench.clean}]
    if {[dict get $st bench.dt] eq "ok"} {
        set st [dict merge $st [pool {an.dt}]]
    } else {
        dict set st an.dt fail
    }
    report
    set bad [lmap n [dict keys $st] { if {[dict get $st $n] eq "ok"} continue; set n }]
    if {[llength $bad]} { error "p1vx: failed: [join $bad {, }] (see [file join $build NAME.out])" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::p1vx::script} {
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {
        set args $::argv
        while {[string match --* [lindex $args 0]] && [lindex $args 0] in {--ci --jobs}} {
            set k [lindex $args 0]; set v [lindex $args 1]; set args [lrange $args 2 end]
            if {$k eq "--ci"} {
                set ::p1vx::ci [file normalize $v]
                set ::p1vx::ci_what "the CI run in $::p1vx::ci"
            }
            if {$k eq "--jobs"} {
                if {![string is integer -strict $v] || $v < 1} { error "p1vx: --jobs takes a count, not '$v'" }
                set ::p1vx::jobs $v
            }
        }
        switch -- [lindex $args 0] {
            --analysis { ::p1vx::analysis [lindex $args 1] }
            --bench    { ::p1vx::bench [lindex $args 1] }
            --report   { ::p1vx::report }
            --all      { ::p1vx::main }
            default    { error "p1vx: usage: tclsh sizing/p1v_extracted.tcl ?--ci DIR? ?--jobs N? --all | --analysis BLOCK | --bench clean|dt | --report" }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
