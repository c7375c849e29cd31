# p_1v on the extracted block: tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "p1v_extracted.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root sizing p1v_extracted.tcl]

set ::p1vx_points {# p1v953 points, corner ss_0, 216 p+ terminals with substrate PNPs

| point | P_av dBm | P_del dBm | V_DC V | PCE % | segments |
|---|---|---|---|---|---|
| v1_w1 | 4.977 | -3.137 | 0.9825 | 19.88 | 1 |
| v1_0_f | 5.043 | -2.946 | 1.0211 | 20.55 | 2 |
| v1_c | 5.103 | -2.776 | 1.0398 | 20.49 | 3 |
}

# A MOS as netlist::flatten gives it
proc p1vx_mos {model nodes} {
    dict create path xdut.x1 kind mos model $model nodes $nodes params {}
}

test p1vx-points-1 {the points of a p1v953 table, in its order} -setup {
    set f [makeFile $::p1vx_points p1vx_points.md]
} -body {
    lmap q [::p1vx::read_points $f] { list [dict get $q tag] [dict get $q pdel_dbm] }
} -cleanup {
    removeFile p1vx_points.md
} -result {{v1_w1 -3.137} {v1_0_f -2.946} {v1_c -2.776}}

test p1vx-points-2 {a garbled number in a point's row is an error, not a skipped point} -setup {
    set f [makeFile [string map {0.9825 0.98z5} $::p1vx_points] p1vx_points.md]
} -body {
    ::p1vx::read_points $f
} -cleanup {
    removeFile p1vx_points.md
} -returnCodes error -match glob -result {*'0.98z5' is not a number*}

test p1vx-points-3 {a missing file and a table with no point are errors} -setup {
    set f [makeFile "# p1v953 points\n\n| point | P_av dBm | P_del dBm | V_DC V |\n|---|---|---|---|\n" p1vx_empty.md]
} -body {
    list [catch {::p1vx::read_points [file join [temporaryDirectory] nothing.md]} m1] [string match "*no file*" $m1] \
        [catch {::p1vx::read_points $f} m2] [string match "*holds no point*" $m2]
} -cleanup {
    removeFile p1vx_empty.md
} -result {1 1 1 1}

test p1vx-bracket-1 {the crossing interpolated on V_DC, in available and delivered power} -setup {
    set f [makeFile $::p1vx_points p1vx_points.md]
} -body {
    lassign [::p1vx::bracket [::p1vx::read_points $f] 1.0] pav pdel a b
    list [format %.3f $pav] [format %.3f $pdel] [dict get $a tag] [dict get $b tag]
} -cleanup {
    removeFile p1vx_points.md
} -result {5.007 -3.050 v1_w1 v1_0_f}

test p1vx-bracket-2 {a point exactly at 1.0 V is the upper end; one a hair under it the lower} -body {
    set pts [list [dict create tag a pav_dbm 4.0 pdel_dbm -4.0 vdc 0.9] [dict create tag b pav_dbm 5.0 pdel_dbm -3.0 vdc 1.0] \
                 [dict create tag c pav_dbm 6.0 pdel_dbm -2.0 vdc 1.1]]
    set at [lmap x [lrange [::p1vx::bracket $pts 1.0] 2 3] { dict get $x tag }]
    lset pts 1 [dict replace [lindex $pts 1] vdc 0.9999]
    list $at [lmap x [lrange [::p1vx::bracket $pts 1.0] 2 3] { dict get $x tag }]
} -result {{a b} {b c}}

test p1vx-place-1 {a finger by its nets: cell, class, the node it drains and the one it gates on} -body {
    list [::p1vx::place [p1vx_mos sg13_hv_nmos {xdut.x_n2__label8xt3 xdut.y_n2__label9xt20 xdut.c__label1xt28 xdut.c__label1xt40}]] \
        [::p1vx::place [p1vx_mos sg13_hv_nmos {0 xdut.x_n1__label6xt24 xdut.y_n1__label7xt0 xdut.vss__label0xt30}]] \
        [::p1vx::place [p1vx_mos sg13_hv_pmos {xdut.y_p3__label17xt1 xdut.x_p3__label16xt27 vdd xdut.b__label4xt0}]]
} -result {{n2 nmos pair X Y} {n1 nmos pair Y X} {p3 pmos pair Y X}}

test p1vx-place-2 {dummies by the net they sit on: an NMOS one on L, a PMOS one on H} -body {
    list [::p1vx::place [p1vx_mos sg13_hv_nmos {xdut.d__label2xt25 xdut.d__label2xt34 xdut.d__label2xt25 xdut.d__label2xt35}]] \
        [::p1vx::place [p1vx_mos sg13_hv_pmos {xdut.c__label1xt8 xdut.c__label1xt7 xdut.c__label1xt0 xdut.vss__label0xt15}]]
} -result {{n3 nmos dummy - -} {n1 pmos dummy - -}}

test p1vx-place-3 {a finger on no cell's nodes, or on a wrong rail, is an error} -body {
    list [catch {::p1vx::place [p1vx_mos sg13_hv_nmos {xdut.q__1 xdut.q__2 xdut.r__3 xdut.r__4}]} m1] [string match "*belongs to no cell*" $m1] \
        [catch {::p1vx::place [p1vx_mos sg13_hv_nmos {xdut.x_n2__1 xdut.y_n2__2 xdut.d__3 xdut.c__4}]} m2] [string match "*not c*" $m2]
} -result {1 1 1 1}

test p1vx-orient {a finger with its source on X is turned round; the schematic's order stays} -body {
    list [dict get [::p1v::cell_oriented [p1vx_mos sg13_hv_nmos {xdut.vss__label0xt31 xdut.x_n1__label6xt24 xdut.y_n1__label7xt0 xdut.vss__label0xt30}]] nodes] \
        [dict get [::p1v::cell_oriented [p1vx_mos sg13_hv_nmos {xdut.x_p1 xdut.y_p1 vmid vmid}]] nodes]
} -result {{xdut.y_n1__label7xt0 xdut.x_n1__label6xt24 xdut.vss__label0xt31 xdut.vss__label0xt30} {xdut.x_p1 xdut.y_p1 vmid vmid}}

# A finger's figures as p1v::measure gives them
proc p1vx_fig {pf od} {
    dict create p_fwd $pf p_rev 0.0 i_fwd 1e-4 i_rev 0.0 p_j 0.0 p_dev $pf od_peak $od
}

test p1vx-by-cell {fingers summed by cell, class, role and drain; the overdrive's range either way round} -body {
    set places {xdut.x1 {n2 nmos pair X Y} xdut.x2 {n2 nmos pair X Y} xdut.x3 {n2 nmos pair Y X}}
    set g1 [::p1vx::by_cell $places [list [list xdut.x1 nmos [p1vx_fig 2e-6 0.21]] [list xdut.x2 nmos [p1vx_fig 3e-6 0.19]] \
                                         [list xdut.x3 nmos [p1vx_fig 4e-6 0.20]]]]
    set g2 [::p1vx::by_cell $places [list [list xdut.x2 nmos [p1vx_fig 3e-6 0.19]] [list xdut.x1 nmos [p1vx_fig 2e-6 0.21]] \
                                         [list xdut.x3 nmos [p1vx_fig 4e-6 0.20]]]]
    set s [::p1vx::sum_groups $g1 "n2 nmos pair *"]
    list [dict size $g1] [dict get $g1 {n2 nmos pair X} od_lo] [dict get $g1 {n2 nmos pair X} od_hi] \
        [dict get $g2 {n2 nmos pair X} od_lo] [dict get $g2 {n2 nmos pair X} od_hi] \
        [format %.1e [dict get $s p_fwd]] [format %.3f [dict get $s od_peak]] [dict get $s n]
} -cleanup {
    rename p1vx_fig {}
} -result {2 0.19 0.21 0.19 0.21 9.0e-06 0.200 3}

test p1vx-by-cell-bad {a finger the block does not hold, or a pattern no group matches, is an error} -body {
    list [catch {::p1vx::by_cell {} [list [list xdut.x9 nmos {}]]} m1] [string match "*no device xdut.x9*" $m1] \
        [catch {::p1vx::sum_groups {} "n1 nmos pair *"} m2] [string match "*no device group*" $m2]
} -result {1 1 1 1}

test p1vx-largest {the largest loss, whichever order the two come in} -body {
    list [::p1vx::largest {nmos 2.0e-4 pmos 1.5e-4}] [::p1vx::largest {pmos 1.5e-4 nmos 2.0e-4}]
} -result {{nmos 2.0e-4} {nmos 2.0e-4}}

test p1vx-largest-bad {no loss, or a loss that is no number, is an error} -body {
    list [catch {::p1vx::largest {}} m1] [catch {::p1vx::largest {nmos 2.0e-4 pmos nan?}} m2] $m2
} -result {1 1 {p1vx: loss pmos is 'nan?', not a number}}

test p1vx-own-gate {each pair finger's body moved to its gate node; dummies keep theirs} -body {
    lassign [::p1vx::own_gate_bodies [join {
        {X11 x_n1__label6xt3 y_n1__label7xt25 VSS__label0xt1 VSS__label0xt0 sg13_hv_nmos w=8u l=0.45u}
        {X37 VSS__label0xt24 VSS__label0xt29 VSS__label0xt24 VSS__label0xt30 sg13_hv_nmos w=8u l=0.45u}
        {X12 x_n1__label6xt5 y_n1__label7xt13 c__label1xt3 VSS__label0xt15 sg13_hv_pmos w=8u l=0.4u}
    } \n]] text n
    list $n {*}[split $text \n]
} -result {1 {X11 x_n1__label6xt3 y_n1__label7xt25 VSS__label0xt1 y_n1__label7xt25 sg13_hv_nmos w=8u l=0.45u} {X37 VSS__label0xt24 VSS__label0xt29 VSS__label0xt24 VSS__label0xt30 sg13_hv_nmos w=8u l=0.45u} {X12 x_n1__label6xt5 y_n1__label7xt13 c__label1xt3 VSS__label0xt15 sg13_hv_pmos w=8u l=0.4u}}

test p1vx-own-gate-none {a netlist with no pair NMOS to re-tie is an error, not an unchanged copy} -body {
    ::p1vx::own_gate_bodies "X12 x_n1__5 y_n1__13 c__3 VSS__15 sg13_hv_pmos w=8u l=0.4u"
} -returnCodes error -match glob -result {*no NMOS of a pair*}

rename p1vx_mos {}
unset ::p1vx_points
dict unset ::netlist::kit p1v_npn
namespace delete ::p1vx ::p1v
