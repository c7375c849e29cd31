#!/usr/bin/env tclsh
# rect_ldcf's figures table

package require json

namespace eval rectable {
    # the user guide's rows, in its order
    variable rows {pce_peak p_1v span_25 pdel_agree pout_agree source_check}
    variable begin "<!-- rectable: begin -->"
    variable end "<!-- rectable: end -->"
}

# The corner names of a corners file, in its order.
proc rectable::corners {path} {
    set f [open $path]; set text [read $f]; close $f
    set names [regexp -all -inline -line {^\s*name\s*=\s*"([^"]+)"} $text]
    set out {}
    foreach {- n} $names { lappend out $n }
    if {![llength $out]} { error "rectable: $path names no corner" }
    return $out
}

# A signoff report's spec rows: row -> {limit SENSE BOUND unit UNIT worst VALUE where CORNER}.
proc rectable::report {path} {
    set f [open $path]; set text [read $f]; close $f
    if {[catch {json::json2dict $text} r]} { error "rectable: $path is not a JSON report: $r" }
    if {![dict exists $r checks spec items]} { error "rectable: $path holds no spec check" }
    set out [dict create]
    foreach item [dict get $r checks spec items] {
        if {![dict exists $item name] || ![dict exists $item text]} { error "rectable: $path has a spec item without name or text" }
        set text [dict get $item text]
        if {![regexp {^(\S+) (\S+) \(at (most|least) (\S+)\) at (\S+);} $text -> value unit sense bound where]} continue
        if {![string is double -strict $value] || ![string is double -strict $bound]} {
            error "rectable: $path, row [dict get $item name]: can't read \"$text\""
        }
        dict set out [dict get $item name] [dict create limit $sense bound $bound unit $unit worst $value where $where]
    }
    return $out
}

# A values.csv of signoff: row -> corner -> value, for the given netlist kind.
proc rectable::values {path kind} {
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "rectable: $path does not start with signoff's values header" }
    set out [dict create]
    foreach l [lrange $lines 1 end] {
        set cols [split $l ,]
        if {[llength $cols] != 5} { error "rectable: $path: can't read \"$l\"" }
        lassign $cols row where value unit netlist
        if {$netlist ne $kind} continue
        if {![string is double -strict $value]} { error "rectable: $path: row $row at $where has no number (\"$value\")" }
        dict set out $row $where $value
    }
    return $out
}

# The worst corner of one row: the greatest value under an upper bound, the least over a lower.
proc rectable::worst {byc sense} {
    set best ""
    dict for {c v} $byc {
        if {$best eq "" || ($sense eq "most" ? $v > [lindex $best 1] : $v < [lindex $best 1])} { set best [list $c $v] }
    }
    return $best
}

# Margin to the bound, positive where the row is met.
proc rectable::margin {value sense bound} {
    return [expr {$sense eq "most" ? $bound - $value : $value - $bound}]
}

# A value and its margin, a miss marked.
proc rectable::cell {v m} {
    return "[fmt $v] ([expr {$m < 0 ? "" : "+"}][fmt $m][expr {$m < 0 ? ", missed" : ""}])"
}

proc rectable::fmt {v} {
    if {abs($v) >= 0.1 || $v == 0} { return [format %.2f $v] }
    return [format %.2g $v]
}

# The table: every row at every corner, extracted with its margin, schematic beside it. runs is
# {label reportpath valuespath} for the extracted block, sch {label valuespath} or empty.
proc rectable::table {corners ext sch} {
    variable rows
    lassign $ext elabel ereport evalues
    set rep [report $ereport]
    set ev [values $evalues layout]
    set sv {}
    if {[llength $sch]} { lassign $sch slabel svalues; set sv [values $svalues schematic] }

    # check every row and corner is there, and the report's worst is the values' worst
    foreach row $rows {
        if {![dict exists $rep $row]} { error "rectable: the report $ereport has no row $row" }
        foreach c $corners {
            if {![dict exists $ev $row $c]} { error "rectable: $evalues has no $row at $c" }
            if {[llength $sch] && ![dict exists $sv $row $c]} { error "rectable: $svalues has no $row at $c" }
        }
        set r [dict get $rep $row]
        lassign [worst [dict get $ev $row] [dict get $r limit]] wc wv
        if {$wc ne [dict get $r where] || abs($wv - [dict get $r worst]) > 1e-6 * max(1.0, abs($wv))} {
            error "rectable: $row: the report's worst is [dict get $r worst] at [dict get $r where], the values' $wv at $wc"
        }
    }

    # the header: a column a row, each value with its margin, the schematic's beside it
    set head "| corner |"
    set rule "|---|"
    foreach row $rows {
        set r [dict get $rep $row]
        append head " $row, [dict get $r unit] (margin to at [dict get $r limit] [dict get $r bound]) |"
        append rule "---|"
        if {[llength $sch]} { append head " schematic |"; append rule "---|" }
    }
    set out "$head\n$rule\n"
    foreach c $corners {
        set line "| $c |"
        foreach row $rows {
            set r [dict get $rep $row]
            set v [dict get $ev $row $c]
            append line " [cell $v [margin $v [dict get $r limit] [dict get $r bound]]] |"
            if {[llength $sch]} { append line " [fmt [dict get $sv $row $c]] |" }
        }
        append out "$line\n"
    }
    set line "| worst |"
    foreach row $rows {
        set r [dict get $rep $row]
        set m [margin [dict get $r worst] [dict get $r limit] [dict get $r bound]]
        append line " [cell [dict get $r worst] $m] at [dict get $r where] |"
        if {[llength $sch]} {
            lassign [worst [dict get $sv $row] [dict get $r limit]] wc wv
            append line " [fmt $wv] at $wc |"
        }
    }
    append out "$line\n\nExtracted: $elabel."
    if {[llength $sch]} { append out " Schematic: $slabel." }
    return "$out\n"
}

# Replace the generated part of a document between its two marker lines.
proc rectable::splice {doc text} {
    variable begin
    variable end
    set f [open $doc]; set old [read $f]; close $f
    set a [string first $begin $old]
    set b [string first $end $old]
    if {$a < 0 || $b < $a} { error "rectable: $doc has no \"$begin\" ... \"$end\" section" }
    set note "<!-- generated by tclsh docs/rectable.tcl; do not edit -->"
    set new "[string range $old 0 [expr {$a + [string length $begin] - 1}]]\n$note\n$text[string range $old $b end]"
    set f [open $doc w]; puts -nonewline $f $new; close $f
}

proc rectable::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set usage "usage: tclsh docs/rectable.tcl ?--write DOC? EXT_LABEL EXT_REPORT EXT_VALUES ?SCH_LABEL SCH_VALUES?"
    set doc ""
    if {[lindex $argv 0] eq "--write"} { set doc [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {[llength $argv] ni {3 5}} { error $usage }
    set text [table [corners [file join $root signoff corners.toml]] [lrange $argv 0 2] [lrange $argv 3 4]]
    if {$doc eq ""} { puts -nonewline $text } else { splice $doc $text; puts "rectable: $doc written" }
}

if {[info exists argv0] && [file tail $argv0] eq "rectable.tcl"} {
    if {[catch {rectable::main $argv} msg]} { puts stderr $msg; exit 1 }
}
