#!/usr/bin/env tclsh
# Rectifier corner crossings

source [file join [file dirname [info script]] .. docs rectable.tcl]

namespace eval crossings {
    variable benches {p1v953 peak953 pce953}
    variable rows {p_1v pce_peak span_25 pdel_agree_p1v pdel_agree_peak pdel_agree pout_agree_p1v pout_agree_peak pout_agree}
    variable begin "<!-- crossings: begin -->"
    variable end "<!-- crossings: end -->"
}

# The [[spec]] rows of a limits file: name -> {bench B figure F sense most|least bound X unit U}.
proc crossings::limits {path} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[} \x02] $block] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} { error "crossings: $path: a spec row without a name" }
        if {![regexp -line {^figure\s*=\s*"([^".]+)\.([^"]+)"} $block -> bench figure]} { error "crossings: $path: row $name has no figure" }
        set unit ""
        regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
        if {[regexp -line {^max\s*=\s*(\S+)} $block -> bound]} {
            set sense most
        } elseif {[regexp -line {^min\s*=\s*(\S+)} $block -> bound]} {
            set sense least
        } else {
            continue
        }
        dict set out $name [dict create bench $bench figure $figure sense $sense bound $bound unit $unit]
    }
    return $out
}

# A bench's printed figures: "name = value" lines; anything else it printed is not a figure.
proc crossings::figures {text} {
    set out [dict create]
    foreach l [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $l -> k v]} {
            if {![string is double -strict $v]} { error "crossings: figure $k is no number (\"$v\")" }
            dict set out $k $v
        }
    }
    return $out
}

# The table and the misses: results is corner -> bench -> figures, guides corner -> guide.
proc crossings::table {results guides lim} {
    variable rows
    foreach row $rows {
        if {![dict exists $lim $row]} { error "crossings: the limits have no row $row" }
    }
    set head "| corner | guide |"
    set rule "|---|---|"
    foreach row $rows {
        set l [dict get $lim $row]
        append head " $row, [dict get $l unit] (at [dict get $l sense] [dict get $l bound]) |"
        append rule "---|"
    }
    set out "$head\n$rule\n"
    set misses {}
    dict for {corner byb} $results {
        set line "| $corner | [dict get $guides $corner] |"
        foreach row $rows {
            set l [dict get $lim $row]
            set b [dict get $l bench]; set fig [dict get $l figure]
            if {![dict exists $byb $b $fig]} { error "crossings: $corner: $b printed no $fig" }
            set v [dict get $byb $b $fig]
            set m [rectable::margin $v [dict get $l sense] [dict get $l bound]]
            append line [format " %s (%s%s) |" [rectable::fmt $v] [expr {$m < 0 ? "" : "+"}] [rectable::fmt $m]]
            if {$m < 0} { lappend misses [list $corner $row $v [dict get $l unit] [dict get $l sense] [dict get $l bound]] }
        }
        append out "$line\n"
    }
    return [list $out $misses]
}

# Replace the generated part of a document between its two marker lines.
proc crossings::splice {doc text} {
    variable begin
    variable end
    set f [open $doc]; set old [read $f]; close $f
    set a [string first $begin $old]
    set b [string first $end $old]
    if {$a < 0 || $b < $a} { error "crossings: $doc has no \"$begin\" ... \"$end\" section" }
    set new "[string range $old 0 [expr {$a + [string length $begin] - 1}]]\n$text[string range $old $b end]"
    set f [open $doc w]; puts -nonewline $f $new; close $f
}

# The crossing corners of a corners file: name -> the locked corner whose guide it takes.
proc crossings::corners {path} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} { error "crossings: $path: a corner without a name" }
        if {![regexp -line {^guide\s*=\s*"([^"]+)"} $block -> g]} { error "crossings: corner $name names no guide" }
        dict set out $name $g
    }
    if {![dict size $out]} { error "crossings: $path holds no corner" }
    return $out
}

# Every crossing corner's three benches, jobs at a time, each a child sweep.tcl process.
proc crossings::run {root netlist out jobs} {
    variable benches
    set todo {}
    set guides [corners [file join $root benches crossings.toml]]
    dict for {name g} $guides {
        foreach b $benches { lappend todo [list $name $b $g] }
    }
    set results [dict create]
    set running {}
    set failed {}
    while {[llength $todo] || [llength $running]} {
        while {[llength $todo] && [llength $running] < $jobs} {
            lassign [lindex $todo 0] name b g
            set todo [lrange $todo 1 end]
            set dir [file join $out $name $b]
            file mkdir $dir
            set cmd [list [info nameofexecutable] [file join $root benches sweep.tcl] one $name $b $netlist $dir \
                         [file join $root benches guide $g.guide]]
            set ch [open |[list {*}$cmd 2>@1] r]
            lappend running [list $ch $name $b [clock seconds]]
            puts "crossings: $name $b started"
        }
        lassign [lindex $running 0] ch name b t0
        set running [lrange $running 1 end]
        set text [read $ch]
        if {[catch {close $ch} err]} {
            lappend failed "$name $b: [string trim $text] $err"
            puts "crossings: $name $b FAILED"
            continue
        }
        dict set results $name $b [figures $text]
        puts "crossings: $name $b done, [expr {[clock seconds] - $t0}] s"
    }
    if {[llength $failed]} { error "crossings: [llength $failed] runs failed:\n[join $failed \n]" }
    return [list $results $guides]
}

proc crossings::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set usage "usage: tclsh benches/crossings.tcl NETLIST ?--jobs N? ?--write DOC? ?--from TEXT?"
    if {![llength $argv]} { error $usage }
    set netlist [file normalize [lindex $argv 0]]
    if {![file isfile $netlist]} { error "crossings: there is no netlist $netlist" }
    set jobs [exec env -u OMP_NUM_THREADS nproc]
    set doc ""
    set from "the extracted netlist of `signoff run signoff/rectifier.toml`"
    foreach {k v} [lrange $argv 1 end] {
        switch -- $k {
            --jobs { set jobs $v }
            --write { set doc $v }
            --from { set from $v }
            default { error $usage }
        }
    }
    lassign [run $root $netlist [file join $root build crossings] $jobs] results guides
    lassign [table $results $guides [limits [file join $root signoff rectifier.limits.toml]]] text misses
    set date [clock format [clock seconds] -format "%Y-%m-%d, %H:%M UTC" -gmt 1]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set text "Generated by `tclsh benches/crossings.tcl` ($date, commit $commit, on $from); do not edit.\n\n$text"
    if {[llength $misses]} {
        append text "\nMissed at a crossing:\n\n"
        foreach m $misses {
            lassign $m c row v unit sense bound
            append text "- $row at $c: [rectable::fmt $v] $unit against at $sense $bound\n"
        }
    } else {
        append text "\nEvery row of the table is met at every crossing.\n"
    }
    if {$doc eq ""} { puts -nonewline $text } else { splice $doc $text; puts "crossings: $doc written" }
}

set ::env(PDK) ihp-sg13g2
if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[catch {crossings::main $argv} msg]} { puts stderr $msg; exit 1 }
}
