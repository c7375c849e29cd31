#!/usr/bin/env tclsh
# RF feed resistance

# The resistance from a port to each cap_cmim terminal on its net in an extracted netlist
# (Magic's R network of the net's pieces NET__*), by nodal analysis; prints the largest.
#   tclsh benches/feedr.tcl NETLIST NET

namespace eval feedr {}

# The R network of net (resistors between the net's node and its pieces) and the pieces that
# a cap_cmim touches: {resistors terminals}. A resistor line without three fields and a value,
# or a value that is not a positive number, is an error.
proc feedr::read {path net} {
    if {![file isfile $path]} { error "feedr: there is no netlist $path" }
    set f [open $path]; set lines [split [::read $f] \n]; close $f
    set mine [list apply {{net n} { expr {$n eq $net || [string match ${net}__* $n]} }} $net]
    set rs {}; set terms [dict create]
    set k 0
    foreach l $lines {
        incr k
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        switch -glob -nocase -- [lindex $w 0] {
            R* {
                if {[llength $w] < 4} { error "feedr: $path:$k: a resistor without two nodes and a value" }
                lassign $w - a b v
                if {![{*}$mine $a] || ![{*}$mine $b]} continue
                if {![string is double -strict $v] || $v <= 0} { error "feedr: $path:$k: resistance '$v' is not a positive number" }
                lappend rs [list $a $b $v]
            }
            X* {
                if {[lsearch -exact $w cap_cmim] < 0} continue
                foreach n [lrange $w 1 2] { if {[{*}$mine $n]} { dict set terms $n 1 } }
            }
        }
    }
    if {![llength $rs]} { error "feedr: no resistor of net $net in $path" }
    if {![dict size $terms]} { error "feedr: no cap_cmim on net $net in $path" }
    return [list $rs [dict keys $terms]]
}

# The resistance from node ref to each node of terms: Gaussian elimination of the network's
# conductance matrix with ref grounded. A terminal that no resistor reaches is an error.
proc feedr::resistances {rs ref terms} {
    set nodes [dict create]
    foreach r $rs { lassign $r a b; dict set nodes $a 1; dict set nodes $b 1 }
    if {![dict exists $nodes $ref]} { error "feedr: no resistor touches the port $ref" }
    set idx [dict create]; set n 0
    foreach nd [dict keys $nodes] { if {$nd ne $ref} { dict set idx $nd $n; incr n } }
    foreach t $terms { if {$t ne $ref && ![dict exists $idx $t]} { error "feedr: no resistor reaches $t" } }
    for {set i 0} {$i < $n} {incr i} { set G($i) [lrepeat $n 0.0] }
    foreach r $rs {
        lassign $r a b v
        set g [expr {1.0 / $v}]
        foreach {u w} [list $a $b $b $a] {
            if {$u eq $ref} continue
            set i [dict get $idx $u]
            lset G($i) $i [expr {[lindex $G($i) $i] + $g}]
            if {$w ne $ref} { set j [dict get $idx $w]; lset G($i) $j [expr {[lindex $G($i) $j] - $g}] }
        }
    }
    set out [dict create]
    foreach t $terms {
        if {$t eq $ref} { dict set out $t 0.0; continue }
        # solve G x = e_t: x(t) is the resistance from ref to t
        for {set i 0} {$i < $n} {incr i} { set A($i) [concat $G($i) [expr {$i == [dict get $idx $t] ? 1.0 : 0.0}]] }
        for {set c 0} {$c < $n} {incr c} {
            set pv $c
            for {set i $c} {$i < $n} {incr i} { if {abs([lindex $A($i) $c]) > abs([lindex $A($pv) $c])} { set pv $i } }
            if {abs([lindex $A($pv) $c]) < 1e-300} { error "feedr: the network is not connected to the port" }
            set tmp $A($c); set A($c) $A($pv); set A($pv) $tmp
            for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
                set m [expr {[lindex $A($i) $c] / [lindex $A($c) $c]}]
                if {$m == 0.0} continue
                set row $A($i)
                for {set j $c} {$j <= $n} {incr j} { lset row $j [expr {[lindex $row $j] - $m * [lindex $A($c) $j]}] }
                set A($i) $row
            }
        }
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            set s [lindex $A($i) $n]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $A($i) $j] * $x($j)}] }
            set x($i) [expr {$s / [lindex $A($i) $i]}]
        }
        dict set out $t $x([dict get $idx $t])
    }
    return $out
}

# The largest of a dict's values and its key: {key value}.
proc feedr::worst {d} {
    set k ""; set w ""
    dict for {n v} $d { if {$w eq "" || $v > $w} { set k $n; set w $v } }
    return [list $k $w]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 2} { error "usage: tclsh benches/feedr.tcl NETLIST NET" }
        lassign $argv path net
        lassign [feedr::read $path $net] rs terms
        set r [feedr::resistances $rs $net $terms]
        lassign [feedr::worst $r] at w
        puts [format "feed_%s_ohm = %.4g (%d cap terminals, largest at %s)" [string tolower $net] $w [llength $terms] $at]
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
