#!/usr/bin/env tclsh
# pce953 sweeps outside signoff

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib short.tcl]
source [file join $root sizing lib_rect.tcl]

# The block's schematic as one file: rectifier/rect_ldcf.spice with its includes put in place.
proc flat_schematic {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $l -> inc]} {
            set p [file normalize [file join [file dirname $path] $inc]]
            if {![file isfile $p]} { error "sweep: $path includes $inc, which is not there" }
            lappend out [flat_schematic $p]
            continue
        }
        lappend out $l
    }
    return [join $out \n]
}

# One corner: the full sweep (its PNPs one a pair of nets, or one a p+ terminal) or one of the
# short form's benches (with a guide) of netlist in folder dir; writes
# points.md and result.txt there and returns {figures points notes}.
proc one {corner form netlist dir {guide ""}} {
    global root
    # the decks run in dir and include by these paths
    set dir [file normalize $dir]
    set netlist [file normalize $netlist]
    set c ""
    foreach file {signoff/corners.toml benches/crossings.toml} {
        foreach x [::vth_sweep::read_corners [file join $root $file]] {
            if {[dict get $x name] eq $corner} { set c $x }
        }
    }
    if {$c eq ""} { error "sweep: no corner $corner in signoff/corners.toml or benches/crossings.toml" }
    file mkdir $dir
    set h [open [file join $dir header.spice] w]; puts -nonewline $h [::rectsize::header $c $::env(PDK_ROOT)]; close $h
    set e [list netlist $netlist header [file join $dir header.spice] dir $dir]
    set notes {}
    switch -- $form {
        full  { lassign [pcesweep::run_in {} $e] fig pts pnps }
        full-terminal { lassign [pcesweep::run_in {pnp_merge 0} $e] fig pts pnps }
        p1v953 - peak953 - pce953 { lassign [short::run_in $form {} $e [guide::read $guide]] fig pts pnps notes }
        default { error "sweep: no form $form (full, full-terminal, p1v953, peak953 or pce953)" }
    }
    set h [open [file join $dir points.md] w]
    puts $h "# $form points, corner $corner, $pnps p+ terminals with substrate PNPs\n"
    puts -nonewline $h [pcesweep::table $pts]
    foreach n $notes { puts $h "\n$n" }
    close $h
    set h [open [file join $dir result.txt] w]; puts $h [list figures $fig notes $notes]; close $h
    return [list $fig $pts $notes]
}

# The guide: the full sweep of the schematic at every corner, jobs at a time, each a child
# process; then benches/guide/CORNER.guide from each.
proc guide_all {jobs} {
    global root
    set corners [lmap x [::vth_sweep::read_corners [file join $root signoff corners.toml]] { dict get $x name }]
    set md5 [guide::md5 $root]
    set out [file join $root build guide]
    file mkdir $out
    set net [file join $out block.spice]
    set h [open $net w]; puts $h [flat_schematic [file join $root rectifier rect_ldcf.spice]]; close $h
    set todo $corners; set running {}
    while {[llength $todo] || [llength $running]} {
        while {[llength $todo] && [llength $running] < 2 * $jobs} {
            set c [lindex $todo 0]; set todo [lrange $todo 1 end]
            set ch [open |[list [info nameofexecutable] [info script] guide-one $c $net [file join $out $c] 2>@1] r]
            lappend running $ch $c
            puts "sweep: guide $c started"
        }
        set ch [lindex $running 0]; set c [lindex $running 1]
        set log [read $ch]
        if {[catch {close $ch} err]} { error "sweep: guide $c failed: $log $err" }
        set running [lrange $running 2 end]
        puts "sweep: guide $c done"
    }
    # a source changed while the sweeps ran would leave guides of no one tree
    if {[guide::md5 $root] ne $md5} { error "sweep: the guide's sources changed while it ran; run make guide again" }
    write_guides $corners $md5
}

# The guide files from the sweeps' points in build/guide.
proc write_guides {corners md5} {
    global root
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    foreach c $corners {
        set h [open [file join $root build guide $c pts.txt]]; set pts [read $h]; close $h
        guide::write [file join $root benches guide $c.guide] $c $md5 "make guide, $date" \
            [dict get $pcesweep::defaults rails] $pts
    }
    puts "sweep: [llength $corners] guides written to benches/guide"
}

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
if {[catch {
    switch -- [lindex $argv 0] {
        guide {
            # nproc honours OMP_NUM_THREADS, which this script sets to 1 for ngspice
            set jobs [expr {[lindex $argv 1] eq "--jobs" ? [lindex $argv 2] : [exec env -u OMP_NUM_THREADS nproc]}]
            guide_all $jobs
        }
        guide-one {
            lassign $argv - c net dir
            lassign [one $c full $net $dir] fig pts
            set h [open [file join $dir pts.txt] w]; puts $h [lmap q $pts { dict filter $q key pav_dbm pdel_dbm vdc pce_pct ic }]; close $h
        }
        one {
            lassign $argv - c form net dir g
            lassign [one $c $form $net $dir $g] fig pts notes
            dict for {k v} $fig { puts [format "%s = %.6g" $k $v] }
            foreach n $notes { puts stderr "pce953: $n" }
        }
        default { error "usage: tclsh benches/sweep.tcl guide ?--jobs N? | one CORNER full|full-terminal|p1v953|peak953|pce953 NETLIST DIR ?GUIDE?" }
    }
} msg]} {
    puts stderr $msg
    exit 1
}
