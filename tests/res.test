# Parameter checks of the divider generator impkit::rdiv (rhigh and rppd segments): a value just
# under each rule it checks is refused with a message naming the parameter and the rule, the
# value on the rule draws clean in the kit's Magic DRC; n under 2, an unknown key, a garbled or
# non-finite value are refused. Then what the drawing is: Magic's extraction of a small divider
# (a chain of n segments between its junctions, each dummy shorted onto an end), and the GDS
# cell of the layers Magic leaves out (EXTBlock, and nSD for rhigh). Last, the rdiv bench
# (benches/rdiv.sp) on stand-in cells of ideal resistors: the worst tap picked in each order, a
# tap just past the row's 0.5 %, a missing cell and a swapped tap, which must fail the run.
# Run by tests/magic.tcl.
# Each drawing goes into a fresh scratch cell that is never saved (a marks case saves only its
# marks cell, under build/tests/res).

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "res.test runs inside Magic through tests/magic.tcl"
}

# scratch cells of this file's own names: a cell of another file's may hold a subcell
namespace eval ::impkit_test { variable res_scratch 0 }
set ::resdir [file join $::impkit_test::root build tests res]
file mkdir $::resdir

# Draw with a generator into a fresh scratch cell; "ok" when it drew.
proc draws {gen p} {
    incr ::impkit_test::res_scratch
    impkit::cell_begin res_scratch_$::impkit_test::res_scratch
    $gen $p
    return ok
}

# Refused: the error message of a generator that must not draw.
proc refused {gen p} {
    incr ::impkit_test::res_scratch
    impkit::cell_begin res_scratch_$::impkit_test::res_scratch
    if {[catch {$gen $p} msg]} { return $msg }
    return "drew, not refused"
}

# The kit's Magic DRC over the scratch cell just drawn: the rules it flags, none when clean.
proc drc_flags {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set why {}
    foreach {w boxes} [magic::drc listall why] { lappend why $w }
    return [lsort -unique $why]
}

# Extract the current cell into the test folder and read its SPICE back: a list of
# {model end1 end2} for each device, in Magic's node names (ports keep theirs). A device line
# that is not a resistor of the kit, or no subcircuit at all, is an error.
proc res_devices {name} {
    set here [pwd]
    cd $::resdir
    file delete $name.ext $name.spice
    try {
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o $name.spice
    } finally {
        cd $here
    }
    set f [open [file join $::resdir $name.spice]]
    set text [read $f]
    close $f
    if {![regexp -line {^\.subckt } $text]} { error "$name.spice: no subcircuit" }
    set out {}
    foreach line [split $text \n] {
        if {![string match -nocase X* $line]} continue
        set model [lindex $line 4]
        if {$model ni {rhigh rppd}} { error "$name.spice: unparsed device line: $line" }
        lappend out [list $model [lindex $line 1] [lindex $line 2] [lindex $line 5] [lindex $line 6]]
    }
    return $out
}

# Records of a GDS file: {type data} each, read with their lengths; a short or garbled file
# is an error.
proc gds_records {file} {
    set f [open $file rb]
    set bytes [read $f]
    close $f
    set out {}
    set at 0
    while {$at < [string length $bytes]} {
        if {[binary scan $bytes @${at}SuSu len type] != 2 || $len < 4} {
            error "$file: garbled record at byte $at"
        }
        lappend out [list $type [string range $bytes [expr {$at + 4}] [expr {$at + $len - 1}]]]
        incr at $len
    }
    return $out
}

# The boundaries of a GDS file as {layer datatype x1 y1 x2 y2} in nm.
proc gds_boxes {file} {
    set out {}
    foreach r [gds_records $file] {
        lassign $r type data
        switch -- [format 0x%04X $type] {
            0x0D02 { binary scan $data S layer }
            0x0E02 { binary scan $data S dt }
            0x1003 {
                binary scan $data I* xy
                set xs [lmap {x y} $xy { set x }]; set ys [lmap {x y} $xy { set y }]
                lappend out [list $layer $dt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            }
        }
    }
    return $out
}

set g impkit::rdiv

# --- width, length and space of each type against its rules ---

foreach {type wrule lrule} {rhigh Rhi.a Rhi.f rppd Rppd.a Rppd.e} {
    set base [list type $type l 2.0]

    test res-$type-w-under "$type: w just under $wrule" -body {
        refused $g [dict merge $base {w 0.495}]
    } -result "impkit::rdiv: parameter w = 0.495 is under rule $wrule (0.5 um)"

    test res-$type-l-under "$type: l just under $lrule (the SalBlock length)" -body {
        refused $g [dict merge $base {l 0.495}]
    } -result "impkit::rdiv: parameter l = 0.495 is under rule $lrule (0.5 um)"

    test res-$type-space-under "$type: space just under Sal.c + Sal.d" -body {
        refused $g [dict merge $base {space 0.395}]
    } -result "impkit::rdiv: parameter space = 0.395 is under rule Sal.c+Sal.d (0.4 um)"

    test res-$type-on-drc "$type: w, l and space on their rules, n 2, draw clean in the kit's Magic DRC" -body {
        list [draws $g [dict merge $base {w 0.50 l 0.50 space 0.40 n 2}]] [drc_flags]
    } -result {ok {}}

    test res-$type-sizes-drc "$type: a wide segment (three contacts a head), the cells' space, clean" -body {
        list [draws $g [dict merge $base {w 1.0 l 5.0 space 0.48 n 3}]] [drc_flags]
    } -result {ok {}}

    # the implants of neighbours must merge into the one region res_marks copies
    test res-$type-space-over "$type: space just over 2 x $type's implant enclosure + pSD.b" -body {
        list [refused $g [dict merge $base {space 0.67}]] [draws $g [dict merge $base {space 0.665}]] [drc_flags]
    } -result [list "impkit::rdiv: parameter space = 0.67 is over 0.665 um: the neighbours'\
               implants would stand apart by pSD.b (0.31 um) or less" ok {}]
}

# --- the count ---

test res-n-under "n under 2, 1 and 0 and -1" -body {
    lmap n {1 0 -1} { refused $g [list n $n] }
} -result [lmap n {1 0 -1} {
    format "impkit::rdiv: parameter n = %s must be at least 2 (a divider has two segments or more)" $n
}]

test res-n-on "n 2 draws" -body {
    draws $g {n 2}
} -result ok

# --- what is not a parameter ---

test res-unknown "an unknown key refused naming it" -body {
    refused $g {type rhigh segments 28}
} -match glob -result {*unknown parameter 'segments'*}

test res-garbled "text where a number goes" -body {
    lmap q {{w 0.5x} {l {}} {space wide} {n 2.5} {n two}} { refused $g $q }
} -result {{impkit::rdiv: parameter w = '0.5x' is not a number}\
           {impkit::rdiv: parameter l = '' is not a number}\
           {impkit::rdiv: parameter space = 'wide' is not a number}\
           {impkit::rdiv: parameter n = '2.5' is not an integer}\
           {impkit::rdiv: parameter n = 'two' is not a number}}

test res-nonfinite "Inf and NaN refused naming the parameter" -body {
    lmap q {{w Inf} {l NaN} {space -Inf}} { refused $g $q }
} -match regexp -result {^\{[^\}]*parameter w\M[^\}]*finite[^\}]*\}\
    \{[^\}]*parameter l\M[^\}]*\} \{[^\}]*parameter space\M[^\}]*\}$}

test res-grid "off-grid values refused naming the 5 nm grid" -body {
    lmap q {{w 0.5025} {l 10.001} {space 0.4825}} { refused $g $q }
} -result {{impkit::rdiv: parameter w = 0.5025 is off the 5 nm grid}\
           {impkit::rdiv: parameter l = 10.001 is off the 5 nm grid}\
           {impkit::rdiv: parameter space = 0.4825 is off the 5 nm grid}}

test res-type "a type other than rhigh or rppd" -body {
    refused $g {type nokit}
} -result {impkit::rdiv: parameter type = 'nokit' is not rhigh or rppd}

test res-odd "an odd-length dict" -body {
    refused $g {type rhigh n}
} -match glob -result {*parameters must be a dict of key value pairs*}

# --- what the drawing is ---

# n 3: segments 1 to 3 between junctions J0 to J3; the junction bars alternate bottom, top
test res-nodes "junction bars: n+1 of them, J0 and J2 below the row, J1 and J3 above" -body {
    incr ::impkit_test::res_scratch
    impkit::cell_begin res_scratch_$::impkit_test::res_scratch
    set d [impkit::rdiv {type rhigh w 0.5 l 4.0 n 3}]
    set nodes [dict get $d nodes]
    list [dict size $nodes] [lmap k {0 1 2 3} { expr {[lindex [dict get $nodes $k] 1] > 2.0 ? "top" : "bot"} }]
} -result {4 {bot top bot top}}

foreach type {rhigh rppd} {
    test res-$type-extract "$type: Magic extracts n segments in a chain J0-J1-J2-J3 and two dummies shorted onto J0 and J3" -body {
        incr ::impkit_test::res_scratch
        set name res_scratch_$::impkit_test::res_scratch
        impkit::cell_begin $name
        set d [impkit::rdiv [list type $type w 0.5 l 4.0 n 3]]
        foreach k {0 1 2 3} { impkit::port_on J$k m1 [dict get $d nodes $k] [expr {$k + 1}] }
        set devs [res_devices $name]
        set sizes [lsort -unique [lmap x $devs { lrange $x 0 0 }]]
        set ends [lsort [lmap x $devs { lsort [lrange $x 1 2] }]]
        set ls [lsort -unique [lmap x $devs { lrange $x 3 4 }]]
        list [llength $devs] $sizes $ends $ls
    } -result [list 5 $type {{J0 J0} {J0 J1} {J1 J2} {J2 J3} {J3 J3}} {{l=4u w=0.5u}}]
}

# the planted fault's kind of short: one Metal1 bar over a segment from head to head makes it
# a shorted device, so the chain loses a segment
test res-short-extract "a Metal1 bar over segment 2 shorts it: J1 and J2 become one net" -body {
    incr ::impkit_test::res_scratch
    set name res_scratch_$::impkit_test::res_scratch
    impkit::cell_begin $name
    set d [impkit::rdiv {type rhigh w 0.5 l 4.0 n 3}]
    foreach k {0 1 3} { impkit::port_on J$k m1 [dict get $d nodes $k] [expr {$k + 1}] }
    lassign [dict get $d nodes 1] x1 - x2 y2
    lassign [dict get $d nodes 2] - y1
    impkit::paint m1 [expr {$x2 - 0.26}] $y1 $x2 $y2
    set ends [lsort [lmap x [res_devices $name] { lsort [lrange $x 1 2] }]]
    list [llength [lsearch -all -inline $ends {J1 J1}]] [llength $ends]
} -result {1 5}

# --- the layers Magic leaves out ---

test res-gds-real "GDS reals: the units 1e-3 and 1e-9 as every GDS writes them, and 0" -body {
    lmap v {1e-3 1e-9 0} { binary encode hex [impkit::gds_real $v] }
} -result {3e4189374bc6a7f0 3944b82fa09b5a54 0000000000000000}

test res-gds-write "a cell of boxes written and read back, in nm" -body {
    set f [file join $::resdir boxes.gds]
    impkit::gds_write $f boxes {{111 0 -0.18 -0.61 14.5 78.11} {7 0 0 0 0.005 1.0}}
    gds_boxes $f
} -result {{111 0 -180 -610 14500 78110} {7 0 0 0 5 1000}}

test res-gds-offgrid "a box off the 5 nm grid is refused, not rounded" -body {
    impkit::gds_write [file join $::resdir bad.gds] bad {{111 0 0 0 0.0025 1.0}}
} -returnCodes error -result {impkit::gds_write: 0.0025 um is off the 5 nm grid}

test res-gds-garbled "a garbled GDS file fails the reader" -body {
    set f [file join $::resdir garbled.gds]
    set h [open $f wb]; puts -nonewline $h [binary format Su 2]; close $h
    gds_boxes $f
} -returnCodes error -match glob -result {*garbled record at byte 0}

foreach {type layers} {rhigh {111 7 189} rppd {111 189}} {
    test res-$type-marks "$type: the marks cell holds EXTBlock[expr {$type eq "rhigh" ? ", nSD" : ""}] and its extent over the drawing grown by the implant rule, and is placed" -body {
        incr ::impkit_test::res_scratch
        set name res_scratch_$::impkit_test::res_scratch
        impkit::cell_begin $name
        set d [impkit::rdiv [list type $type w 0.5 l 4.0 n 3 space 0.48]]
        set f [impkit::res_marks $name ${name}_marks $type [dict get $d marks] $::resdir]
        set boxes [gds_boxes $f]
        magic::select top cell
        list [lmap b $boxes { lindex $b 0 }] [lsort -unique [lmap b $boxes { lrange $b 2 end }]] \
            [expr {[magic::cellname list children $name] eq "${name}_marks"}]
    } -result [list $layers {{-180 -610 4600 4610}} 1]
}

test res-marks-type "res_marks refuses a type other than rhigh or rppd" -body {
    impkit::res_marks nokit nokit_marks nokit {0 0 1 1} $::resdir
} -returnCodes error -result {impkit::res_marks: type 'nokit' is not rhigh or rppd}

# --- the rdiv bench (benches/rdiv.sp) on stand-in cells of ideal resistors ---
# Each case writes the two cells as ideal resistors, one for each run of segments between two
# ports, in segment counts scaled by the errors given, runs the bench deck on them with ngspice
# in its own folder, and returns the figures it printed. The expected worst error is worked out
# here from the same resistances, apart from the deck.

# {name value} of every "name = number" line; an ngspice error line is an error here.
proc rdiv_bench {case top mid hys tail e} {
    set dir [file join $::resdir bench_$case]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set cells [join [list \
        ".subckt rdiv_rhigh_trip TOP TAP HYS BOT" "R1 TOP TAP $top" "R2 TAP HYS $mid" "R3 HYS BOT $hys" ".ends" \
        ".subckt rdiv_rppd_ptat A M B" "R1 A M $tail" "R2 M B $e" ".ends"] \n]
    set f [open [file join $dir cells.spice] w]; puts $f $cells; close $f
    set f [open [file join $::impkit_test::root benches rdiv.sp]]; set deck [read $f]; close $f
    if {[info exists ::rdiv_edit]} { set deck [string map $::rdiv_edit $deck] }
    set lines [split $deck \n]
    set f [open [file join $dir run.sp] w]
    puts $f [join [linsert $lines 1 ".include cells.spice"] \n]
    close $f
    set here [pwd]
    cd $dir
    try {
        catch {exec ngspice -b run.sp 2>@1} out
    } finally {
        cd $here
    }
    if {[regexp -line {^\s*(Error|error:).*$} $out line]} { error "ngspice: $line" }
    set fig {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { dict set fig $name $value }
    if {![dict exists $fig ratio_err_pct]} { error "no ratio_err_pct in the bench's output" }
    return $fig
}

# The worst of the three tap errors in %, from the resistances.
proc rdiv_worst {top mid hys tail e} {
    foreach v {top mid hys tail e} { set $v [expr {double([set $v])}] }
    set t [expr {$top + $mid + $hys}]
    set errs [list [expr {100*abs(($mid + $hys)/$t - 17/28.0)/(17/28.0)}] \
                   [expr {100*abs($hys/$t - 2/28.0)/(2/28.0)}] \
                   [expr {100*abs($e/($tail + $e) - 0.5)/0.5}]]
    return [tcl::mathfunc::max {*}$errs]
}

# Within 1e-4 of the worst worked out here, and over or under the row's 0.5 % as said.
proc rdiv_case {case args} {
    set fig [rdiv_bench $case {*}$args]
    set want [rdiv_worst {*}$args]
    set got [dict get $fig ratio_err_pct]
    return [list [expr {abs($got - $want) < 1e-4 * max(1.0, $want)}] [expr {$got > 0.5 ? "over" : "within"}] \
                [expr {[dict get $fig ref_err_pct] == 0 ? "nil" : "not nil"}]]
}

test rdiv-bench-exact "ideal dividers in segment counts read nil error" -body {
    rdiv_case exact 11 15 2 4 4
} -result {1 within nil}

# unequal errors in each order: the trip tap worst, the hysteresis tap worst, the PTAT tap worst
test rdiv-bench-tap-worst "TAP off most: the worst is TAP's" -body {
    rdiv_case tapworst 11.05 15 2 4 4.002
} -result {1 within nil}

test rdiv-bench-hys-worst "HYS off most: the worst is HYS's" -body {
    rdiv_case hysworst 11 15 2.004 4.002 4
} -result {1 within nil}

test rdiv-bench-m-worst "M off most: the worst is M's, in either direction" -body {
    list [rdiv_case mworst_lo 11.01 15 2 4.012 4] [rdiv_case mworst_hi 11 15.001 2 4 4.012]
} -result {{1 within nil} {1 within nil}}

# just past the row's 0.5 %: M/A of 0.5025 is 0.5 % off; 4.0404 in 8.0404 is 0.5025 % off,
# 4.0400 in 8.0400 0.4975 %
test rdiv-bench-past-limit "a tap just past 0.5 % reads over the row, one just inside within" -body {
    list [rdiv_case past 11 15 2 4 4.0404] [rdiv_case inside 11 15 2 4 4.0400]
} -result {{1 over nil} {1 within nil}}

test rdiv-bench-missing-cell "a cell the deck instantiates missing from the netlist fails the run" -body {
    set ::rdiv_edit {rdiv_rppd_ptat nokit_ptat}
    try { rdiv_bench missing 11 15 2 4 4 } finally { unset ::rdiv_edit }
} -returnCodes error -match glob -result {ngspice: *}

# the self-check: the same slip in the measurement of the cells and of their ideal twins
test rdiv-bench-swapped-tap "a tap swapped in the measurement stops the run with the twins' error" -body {
    set ::rdiv_edit {{v(tap)/v(top) - 17/28} {v(hys)/v(top) - 17/28} {v(tap_r)/v(top_r) - 17/28} {v(hys_r)/v(top_r) - 17/28}}
    try { rdiv_bench swapped 11 15 2 4 4 } finally { unset ::rdiv_edit }
} -returnCodes error -result {ngspice: Error: rdiv: the ideal twins measure off their segment counts, so the measurement is wrong}

rename draws {}
rename refused {}
rename drc_flags {}
rename res_devices {}
rename gds_records {}
rename gds_boxes {}
rename rdiv_bench {}
rename rdiv_worst {}
rename rdiv_case {}
unset ::resdir
cleanupTests
