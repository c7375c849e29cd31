# Tests of the rectifier's sizing study, sizing/lib_rect.tcl and sizing/size_rect.tcl: the
# margins just past each limit, the choice with unequal margins in both orders, a failed
# candidate never chosen and never a 0 margin, a partial candidate that could still win, the
# results CSV and run record (good, missing, empty and garbled files, which must fail), the
# report and rectifier/sizes.tcl from a fixture CSV, the fingers and netlists of a candidate,
# the corner headers, and the committed sizes against the cells and their schematics.
# Run by tests/magic.tcl (`make suite T=sizing.test`).

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "sizing.test runs inside Magic through tests/magic.tcl"
}
namespace import -force ::impkit_test::known_miss

source [file join $::impkit_test::root sizing lib_rect.tcl]
source [file join $::impkit_test::root benches lib netlist.tcl]
set ::sz_fix [file join $::impkit_test::root tests fixtures sizing]
set ::sz_lim {pce_peak {min 35.0} p_1v {max -4.0} span_25 {min 8.0}}

# Rows of one candidate at the seven corners, every corner's figures {pce p1v span}, except
# those named in over (corner -> figures) and failed (corners whose run failed).
proc sz_rows {name figs {over {}} {failed {}}} {
    set out {}
    foreach c $::rectsize::corners {
        set f [expr {[dict exists $over $c] ? [dict get $over $c] : $figs}]
        lassign $f pce p1v span
        set r [dict create candidate $name role move wn_um 64 nf_n 8 wp_um 64 nf_p 8 cc_units 8 cc_pf 2.0 \
                   corner $c pnp 1 status ok pce_peak_pct $pce p1v_dbm $p1v span25_db $span]
        if {$c in $failed} {
            dict set r status failed
            foreach k {pce_peak_pct p1v_dbm span25_db} { dict set r $k "" }
        }
        lappend out $r
    }
    return $out
}

proc sz_choose {args} {
    rectsize::choose [rectsize::scores [concat {*}$args] $::sz_lim $::rectsize::corners]
}

proc sz_near {a b tol} { expr {abs($a - $b) <= $tol} }

# --- margins ---

test sizing-margin-values "margins in dB: pce 70% is 10 log10 2 over 35%, p1v -5 dBm 1 dB under -4, span 10 dB 2 over 8" -body {
    set m [rectsize::margins {pce_peak_pct 70.0 p1v_dbm -5.0 span25_db 10.0} $::sz_lim]
    list [sz_near [dict get $m pce_peak] 3.0103 1e-4] [dict get $m p_1v] [dict get $m span_25]
} -result {1 1.0 2.0}

test sizing-margin-past "just past each limit the margin is negative; on it, 0" -body {
    set a [rectsize::margins {pce_peak_pct 34.99 p1v_dbm -3.99 span25_db 7.99} $::sz_lim]
    set b [rectsize::margins {pce_peak_pct 35.0 p1v_dbm -4.0 span25_db 8.0} $::sz_lim]
    list [expr {[dict get $a pce_peak] < 0}] [expr {[dict get $a p_1v] < 0}] [expr {[dict get $a span_25] < 0}] \
         [dict get $b pce_peak] [dict get $b p_1v] [dict get $b span_25]
} -result {1 1 1 0.0 0.0 0.0}

test sizing-margin-loss "the extraction loss taken comes off every margin" -body {
    set m [rectsize::margins {pce_peak_pct 35.0 p1v_dbm -5.0 span25_db 10.0} $::sz_lim 0.25]
    list [dict get $m pce_peak] [dict get $m p_1v] [dict get $m span_25]
} -result {-0.25 0.75 1.75}

test sizing-margin-garbled "a figure missing, not a number, or a PCE of 0 is an error, never a margin" -body {
    list [catch {rectsize::margins {pce_peak_pct 50 p1v_dbm -5} $::sz_lim} a] \
         [catch {rectsize::margins {pce_peak_pct 50 p1v_dbm abc span25_db 9} $::sz_lim} b] \
         [catch {rectsize::margins {pce_peak_pct 0 p1v_dbm -5 span25_db 9} $::sz_lim} c] $a $b
} -match glob -result {1 1 1 {*span25_db*} {*p1v_dbm*'abc'*}}

test sizing-ext-loss "the drawn pair's V_DC over the schematic's is a gain of 0.030 dB: none taken" -body {
    lassign [rectsize::ext_loss] m t
    list [format %.3f $m] $t
} -result {-0.030 0.0}

# --- the choice ---

test sizing-choose-order-1 "unequal least margins, the better second: it is chosen" -body {
    sz_choose [sz_rows a {60 -3.0 10}] [sz_rows b {60 -3.2 10}]
} -result b

test sizing-choose-order-2 "the same two in the other order: the better is still chosen" -body {
    sz_choose [sz_rows b {60 -3.2 10}] [sz_rows a {60 -3.0 10}]
} -result b

test sizing-choose-least "the least margin over rows and corners decides, not the best corner: one bad corner loses" -body {
    list [sz_choose [sz_rows a {70 -5.0 12} {ss_0 {70 -2.0 12}}] [sz_rows b {50 -3.5 9}]] \
         [sz_choose [sz_rows b {50 -3.5 9}] [sz_rows a {70 -5.0 12} {ss_0 {70 -2.0 12}}]]
} -result {b b}

test sizing-choose-rows "the least row can be any row: a span of 8.1 dB (0.1 over) loses to p1v 0.5 dB under at -4.6" -body {
    list [sz_choose [sz_rows a {60 -6.0 8.1}] [sz_rows b {60 -4.6 12}]] \
         [sz_choose [sz_rows b {60 -4.6 12}] [sz_rows a {60 -6.0 8.1}]]
} -result {b b}

test sizing-choose-tie "within the tie of 0.02 dB the earlier is kept; 0.03 dB better wins" -body {
    list [sz_choose [sz_rows a {60 -3.00 10}] [sz_rows b {60 -3.01 10}]] \
         [sz_choose [sz_rows a {60 -3.00 10}] [sz_rows b {60 -3.03 10}]]
} -result {a b}

# A candidate's rows with its C_c units set.
proc sz_units {rows units} {
    lmap r $rows { dict replace $r cc_units $units cc_pf [expr {$units * 0.25}] }
}

test sizing-choose-area "within the tie the fewer C_c units win, in either order; past the tie the better margin wins" -body {
    list [sz_choose [sz_rows a {60 -3.00 10}] [sz_units [sz_rows b {60 -3.01 10}] 4]] \
         [sz_choose [sz_units [sz_rows b {60 -3.01 10}] 4] [sz_rows a {60 -3.00 10}]] \
         [sz_choose [sz_rows a {60 -3.00 10}] [sz_units [sz_rows b {60 -2.97 10}] 4]] \
         [sz_choose [sz_units [sz_rows b {60 -2.97 10}] 4] [sz_rows a {60 -3.00 10}]]
} -result {b b a a}

test sizing-could-win "a partial candidate within the tie could still win with fewer units, not with more; past the tie it could" -body {
    set sc [rectsize::scores [concat [sz_rows a {60 -3.00 10}] [sz_units [lrange [sz_rows b {60 -3.01 10}] 0 1] 4] \
                [sz_units [lrange [sz_rows c {60 -3.01 10}] 0 1] 12] [sz_units [lrange [sz_rows d {60 -3.03 10}] 0 1] 12]] \
                $::sz_lim $::rectsize::corners]
    set a [dict get $sc a]
    list [rectsize::could_win [dict get $sc b] $a -1.0] [rectsize::could_win [dict get $sc c] $a -1.0] \
         [rectsize::could_win [dict get $sc d] $a -1.0] [catch {rectsize::choose $sc} m] [string match "*candidate b*could still be chosen*" $m]
} -result {1 0 1 1 1}

test sizing-failed-never "a candidate with one failed run is never chosen, whatever its other corners" -body {
    list [sz_choose [sz_rows a {90 -8.0 20} {} {fs_85}] [sz_rows b {60 -3.0 10}]] \
         [sz_choose [sz_rows b {60 -3.0 10}] [sz_rows a {90 -8.0 20} {} {fs_85}]]
} -result {b b}

test sizing-failed-not-zero "a failed run is no margin, not 0: a candidate at -1.1 dB is chosen over it" -body {
    set sc [rectsize::scores [concat [sz_rows a {60 -4.0 8.0} {} {ss_0}] [sz_rows b {60 -2.9 10}]] $::sz_lim $::rectsize::corners]
    list [dict get $sc a state] [dict get $sc a least] [rectsize::choose $sc]
} -result {failed {} b}

test sizing-failed-only "when every candidate failed somewhere there is no choice: an error" -body {
    list [catch {sz_choose [sz_rows a {60 -5 10} {} {ss_0}] [sz_rows b {60 -5 10} {} {tt_27}]} m] $m
} -match glob -result {1 {*no candidate ran at every corner*}}

test sizing-partial-bound "a partial candidate whose bound is over the chosen margin stops the choice; one under it does not" -body {
    set a [sz_rows a {60 -3.0 10}]
    set hi [lrange [sz_rows p {60 -3.5 10}] 0 1]
    set lo [lrange [sz_rows p {60 -2.5 10}] 0 1]
    list [catch {sz_choose $a $hi} m] [sz_choose $a $lo] [dict get [rectsize::scores $lo $::sz_lim $::rectsize::corners] p state]
} -result {1 a partial}

# --- the results CSV and the run record ---

test sizing-csv-good "the fixture reads: 24 rows; the choice, on the rows with the PNPs only, is n96p64c8 at -1.010 dB, p_1v at ss_0" -body {
    set rows [rectsize::read_csv $::sz_fix/good.csv]
    set sc [rectsize::scores $rows $::sz_lim $::rectsize::corners]
    set b [rectsize::choose $sc]
    list [llength $rows] $b [format %.3f [dict get $sc $b least]] [dict get $sc $b row] [dict get $sc $b corner] \
         [dict get $sc n64p64c12 state] [dict get $sc n32p64c8 state]
} -result {24 n96p64c8 -1.010 p_1v ss_0 failed partial}

test sizing-csv-missing "a missing results file fails" -body {
    list [catch {rectsize::read_csv $::sz_fix/no_such.csv} m] $m
} -match glob -result {1 {*no such file}}

foreach {f msg} {
    empty.csv {*empty file}
    bad_header.csv {*header is*}
    text_in_number.csv {*p1v_dbm: '-3.1x6' is not a number}
    short_row.csv {*line 5 has 20 fields, not 21}
    bad_pnp.csv {*pnp '2', not 0 or 1}
    bad_status.csv {*status 'done'}
    failed_no_note.csv {*a failed run without a note}
    twice.csv {*n64p64c8 ss_0 pnp 1 twice}
    sizes_differ.csv {*with other sizes than before}
    ok_missing_figure.csv {*'' is not a number}
} {
    test sizing-csv-[file rootname $f] "a garbled results file fails: $f" -body {
        list [catch {rectsize::read_csv $::sz_fix/$f} m] $m
    } -match glob -result [list 1 $msg]
}

test sizing-run-record "the run record reads; a garbled or missing one fails" -body {
    list [dict get [rectsize::read_run $::sz_fix/run.txt] command] \
         [catch {rectsize::read_run $::sz_fix/run_garbled.txt} a] [catch {rectsize::read_run $::sz_fix/none.txt} b] $a
} -match glob -result {{tclsh sizing/size_rect.tcl --jobs 3} 1 1 {*can't read: this line is not a key}}

# --- the report and rectifier/sizes.tcl ---

test sizing-report-fixture "the report of the fixture: generated, the chosen sizes, each row's worst and margin, the failed run" -body {
    set rows [rectsize::read_csv $::sz_fix/good.csv]
    set lim [dict merge $::sz_lim {vpair_10dbm {max 3.3} rail_10dbm {max 4.2}}]
    set cut [rectsize::first_cut [file join $::impkit_test::root sizing results] 8 10e3]
    lassign [rectsize::report $rows [rectsize::read_run $::sz_fix/run.txt] $lim $cut {3.3 4.2}] md best
    list $best [string match "*Generated by `tclsh sizing/size_rect.tcl --report`*" $md] \
        [string match "*run `tclsh sizing/size_rect.tcl --jobs 3` of 2026-12-22*" $md] \
        [string match "*\n| p_1v | at most -4.0 | -2.990 | ss_0 | -1.010, unmet | size_rect, n96p64c8 |\n*" $md] \
        [string match "*\n| span_25 | at least 8.0 | 8.270 | ss_85 | +0.270 | size_rect, n96p64c8 |\n*" $md] \
        [string match "*\n| pce_peak | at least 35.0 | 48.100 | ss_85 | +1.381 | size_rect, n96p64c8 |\n*" $md] \
        [string match "*n64p64c12 at ss_85: pcesweep: after 6 moves*" $md] \
        [string match "*| n64p64c12 | move |*| failed at ss_85: its runs at ss_0 bound it at -0.500 dB, over the chosen's | none |*" $md] \
        [string match "*24 runs (2 failed), 68.2 core-minutes*" $md] \
        [string match "*\n| ss_0 | with | 4.100 | 4.250 | yes | 5.600 | XCX_p3 | yes: stack |\n| ss_0 | without | 5.100 | 5.200 | yes | 4.900 | XCY_p3 | yes: stack |\n*" $md] \
        [string match "*\n| fs_85 | without | not run |*" $md] \
        [string match "*\n| tt_27 | without | failed: rf: g14 did not settle in 6 segments |*" $md] \
        [string match "*n96p64c8 at tt_27 without PNPs: rf: g14*" $md]
} -result {n96p64c8 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing-sizes-text "rectifier/sizes.tcl of the fixture's choice: generated, names its run, 12 fingers of 8 um" -body {
    set rows [rectsize::read_csv $::sz_fix/good.csv]
    set sc [rectsize::scores $rows $::sz_lim $::rectsize::corners]
    set t [rectsize::sizes_text [dict get $sc n96p64c8] n96p64c8 [rectsize::read_run $::sz_fix/run.txt]]
    set rs [apply {{t} { eval $t; set rect_sizes }} $t]
    list [string match "# Generated by*--jobs 3*" $t] [dict get $rs candidate] \
        [dict get $rs xpair_n_rect] [dict get $rs cmim_cc]
} -result {1 n96p64c8 {type n w 8 l 0.45 nf 12} {units 8 rows 2 cols 4 w 12.86 l 12.86}}

test sizing-first-cut "the first cut on the committed fit: six junction drops of 0.70 to 0.90 V, the 0 C corners above 27 C" -body {
    set cut [rectsize::first_cut [file join $::impkit_test::root sizing results] 8 10e3]
    set ok 1
    foreach c $cut {
        if {[dict get $c vj] < 0.70 || [dict get $c vj] > 0.90} { set ok 0 }
        if {abs([dict get $c vlim] - 6.0 * [dict get $c vj]) > 1e-5} { set ok 0 }
    }
    set v [dict create]
    foreach c $cut { dict set v [dict get $c corner] [dict get $c vlim] }
    list [llength $cut] $ok [expr {[dict get $v ss_0] > [dict get $v tt_27]}] [expr {[dict get $v tt_27] > [dict get $v ss_85]}]
} -result {5 1 1 1}

# --- sizes, netlists, headers ---

test sizing-fingers "fingers: the fewest, a multiple of 4, at most 10 um on the 5 nm grid; too narrow fails" -body {
    list [rectsize::fingers 32] [rectsize::fingers 64] [rectsize::fingers 80] [rectsize::fingers 96] \
         [rectsize::fingers 48] [catch {rectsize::fingers 1.0} m] $m
} -match glob -result {{4 8.0} {8 8.0} {8 10.0} {12 8.0} {8 6.0} 1 {*no finger count*}}

test sizing-grid "C_c arrays: 4 units 2 x 2, 8 units 2 x 4, 12 units 3 x 4; 0 units fails" -body {
    list [rectsize::grid_of 4] [rectsize::grid_of 8] [rectsize::grid_of 12] [catch {rectsize::grid_of 0}]
} -result {{2 2} {2 4} {3 4} 1}

test sizing-cmim-text "the cmim_cc schematic at 4 units and cmim_ccs at 8 are the committed ones, word for word" -body {
    list [expr {[rectsize::cmim_cc_text 4] eq [rectsize::slurp [file join $::impkit_test::root cells cmim_cc.spice]]}] \
         [expr {[rectsize::cmim_ccs_text 8] eq [rectsize::slurp [file join $::impkit_test::root cells cmim_ccs.spice]]}]
} -result {1 1}

test sizing-xpair-text "a pair at 96 um: both devices w=96u ng=12, l kept; a schematic with one device fails" -body {
    set t [rectsize::xpair_text [rectsize::slurp [file join $::impkit_test::root cells xpair_n_rect.spice]] 96 12]
    set one "XM1 XA XB S B sg13_hv_nmos w=64u l=0.45u ng=8\n"
    list [llength [regexp -all -inline {sg13_hv_nmos w=96u l=0.45u ng=12} $t]] [catch {rectsize::xpair_text $one 96 12} m] $m
} -match glob -result {2 1 {*1 sg13_hv device lines*}}

test sizing-dut "a candidate's netlist reads with the benches' reader: 12 NMOS at 96 um, 12 PMOS at 32 um, 3 pF a C_c: 96 MIM units single, 192 stacked, 64 in C_S" -body {
    set c [rectsize::candidate x move 96 32 12]
    set f [makeFile [rectsize::dut_text $c] sz_dut.spice]
    set devs [netlist::flatten [netlist::read $f] rect_ldcf {rfp rfn vdd vmid 0} xdut]
    removeFile sz_dut.spice
    set n 0; set p 0; set m 0; set other {}
    foreach d $devs {
        switch -- [dict get $d model] {
            sg13_hv_nmos { if {[dict get $d params w] eq "96u" && [dict get $d params ng] eq "12"} { incr n } }
            sg13_hv_pmos { if {[dict get $d params w] eq "32u" && [dict get $d params ng] eq "4"} { incr p } }
            cap_cmim { incr m }
            default { lappend other [dict get $d model] }
        }
    }
    list $n $p $m $other [format %.4f [dict get $c cc_pf]]
} -result {12 12 352 {} 3.0015}

test sizing-header "corner headers as signoff writes them: ss_0 wcs and dio_ss, sf_0 typical and dio_tt; a wrong process fails" -body {
    set t [dict create]
    foreach c [vth_sweep::read_corners [file join $::impkit_test::root signoff corners.toml]] { dict set t [dict get $c name] $c }
    set ss [rectsize::header [dict get $t ss_0] /k]
    set sf [rectsize::header [dict get $t sf_0] /k]
    list [string match "*cornerMOShv.lib mos_ss\n*cornerCAP.lib cap_wcs\n*cornerDIO.lib dio_ss\n*.temp 0\n*" $ss] \
         [string match "*cornerMOShv.lib mos_sf\n*cornerCAP.lib cap_typ\n*cornerHBT.lib hbt_typ\n*cornerDIO.lib dio_tt\n*" $sf] \
         [catch {rectsize::header {name nokit_0 process xx temp 0} /k}]
} -result {1 1 1}

test sizing-limits "the limits come from the locked file: 35, -4, 8; a spec that is not there fails" -body {
    set f [file join $::impkit_test::root signoff rectifier.limits.toml]
    list [rectsize::limits $f {pce_peak p_1v span_25}] [catch {rectsize::limits $f {p_1v no_such_row}} m] $m
} -match glob -result {{pce_peak {min 35.0} p_1v {max -4.0} span_25 {min 8.0}} 1 {*has no spec no_such_row}}

# --- the search's refinements (sizing/size_rect.tcl) ---

source [file join $::impkit_test::root sizing size_rect.tcl]

# Scores as rectsize::scores gives them: name -> least margin, all partial.
proc sz_sc {pairs} {
    set sc [dict create]
    foreach {n l} $pairs { dict set sc $n [dict create state partial least $l] }
    return $sc
}

test sizing-refine "refinements: the best move one step further, and the improving moves together; none when no move beats the baseline by the tie" -body {
    set ::size_rect::cands [list [size_rect::cand baseline 64 64 8]]
    foreach m $::size_rect::moves { lappend ::size_rect::cands [size_rect::cand move {*}$m] }
    set a [size_rect::refinements [sz_sc {n64p64c8 -1.1 n32p64c8 -1.2 n96p64c8 -1.0 n64p32c8 -1.2 n64p96c8 -1.2 n64p64c4 -1.2 n64p64c12 -1.05}]]
    set b [size_rect::refinements [sz_sc {n64p64c8 -1.1 n32p64c8 -1.2 n96p64c8 -1.09 n64p32c8 -1.2 n64p96c8 -1.2 n64p64c4 -1.095 n64p64c12 -1.3}]]
    set c [size_rect::refinements [sz_sc {n64p64c8 -1.1 n32p64c8 -1.2 n96p64c8 -1.2 n64p32c8 -0.9 n64p96c8 -1.2 n64p64c4 -1.2 n64p64c12 {}}]]
    list [lmap x $a { dict get $x name }] [lmap x $b { dict get $x name }] [lmap x $c { dict get $x name }]
} -result {{n128p64c8 n96p64c12} {} {}}

# --- the committed results ---

test sizing-committed "the committed CSV chooses what rectifier/sizes.tcl names, and cells/sizes.tcl and the schematics carry its sizes" -body {
    set root $::impkit_test::root
    set rows [rectsize::read_csv [file join $root sizing results size_rect.csv]]
    lassign [rectsize::ext_loss] m loss
    set b [rectsize::choose [rectsize::scores $rows [rectsize::limits [file join $root signoff rectifier.limits.toml] {pce_peak p_1v span_25}] $::rectsize::corners $loss]]
    set sz_rs [apply {{f} { source $f; set rect_sizes }} [file join $root rectifier sizes.tcl]]
    set sz_ks [apply {{f} { source $f; set impkit_sizes }} [file join $root cells sizes.tcl]]
    set bad {}
    if {[dict get $sz_rs candidate] ne $b} { lappend bad "sizes.tcl names [dict get $sz_rs candidate], the CSV chooses $b" }
    foreach cell {xpair_n_rect xpair_p_rect} {
        set r [dict get $sz_rs $cell]; set k [dict get $sz_ks $cell]
        foreach key {w l nf} {
            if {[dict get $r $key] != [dict get $k $key]} { lappend bad "$cell $key: [dict get $r $key] against cells/sizes.tcl [dict get $k $key]" }
        }
        set text [rectsize::slurp [file join $root cells $cell.spice]]
        set want [format "w=%su l=%su ng=%d" [rectsize::fmt_um [expr {[dict get $r w] * [dict get $r nf]}]] [format %.2f [dict get $r l]] [dict get $r nf]]
        if {[llength [regexp -all -inline $want $text]] != 2} { lappend bad "cells/$cell.spice lacks '$want' twice" }
    }
    set r [dict get $sz_rs cmim_cc]; set k [dict get $sz_ks cmim_cc]
    if {[dict get $r rows] * [dict get $r cols] != [dict get $r units] || [dict get $k rows] * [dict get $k cols] != [dict get $r units]} {
        lappend bad "cmim_cc: [dict get $r units] units against cells/sizes.tcl [dict get $k rows] x [dict get $k cols]"
    }
    if {[rectsize::cmim_cc_text [dict get $r units]] ne [rectsize::slurp [file join $root cells cmim_cc.spice]]} {
        lappend bad "cells/cmim_cc.spice is not [dict get $r units] units"
    }
    set bad
} -result {}

rename sz_rows {}
rename sz_choose {}
rename sz_near {}
rename sz_sc {}
unset -nocomplain sz_rs sz_ks
namespace delete ::rectsize
namespace delete ::size_rect
namespace delete ::bodyfit
namespace delete ::vth_sweep
cleanupTests
