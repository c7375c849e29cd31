# Tests of the MIM arrays: the parameter checks of impkit::cmim_array (a value just under each
# rule it checks is refused naming the rule, one on it draws clean in the kit's Magic DRC; an
# unknown key, text, Inf and NaN are refused), the array Magic extracts from it, the sizes that
# the cells, their schematics and the cmim bench share, and the cmim bench itself, run in
# ngspice on netlists written here from the schematics (a unit missing, a capacitor added
# past the row's limit and under it, each array the worse in turn, a cell missing, a garbled
# line). Run by tests/magic.tcl.

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "cap.test runs inside Magic through tests/magic.tcl"
}

namespace eval ::cap_test {
    variable scratch 0
    variable dir [file join $::impkit_test::root build tests cap]
    file mkdir $dir
}

# Draw an array into a fresh scratch cell; "ok" when it drew.
proc cap_draws {p} {
    incr ::cap_test::scratch
    impkit::cell_begin cap_scratch_$::cap_test::scratch
    impkit::cmim_array $p
    return ok
}

# The error message of an array that must not draw.
proc cap_refused {p} {
    incr ::cap_test::scratch
    impkit::cell_begin cap_scratch_$::cap_test::scratch
    if {[catch {impkit::cmim_array $p} msg]} { return $msg }
    return "drew, not refused"
}

# The kit's Magic DRC over the cell just drawn: the rules it flags, none when clean.
proc cap_drc {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set why {}
    foreach {w boxes} [magic::drc listall why] { lappend why $w }
    return [lsort -unique $why]
}

# Draw an array with its ports as the cells label them, extract it into the test folder, and
# read the netlist back: the subckt's ports and, for each device line, its model and its w and
# l. A line of a kind not known here is an error, so the test fails.
proc cap_extracted {name p} {
    impkit::cell_begin $name
    set ports [impkit::cmim_array $p]
    impkit::port_on PLUS m6 [dict get $ports PLUS] 1
    impkit::port_on MINUS m5 [dict get $ports MINUS] 2
    set here [pwd]
    cd $::cap_test::dir
    file delete $name.ext $name.spice
    try {
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o $name.spice
    } finally {
        cd $here
    }
    set f [open [file join $::cap_test::dir $name.spice]]
    set sub {}; set devs {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match -nocase .ends* $line]} continue
        if {[string match -nocase .subckt* $line]} { set sub [lrange $line 2 end]; continue }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (.*)$} $line -> a b model rest]} {
            close $f
            error "$name.spice: unparsed line: $line"
        }
        set w ""; set l ""
        regexp {\mw=(\S+)} $rest -> w
        regexp {\ml=(\S+)} $rest -> l
        lappend devs [list $a $b $model $w $l]
    }
    close $f
    return [list subckt $sub devices [lsort -unique $devs] count [llength $devs]]
}

# --- parameter checks: MIM.a (each side), MIM.f and MIM.g (a unit's area), MIM.b (space) ---

test cap-w-under "w or l just under MIM.a" -body {
    list [cap_refused {w 1.135 l 2.0}] [cap_refused {w 2.0 l 1.135}]
} -result {{impkit::cmim_array: parameter w = 1.135 is under rule MIM.a (1.14 um)}\
           {impkit::cmim_array: parameter l = 1.135 is under rule MIM.a (1.14 um)}}

# 1.14 x 1.14 is 1.2996 um2, under MIM.f; no grid pair of sides both on MIM.a makes 1.30 exactly,
# so the area's case on the rule is the least area over it, 1.14 x 1.145
test cap-area-under "a unit on MIM.a both ways is under MIM.f's area" -body {
    cap_refused {w 1.14 l 1.14}
} -result {impkit::cmim_array: unit area w l = 1.2996 um2 is under rule MIM.f (1.30 um2)}

test cap-w-on-drc "w on MIM.a, l one grid step over it (area over MIM.f), one unit and 2 x 2, draw clean" -body {
    list [cap_draws {w 1.14 l 1.145}] [cap_drc] \
         [cap_draws {w 1.145 l 1.14 rows 2 cols 2}] [cap_drc]
} -result {ok {} ok {}}

test cap-area-over "a unit one grid step over MIM.g's area" -body {
    list [cap_refused {w 75.0 l 75.005}] [cap_refused {w 75.005 l 75.0}]
} -result {{impkit::cmim_array: unit area w l = 5625.375 um2 is over rule MIM.g (5625.0 um2)}\
           {impkit::cmim_array: unit area w l = 5625.375 um2 is over rule MIM.g (5625.0 um2)}}

test cap-area-on-drc "a unit on MIM.g's area (75 x 75 um) draws clean" -body {
    list [cap_draws {w 75.0 l 75.0}] [cap_drc]
} -result {ok {}}

test cap-space-under "space just under MIM.b" -body {
    cap_refused {rows 2 cols 2 space 0.595}
} -result {impkit::cmim_array: parameter space = 0.595 is under rule MIM.b (0.6 um)}

test cap-space-on-drc "space on MIM.b draws clean, in rows, in columns and both" -body {
    set out {}
    foreach q {{rows 3 cols 1} {rows 1 cols 3} {rows 2 cols 3}} {
        lappend out [cap_draws [dict merge {w 5.0 l 4.0 space 0.6} $q]] [cap_drc]
    }
    set out
} -result {ok {} ok {} ok {}}

test cap-count-under "rows or cols under one" -body {
    list [cap_refused {rows 0}] [cap_refused {cols -1}]
} -result {{impkit::cmim_array: parameter rows = 0 must be at least 1}\
           {impkit::cmim_array: parameter cols = -1 must be at least 1}}

test cap-grid "off-grid sides and space refused naming the 5 nm grid" -body {
    lmap q {{w 12.8625} {l 12.002} {space 0.6025}} { cap_refused $q }
} -result {{impkit::cmim_array: parameter w = 12.8625 is off the 5 nm grid}\
           {impkit::cmim_array: parameter l = 12.002 is off the 5 nm grid}\
           {impkit::cmim_array: parameter space = 0.6025 is off the 5 nm grid}}

# a guard ring (with its pwell block) would make the kit read each unit as a cap_rfcmim
test cap-unknown "unknown keys refused naming the key, guard among them" -body {
    list [cap_refused {guard 1}] [cap_refused {wdith 12.86}]
} -match regexp -result {^\{[^\}]*unknown parameter 'guard'[^\}]*\} \{[^\}]*unknown parameter 'wdith'[^\}]*\}$}

test cap-garbled "text where a number goes" -body {
    lmap q {{w 12.8x6} {l {}} {space wide} {rows 2.0} {cols two}} { cap_refused $q }
} -result {{impkit::cmim_array: parameter w = '12.8x6' is not a number}\
           {impkit::cmim_array: parameter l = '' is not a number}\
           {impkit::cmim_array: parameter space = 'wide' is not a number}\
           {impkit::cmim_array: parameter rows = '2.0' is not an integer}\
           {impkit::cmim_array: parameter cols = 'two' is not a number}}

test cap-nonfinite "Inf and NaN refused naming the parameter" -body {
    lmap q {{w Inf} {l NaN} {space -Inf}} { cap_refused $q }
} -match regexp -result {^\{[^\}]*parameter w\M[^\}]*\} \{[^\}]*parameter l\M[^\}]*\} \{[^\}]*parameter space\M[^\}]*\}$}

test cap-odd "an odd-length dict" -body {
    cap_refused {rows 2 cols}
} -match glob -result {*parameters must be a dict of key value pairs*}

# --- what Magic extracts from an array ---

test cap-extract "2 x 3 units extract as 6 cap_cmim of the unit's size, top plate PLUS first" -body {
    cap_extracted cap_2x3 {rows 2 cols 3 w 5.0 l 4.0}
} -result {subckt {PLUS MINUS} devices {{PLUS MINUS cap_cmim 5u 4u}} count 6}

test cap-extract-one "one unit extracts as one cap_cmim" -body {
    cap_extracted cap_1x1 {w 12.86 l 12.86}
} -result {subckt {PLUS MINUS} devices {{PLUS MINUS cap_cmim 12.86u 12.86u}} count 1}

# --- the sizes that cells/sizes.tcl, the schematics and benches/cmim.sp share ---

# The bench's .csparam values, and for each array in cells/sizes.tcl and its schematic: the unit
# count and the sides (the schematic's as written, in um, each unit line alike).
proc cap_shared {} {
    set f [open [file join $::impkit_test::root benches cmim.sp]]
    set bench {}
    foreach {all k v} [regexp -all -inline -line {^\.csparam\s+(\w+)\s*=\s*(\S+)\s*$} [read $f]] {
        dict set bench $k $v
    }
    close $f
    source [file join $::impkit_test::root cells sizes.tcl]
    set out [list bench $bench]
    foreach cell {cmim_cc cmim_ccs cmim_cs} {
        set s [dict get $impkit_sizes $cell]
        set f [open [file join $::impkit_test::root cells $cell.spice]]
        set units [regexp -all -inline -line {^XC\S+ PLUS MINUS cap_cmim w=(\S+)u l=(\S+)u$} [read $f]]
        close $f
        set sides [lsort -unique [lmap {all w l} $units { list $w $l }]]
        lappend out $cell [list sizes [list [expr {[dict get $s rows] * [dict get $s cols]}] \
                                         [dict get $s w] [dict get $s l]] \
                                schematic [list [expr {[llength $units] / 3}] {*}[join $sides]]]
    }
    return $out
}

test cap-shared "one square unit for the three arrays, the same in sizes.tcl, the schematics and the bench" -body {
    set s [cap_shared]
    set b [dict get $s bench]
    set out {}
    foreach {cell n} {cmim_cc n_cc cmim_ccs n_ccs cmim_cs n_cs} {
        set want [list [dict get $b $n] [dict get $b unit_w] [dict get $b unit_l]]
        lappend out [expr {[dict get $s $cell sizes] eq $want}] \
                    [expr {[dict get $s $cell schematic] eq $want}]
    }
    lappend out [expr {[dict get $b unit_w] == [dict get $b unit_l]}]
} -result {1 1 1 1 1 1 1}

test cap-unit-value "one unit's C by the kit's formula, and each array's first-cut value" -body {
    source [file join $::impkit_test::root cells sizes.tcl]
    set out [list [format %.3f [impkit::cmim_unit_ff 12.86 12.86]]]
    foreach cell {cmim_cc cmim_ccs cmim_cs} {
        set s [dict get $impkit_sizes $cell]
        lappend out [format %.3f [expr {[dict get $s rows] * [dict get $s cols] \
            * [impkit::cmim_unit_ff [dict get $s w] [dict get $s l]] / 1000.0}]]
    }
    set out
} -result {250.127 1.001 2.001 8.004}

# --- the cmim bench in ngspice ---

# The row's limit, read from the locked limits file.
proc cap_limit {} {
    set f [open [file join $::impkit_test::root signoff primitives.limits.toml]]
    set t [read $f]
    close $f
    if {![regexp {name = "cmim_value"[^\[]*?\nmax = ([0-9.]+)} $t -> max]} {
        error "no max for cmim_value in signoff/primitives.limits.toml"
    }
    return $max
}

# A schematic's text, changed: drop the last unit, or add a capacitor of pct percent of the
# design value (count times one unit by the kit's formula) across the ports.
proc cap_netlist {cell {change ""} {pct 0}} {
    set f [open [file join $::impkit_test::root cells $cell.spice]]
    set lines [split [string trimright [read $f]] \n]
    close $f
    set units [llength [lsearch -all -regexp $lines {^XC}]]
    if {![regexp -line {^XC\S+ PLUS MINUS cap_cmim w=(\S+)u l=(\S+)u$} [join $lines \n] -> w l]} {
        error "cap_netlist: no unit line in cells/$cell.spice"
    }
    switch -- $change {
        "" {}
        drop {
            set i [lindex [lsearch -all -regexp $lines {^XC}] end]
            set lines [lreplace $lines $i $i]
        }
        add {
            set c [expr {$units * [impkit::cmim_unit_ff $w $l] * $pct / 100.0}]
            set lines [linsert $lines end-1 "Cadd PLUS MINUS [format %.6g $c]f"]
        }
        default { error "cap_netlist: change '$change' is not drop or add" }
    }
    return [join $lines \n]\n
}

# Run benches/cmim.sp in ngspice on the netlist text given, in its own folder with the kit's
# .spiceinit, the kit's typical MIM models included as signoff includes them. Returns
# {status figures}: ngspice's exit status and the "name = number" lines it printed.
proc cap_bench {case netlist} {
    set d [file join $::cap_test::dir bench $case]
    file delete -force $d
    file mkdir $d
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy -force [file join $kit .spiceinit] $d
    set f [open [file join $::impkit_test::root benches cmim.sp]]
    set deck [split [read $f] \n]
    close $f
    set f [open [file join $d run.sp] w]
    puts $f [lindex $deck 0]
    puts $f ".lib [file join $kit models cornerCAP.lib] cap_typ"
    puts $f $netlist
    puts $f [join [lrange $deck 1 end] \n]
    close $f
    set here [pwd]
    cd $d
    try {
        set status [catch {exec ngspice -b run.sp >& run.log}]
    } finally {
        cd $here
    }
    set f [open [file join $d run.log]]
    set figures {}
    foreach {all k v} [regexp -all -inline -line {^(\w+) = (\S+)$} [read $f]] {
        dict set figures $k $v
    }
    close $f
    return [list $status $figures]
}

# The worst figure of a bench run that must pass, rounded to 0.001 %; cmim_ccs as drawn unless
# given.
proc cap_worst {case cc cs {ccs ""}} {
    if {$ccs eq ""} { set ccs [cap_netlist cmim_ccs] }
    lassign [cap_bench $case "$cc$ccs$cs"] status figures
    if {$status || ![dict exists $figures c_err_pct]} {
        error "cmim bench case $case: status $status, figures $figures"
    }
    return [format %.3f [dict get $figures c_err_pct]]
}

test cap-bench-schematic "the schematics against their design values: no error" -body {
    cap_worst schematic [cap_netlist cmim_cc] [cap_netlist cmim_cs]
} -result 0.000

test cap-bench-unit-missing "one unit of cmim_cc missing: 1/4 low; of cmim_ccs: 1/8 low" -body {
    list [cap_worst cc_missing [cap_netlist cmim_cc drop] [cap_netlist cmim_cs]] \
         [cap_worst ccs_missing [cap_netlist cmim_cc] [cap_netlist cmim_cs] [cap_netlist cmim_ccs drop]]
} -result {25.000 12.500}

test cap-bench-limit "a capacitor across cmim_cc 0.05 % past the row's limit, and 0.05 % under it" -body {
    set max [cap_limit]
    set past [cap_worst past [cap_netlist cmim_cc add [expr {$max + 0.05}]] [cap_netlist cmim_cs]]
    set under [cap_worst under [cap_netlist cmim_cc add [expr {$max - 0.05}]] [cap_netlist cmim_cs]]
    list [expr {$past > $max}] [expr {$under < $max}] [expr {abs($past - $max - 0.05) < 0.002}]
} -result {1 1 1}

test cap-bench-worst "the worse array is reported, whichever it is, high or low" -body {
    list [cap_worst cc_worse [cap_netlist cmim_cc add 3.0] [cap_netlist cmim_cs add 1.0]] \
         [cap_worst cs_worse [cap_netlist cmim_cc add 1.0] [cap_netlist cmim_cs add 3.0]] \
         [cap_worst cc_low [cap_netlist cmim_cc drop] [cap_netlist cmim_cs add 3.0]] \
         [cap_worst cs_low [cap_netlist cmim_cc add 1.0] [cap_netlist cmim_cs drop]] \
         [cap_worst ccs_worse [cap_netlist cmim_cc add 1.0] [cap_netlist cmim_cs add 1.0] [cap_netlist cmim_ccs add 3.0]]
} -result {3.000 3.000 25.000 3.125 3.000}

test cap-bench-cell-missing "a netlist without cmim_cs: the run fails and prints no figure" -body {
    lassign [cap_bench cs_missing "[cap_netlist cmim_cc][cap_netlist cmim_ccs]"] status figures
    list [expr {$status != 0}] [dict exists $figures c_err_pct]
} -result {1 0}

test cap-bench-garbled "a garbled unit line: the run fails and prints no figure" -body {
    set cc [string map {l=12.86u l=1x2.86u} [cap_netlist cmim_cc]]
    lassign [cap_bench garbled "$cc[cap_netlist cmim_ccs][cap_netlist cmim_cs]"] status figures
    list [expr {$status != 0}] [dict exists $figures c_err_pct]
} -result {1 0}

rename cap_draws {}
rename cap_refused {}
rename cap_drc {}
rename cap_extracted {}
rename cap_shared {}
rename cap_limit {}
rename cap_netlist {}
rename cap_bench {}
rename cap_worst {}
cleanupTests
