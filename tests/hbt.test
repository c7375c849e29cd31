# Parameter checks of the npn13G2 pair generator (impkit/hbt.tcl): N under 8 refused naming
# design review R22, a ratio other than 8 refused, a pattern that is not common-centroid
# refused (off in x, in y, either way round, and by one pitch), a value just under each rule
# refused and the value on it drawn, unknown, garbled, non-finite and off-grid values refused,
# a kit cell that is missing or not the one drawn against refused; an accepted array draws
# with its units and ports. The npn18 bench is run on netlists made from the schematic: its
# hand calculation, its temperature, the sign and size of a known shift, a 1:1 pair, and a
# missing or garbled netlist, which must fail. Run by tests/magic.tcl. Each drawing goes into
# a fresh scratch cell that is never saved.

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "hbt.test runs inside Magic through tests/magic.tcl"
}
namespace import -force ::impkit_test::known_miss

namespace eval ::impkit_test { variable hbt_scratch 0 }

# Draw the pair into a fresh scratch cell; returns what npn_pair returns.
proc hbt_draw {p} {
    incr ::impkit_test::hbt_scratch
    impkit::cell_begin hbt_scratch_$::impkit_test::hbt_scratch
    return [impkit::npn_pair $p]
}

# "ok" when the pair drew.
proc hbt_draws {p} {
    hbt_draw $p
    return ok
}

# Refused: the error message of a call that must not draw.
proc hbt_refused {p} {
    if {[catch {hbt_draw $p} msg]} { return $msg }
    return "drew, not refused"
}

# Instances of the current cell, counted by side: A, B and D (dummy).
proc hbt_units {} {
    set n {A 0 B 0 D 0}
    magic::select top cell
    set kids [magic::instance list children]
    magic::select clear
    foreach i $kids {
        if {![regexp {^Q([ABD])[0-9]+$} $i - s]} { error "unexpected instance $i" }
        dict incr n $s
    }
    return $n
}

# A pattern of rows (top first) with A at the given {row col} places (row 0 the top) on a grid
# of nr rows by nc columns, every other place B.
proc hbt_pattern {nr nc places} {
    set rows [lrepeat $nr [string repeat B $nc]]
    foreach rc $places {
        lassign $rc r c
        lset rows $r [string replace [lindex $rows $r] $c $c A]
    }
    return $rows
}

# The default 8 x 9 pattern's A places, {row col} from the top.
proc hbt_places {} {
    set out {}
    set r 0
    foreach row [impkit::npn_pattern 8 8] {
        lappend out [list $r [string first A $row]]
        incr r
    }
    return $out
}

# --- the kit's unit cell ---

test hbt-unit-no-pdk "a missing PDK_ROOT is refused by name, never read as an empty path" -body {
    set kept $::env(PDK_ROOT)
    set cell $::impkit::npn_cell
    set ::impkit::npn_cell nokit_npn
    unset ::env(PDK_ROOT)
    try {
        catch {impkit::npn_unit} msg
    } finally {
        set ::env(PDK_ROOT) $kept
        set ::impkit::npn_cell $cell
    }
    set msg
} -match glob -result {*PDK_ROOT is not set*}

test hbt-unit-missing "a kit GDS without the cell asked for is refused" -body {
    set cell $::impkit::npn_cell
    set ::impkit::npn_cell nokit_npn
    try {
        catch {impkit::npn_unit} msg
    } finally {
        set ::impkit::npn_cell $cell
    }
    set msg
} -match glob -result {*no nokit_npn cell read from*sg13g2_pr.gds*}

test hbt-unit-changed "a kit cell of another size than the one routed to is refused" -body {
    set kept $::impkit::npn_geom
    dict set ::impkit::npn_geom bbox {-3.28 -3.26 3.28 3.72}
    try {
        catch {impkit::npn_unit} msg
    } finally {
        set ::impkit::npn_geom $kept
    }
    set msg
} -match glob -result {*npn13G2 cell spans {-3.28 -3.26 3.28 3.71} um, not the {-3.28 -3.26 3.28 3.72} um*}

test hbt-unit-saved "the saved unit points at the kit's GDS through \$PDKPATH, no machine path" -body {
    impkit::npn_unit
    set dir [file join $::impkit_test::root build tests hbt]
    file delete -force $dir
    set cells [impkit::npn_unit_save $dir]
    set f [open [file join $dir npn13G2.mag]]
    set text [read $f]
    close $f
    list [lsort $cells] [regexp {string GDS_FILE \$PDKPATH/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds} $text] \
        [regexp {/opt/|/work/|/tmp/|/root/} $text]
} -result {{npn13G2 npn13G2_base_CDNS_675179387640} 1 0}

# --- an accepted array ---

test hbt-draws-default "npn18_n8's sizes draw 8 A, 64 B and 38 dummy units with six ports" -body {
    set p [hbt_draw {n 8 ratio 8 dummies 1}]
    list [hbt_units] [lsort [lmap k [dict keys $p] { expr {$k in {outer units} ? [continue] : $k} }]] \
        [dict get $p units]
} -result {{A 8 B 64 D 38} {B CA CB EA EB VSS} {A 8 B 64 D 38}}

test hbt-draws-no-dummies "dummies 0 draws the 72 units alone" -body {
    hbt_draw {dummies 0}
    hbt_units
} -result {A 8 B 64 D 0}

test hbt-draws-n9 "an odd N draws: its middle row's A sits in the middle column" -body {
    hbt_draw {n 9 dummies 0}
    list [hbt_units] [lindex [impkit::npn_pattern 9 8] 4]
} -result {{A 9 B 72 D 0} BBBBABBBB}

test hbt-draws-pattern "a common-centroid 6 x 12 pattern given draws" -body {
    set pat [hbt_pattern 6 12 {{0 2} {5 9} {1 7} {4 4} {2 10} {3 1} {2 5} {3 6}}]
    hbt_draw [list pattern $pat dummies 1]
    hbt_units
} -result {A 8 B 64 D 40}

# the default pattern: one A a row, no two A touching (even at a corner), both centroids at
# the array's centre, for N from 8 to 17
test hbt-pattern-default "the default pattern is common-centroid and spread, N 8 to 17" -body {
    set bad {}
    for {set n 8} {$n <= 17} {incr n} {
        set rows [impkit::npn_pattern $n 8]
        impkit::npn_pattern_check t $rows $n 8
        set cols [lmap r $rows { string first A $r }]
        foreach a [lrange $cols 0 end-1] b [lrange $cols 1 end] {
            if {abs($a - $b) < 2} { lappend bad "$n: rows with A at $a and $b touch" }
        }
        foreach r $rows {
            if {[regexp -all A $r] != 1} { lappend bad "$n: row $r" }
        }
    }
    set bad
} -result {}

# --- N and the ratio ---

test hbt-n-under "N one under 8 refused, naming design review R22" -body {
    hbt_refused {n 7}
} -match glob -result {impkit::npn_pair: parameter n = 7 must be at least 8 (design review R22:*}

test hbt-n-on "N on 8 draws" -body {
    hbt_draws {n 8 dummies 0}
} -result ok

test hbt-limiter-n "the limiter's use draws N = 1; N = 0 is refused there, and N = 1 for the monitor's use" -body {
    list [hbt_draws {n 1 dummies 0 use limiter}] [hbt_refused {n 0 dummies 0 use limiter}] [hbt_refused {n 1 dummies 0}]
} -match glob -result {ok {impkit::npn_pair: parameter n = 0 must be at least 1 (the rail limiter's*} {impkit::npn_pair: parameter n = 1 must be at least 8 (design review R22:*}}

test hbt-use-unknown "a use other than monitor or limiter is refused" -body {
    hbt_refused {n 8 use trip}
} -result {impkit::npn_pair: parameter use = 'trip' is not monitor or limiter}

test hbt-ratio "a ratio other than 8 refused, one under and one over" -body {
    list [hbt_refused {ratio 7}] [hbt_refused {ratio 9}]
} -result [list "impkit::npn_pair: parameter ratio = 7 is not 8 (the npn18 pair's delta-Vbe is (kT/q) ln 8)" \
                "impkit::npn_pair: parameter ratio = 9 is not 8 (the npn18 pair's delta-Vbe is (kT/q) ln 8)"]

test hbt-dummies "dummies other than 0 or 1 refused" -body {
    list [hbt_refused {dummies 2}] [hbt_refused {dummies -1}]
} -result {{impkit::npn_pair: parameter dummies = 2 is not 0 or 1} {impkit::npn_pair: parameter dummies = -1 is not 0 or 1}}

# --- common centroid ---

# every A in the first column, then every A in the last: off in x, each way round
test hbt-cc-x "A bunched at the left and at the right: not common-centroid in x" -body {
    set left [lrepeat 8 ABBBBBBBB]
    set right [lrepeat 8 BBBBBBBBA]
    list [hbt_refused [list pattern $left]] [hbt_refused [list pattern $right]]
} -result [list "impkit::npn_pair: pattern is not common-centroid: in x the A units' centroid is 0.000 and the B units' 4.500 (unit pitches)" \
                "impkit::npn_pair: pattern is not common-centroid: in x the A units' centroid is 8.000 and the B units' 3.500 (unit pitches)"]

# all eight A in the top row, then in the bottom row: centred in x, off in y, each way round
test hbt-cc-y "A bunched in the top and in the bottom row: not common-centroid in y" -body {
    set top [hbt_pattern 8 9 {{0 0} {0 1} {0 2} {0 3} {0 5} {0 6} {0 7} {0 8}}]
    set bot [hbt_pattern 8 9 {{7 0} {7 1} {7 2} {7 3} {7 5} {7 6} {7 7} {7 8}}]
    list [hbt_refused [list pattern $top]] [hbt_refused [list pattern $bot]]
} -result [list "impkit::npn_pair: pattern is not common-centroid: in y the A units' centroid is 7.000 and the B units' 3.062 (unit pitches)" \
                "impkit::npn_pair: pattern is not common-centroid: in y the A units' centroid is 0.000 and the B units' 3.938 (unit pitches)"]

# just past the limit: the default pattern with one A moved by one pitch, in x then in y
test hbt-cc-one-pitch "the default pattern with one A one pitch off: refused in x and in y" -body {
    set pl [hbt_places]
    set px $pl; lset px 0 1 [expr {[lindex $pl 0 1] + 1}]
    set py $pl; lset py 0 0 [expr {[lindex $pl 0 0] + 1}]
    list [hbt_refused [list pattern [hbt_pattern 8 9 $px]]] [hbt_refused [list pattern [hbt_pattern 8 9 $py]]]
} -match glob -result {{*not common-centroid: in x the A units' centroid is 4.125 and the B units' 3.984*} {*not common-centroid: in y the A units' centroid is 3.375 and the B units' 3.516*}}

test hbt-cc-on "the default pattern given as a parameter draws" -body {
    hbt_draws [list pattern [impkit::npn_pattern 8 8] dummies 0]
} -result ok

test hbt-pattern-count "a pattern with 9 A or 7 A units refused by its counts" -body {
    set nine [hbt_pattern 8 9 [linsert [hbt_places] end {3 8}]]
    set seven [hbt_pattern 8 9 [lrange [hbt_places] 1 end]]
    list [hbt_refused [list pattern $nine]] [hbt_refused [list pattern $seven]]
} -result {{impkit::npn_pair: pattern holds 9 A and 63 B units, not 8 and 64} {impkit::npn_pair: pattern holds 7 A and 65 B units, not 8 and 64}}

test hbt-pattern-letter "a pattern with a letter other than A and B refused" -body {
    set pat [impkit::npn_pattern 8 8]
    lset pat 3 [string replace [lindex $pat 3] 0 0 D]
    hbt_refused [list pattern $pat]
} -match glob -result {*pattern row 'D*' holds a letter other than A and B}

test hbt-pattern-ragged "a pattern with a short row refused" -body {
    set pat [impkit::npn_pattern 8 8]
    lset pat 2 [string range [lindex $pat 2] 0 end-1]
    hbt_refused [list pattern $pat]
} -match glob -result {*pattern row '*' is 8 units long, the first is 9}

test hbt-pattern-garbled "a pattern that is not a list of rows, and an empty one, refused" -body {
    list [hbt_refused [list pattern "\"ABBB"]] [hbt_refused [list pattern { }]]
} -match glob -result {{*parameter pattern = '"ABBB' is not a list of rows of A and B} {*parameter pattern = ' ' is not a list of rows of A and B}}

# --- rules: just under refused naming the rule, on it drawn ---

test hbt-track_w-under "track_w just under one Via2 with M3.c1 each side (0.29 um)" -body {
    hbt_refused {track_w 0.285}
} -result {impkit::npn_pair: parameter track_w = 0.285 is under rule M3.c1 (0.29 um)}

test hbt-track_w-on "track_w on 0.29 um draws" -body {
    hbt_draws {track_w 0.29 dummies 0}
} -result ok

test hbt-track_space-under "track_space just under M3.e (0.24 um)" -body {
    hbt_refused {track_space 0.235}
} -result {impkit::npn_pair: parameter track_space = 0.235 is under rule M3.e (0.24 um)}

test hbt-track_space-on "track_space on M3.e draws" -body {
    hbt_draws {track_space 0.24 dummies 0}
} -result ok

test hbt-line_w-under "line_w just under one Via1 with V1.c each side (0.21 um)" -body {
    hbt_refused {line_w 0.205}
} -result {impkit::npn_pair: parameter line_w = 0.205 is under rule V1.c (0.21 um)}

test hbt-line_w-on "line_w on 0.21 um draws" -body {
    hbt_draws {line_w 0.21 dummies 0}
} -result ok

test hbt-spine_w-under "spine_w just under one Via1 with M2.c1 each side (0.29 um)" -body {
    hbt_refused {spine_w 0.285}
} -result {impkit::npn_pair: parameter spine_w = 0.285 is under rule M2.c1 (0.29 um)}

test hbt-spine_w-on "spine_w on 0.29 um draws" -body {
    hbt_draws {spine_w 0.29 dummies 0}
} -result ok

test hbt-spine_space-under "spine_space just under M2.e (0.24 um)" -body {
    hbt_refused {spine_space 0.235}
} -result {impkit::npn_pair: parameter spine_space = 0.235 is under rule M2.e (0.24 um)}

test hbt-spine_space-on "spine_space on M2.e draws" -body {
    hbt_draws {spine_space 0.24 dummies 0}
} -result ok

# the upper ends: the base line keeps M1.e from the base pads (1.05 um wide at most), and
# the four tracks fit between two rows (0.69 um wide at most with 0.40 um apart)
test hbt-line_w-over "line_w one grid step past M1.e from the base pads refused, on it drawn" -body {
    list [hbt_refused {line_w 1.055}] [hbt_draws {line_w 1.05 dummies 0}]
} -result {{impkit::npn_pair: parameter line_w = 1.055 leaves the base line under M1.e from the base pads} ok}

test hbt-track-fit "tracks one grid step too wide to fit refused, at the limit drawn" -body {
    list [hbt_refused {track_w 0.695}] [hbt_draws {track_w 0.69 dummies 0}]
} -match glob -result {{*track_w = 0.695 and track_space = 0.40 put four Metal3 tracks beyond*} ok}

# --- keys and values ---

test hbt-unknown "an unknown key refused naming the key" -body {
    hbt_refused {n 8 units 72}
} -match glob -result {*unknown parameter 'units'*}

test hbt-garbled "text where a number goes refused" -body {
    list [hbt_refused {n eight}] [hbt_refused {track_w 0.4x}] [hbt_refused {n 8.5}]
} -result {{impkit::npn_pair: parameter n = 'eight' is not a number} {impkit::npn_pair: parameter track_w = '0.4x' is not a number} {impkit::npn_pair: parameter n = '8.5' is not an integer}}

test hbt-nonfinite "non-finite values refused" -body {
    list [hbt_refused {n Inf}] [hbt_refused {track_w NaN}] [hbt_refused {spine_w -Inf}]
} -result {{impkit::npn_pair: parameter n = 'Inf' is not a finite number} {impkit::npn_pair: parameter track_w = 'NaN' is not a finite number} {impkit::npn_pair: parameter spine_w = '-Inf' is not a finite number}}

test hbt-offgrid "an off-grid track width refused naming the grid" -body {
    hbt_refused {track_w 0.4023}
} -result {impkit::npn_pair: parameter track_w = 0.4023 is off the 5 nm grid}

test hbt-odd "an odd-length dict refused" -body {
    hbt_refused {n 8 ratio}
} -match glob -result {*parameters must be a dict of key value pairs*}

# --- the npn18 bench (benches/npn18.sp), run in ngspice on netlists made here ---

namespace eval ::hbt_test { variable dir [file join $::impkit_test::root build tests hbt] }

# The schematic's text, changed: a resistor of r ohms in series with side A's (or B's)
# emitters, or side B cut to its first keep units.
proc hbt_netlist {{change ""} {arg 0}} {
    set f [open [file join $::impkit_test::root cells npn18_n8.spice]]
    set text [string trimright [read $f]]
    close $f
    if {![regexp -line {^XQA1 CA B EA VSS npn13G2 Nx=1$} $text]} {
        error "hbt_netlist: no unit line of side A in cells/npn18_n8.spice"
    }
    set lines [split $text \n]
    switch -- $change {
        "" {}
        ra - rb {
            set s [string toupper [string index $change 1]]
            set lines [lmap l $lines {
                regsub "^(XQ$s\[0-9\]+ C$s B) E$s " $l "\\1 E${s}i "
            }]
            set lines [linsert $lines end-1 "Re$s E${s}i E$s $arg"]
        }
        bkeep {
            set lines [lmap l $lines {
                if {[regexp {^XQB([0-9]+) } $l - k] && $k > $arg} continue
                set l
            }]
        }
        default { error "hbt_netlist: change '$change' is not ra, rb or bkeep" }
    }
    return [join $lines \n]\n
}

# Run benches/npn18.sp in ngspice at temp on the netlist text given, in its own folder with
# the kit's .spiceinit and typical HBT models, as signoff includes them. Returns {status
# figures}: ngspice's exit status and the "name = number" lines it printed.
proc hbt_bench {case netlist {temp 27}} {
    set d [file join $::hbt_test::dir bench $case]
    file delete -force $d
    file mkdir $d
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy -force [file join $kit .spiceinit] $d
    set f [open [file join $::impkit_test::root benches npn18.sp]]
    set deck [split [read $f] \n]
    close $f
    set f [open [file join $d run.sp] w]
    puts $f [lindex $deck 0]
    puts $f ".lib [file join $kit models cornerHBT.lib] hbt_typ"
    puts $f ".temp $temp"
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

# The figures of a run that must pass.
proc hbt_figures {case netlist {temp 27}} {
    lassign [hbt_bench $case $netlist $temp] status figures
    if {$status || ![dict exists $figures dvbe_ratio]} {
        error "npn18 bench case $case: status $status, figures $figures"
    }
    return $figures
}

# (kT/q) ln 8 in mV at temp, computed here in Tcl apart from the bench.
proc hbt_ideal_mv {temp} {
    expr {1e3 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * log(8)}
}

test hbt-bench-schematic "the schematic at 27 C: the hand calculation, equal collector currents, a ratio inside the row" -body {
    set f [hbt_figures schematic [hbt_netlist]]
    list [expr {abs([dict get $f ideal_mv] - [hbt_ideal_mv 27]) < 1e-4}] \
        [expr {abs([dict get $f ic_err_ppm]) < 1.0}] \
        [expr {[dict get $f dvbe_ratio] > 1.0 && [dict get $f dvbe_ratio] < 1.03}] \
        [expr {abs([dict get $f dvbe_mv] - 1e3 * ([dict get $f vbe_a_v] - [dict get $f vbe_b_v])) < 1e-3}]
} -result {1 1 1 1}

test hbt-bench-temp "at 85 C the hand calculation is taken at 85 C, not 27" -body {
    set f [hbt_figures hot [hbt_netlist] 85]
    list [expr {[dict get $f temp_c] == 85}] [expr {abs([dict get $f ideal_mv] - [hbt_ideal_mv 85]) < 1e-4}]
} -result {1 1}

# a resistor in series with one side's emitters adds R I_side to that side's V_BE: the ratio
# moves by R I / ((kT/q) ln 8), up for side A and down for side B, both to 1e-4
test hbt-bench-sign "a resistor on side A's emitters raises the ratio, on side B's lowers it, by R I over the hand calculation" -body {
    set base [dict get [hbt_figures base [hbt_netlist]] dvbe_ratio]
    set r 30.0
    set step [expr {$r * 80e-6 / ([hbt_ideal_mv 27] / 1e3)}]
    set up [dict get [hbt_figures ra [hbt_netlist ra $r]] dvbe_ratio]
    set down [dict get [hbt_figures rb [hbt_netlist rb $r]] dvbe_ratio]
    list [expr {abs($up - $base - $step) < 1e-4}] [expr {abs($base - $down - $step) < 1e-4}]
} -result {1 1}

test hbt-bench-ratio "side B cut to 8 units (a 1:1 pair) reads a ratio near 0, far under the row" -body {
    set f [hbt_figures one_to_one [hbt_netlist bkeep 8]]
    expr {abs([dict get $f dvbe_ratio]) < 0.01}
} -result 1

test hbt-bench-cell-missing "a netlist without npn18_n8: the run fails and prints no ratio" -body {
    lassign [hbt_bench missing "* no cell here\n"] status figures
    list [expr {$status != 0}] [dict exists $figures dvbe_ratio]
} -result {1 0}

test hbt-bench-garbled "a unit line cut short: the run fails and prints no ratio" -body {
    set text [string map {"XQB7 CB B EB VSS npn13G2 Nx=1" "XQB7 CB B"} [hbt_netlist]]
    lassign [hbt_bench garbled $text] status figures
    list [expr {$status != 0}] [dict exists $figures dvbe_ratio]
} -result {1 0}

rename hbt_netlist {}
rename hbt_bench {}
rename hbt_figures {}
rename hbt_ideal_mv {}
rename hbt_draw {}
rename hbt_draws {}
rename hbt_refused {}
rename hbt_units {}
rename hbt_pattern {}
rename hbt_places {}
cleanupTests
