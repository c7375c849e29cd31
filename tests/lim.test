# Rail limiter bench tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "lim.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root benches lib lim.tcl]
set ::lfix [file join $::impkit_test::root tests fixtures lim]

# read a fixture
proc lfix {name ncol} { lim::read_table [file join $::lfix $name] $ncol }

# the V-I figures of the fixture curves
proc lvi {{on vi_on.dat}} {
    lim::vi_figures [lfix $on 2] [lfix vi_off.dat 2] [lfix vi_low.dat 2] 10e-6 1e-3
}

test lim-knee "the knee read from a V-I curve" -body {
    set f [lvi]
    list [format %.3f [dict get $f knee_v]] [expr {[dict get $f slope_ohm] > 10 && [dict get $f slope_ohm] < 100}] \
        [expr {[dict get $f vmax_v] > [dict get $f knee_v]}]
} -result {3.939 1 1}

test lim-below "the current below the knee from the free sweep" -body {
    set f [lvi]
    list [expr {[dict get $f i1v_ua] > 0.05 && [dict get $f i1v_ua] < 1.0}] \
        [expr {[dict get $f i09_ua] > [dict get $f i1v_ua]}]
} -result {1 1}

test lim-no-knee "a curve with no knee fails" -body {
    lvi vi_noknee.dat
} -returnCodes error -match glob -result {*no knee*}

test lim-worst-order "unequal knees over corners give the worst in both orders" -body {
    list [lim::worst {tt_27 3.94 ss_85 4.05 ff_85 3.88} max] [lim::worst {ff_85 3.88 ss_85 4.05 tt_27 3.94} max] \
        [lim::worst {tt_27 3.94 ss_85 4.05 ff_85 3.88} min] [lim::worst {ss_85 4.05 ff_85 3.88 tt_27 3.94} min]
} -result {{ss_85 4.05} {ss_85 4.05} {ff_85 3.88} {ff_85 3.88}}

test lim-worst-garbled "a corner's value that is no number fails" -body {
    lim::worst {tt_27 3.94 ss_85 nan} max
} -returnCodes error -match glob -result {*ss_85's value is 'nan'*}

test lim-pm "the phase margin of a fixture loop response" -body {
    lassign [lim::phase_margin [lfix loop.dat 3]] pm fc
    list [format %.1f $pm] [format %.3g $fc]
} -result {108.7 3.75e+07}

test lim-pm-no-crossing "a loop response with no unity-gain crossing fails" -body {
    lim::phase_margin [lfix loop_low.dat 3]
} -returnCodes error -match glob -result {*no unity-gain crossing*}

test lim-cut "a result cut off in a row fails" -body {
    lfix loop_cut.dat 3
} -returnCodes error -match glob -result {*fields, not 3*}

test lim-missing "a missing result fails" -body {
    lfix no_such.dat 2
} -returnCodes error -match glob -result {*no such file*}

test lim-garbled "a garbled value fails" -body {
    set f [makeFile "1.0 2.0\n1.5 x7\n" lim_garbled.dat]
    lim::read_table $f 2
} -cleanup { removeFile lim_garbled.dat } -returnCodes error -match glob -result {*line 2 is 'x7', not a number*}

test lim-outside "a figure outside the swept range fails" -body {
    lim::at [lfix vi_off.dat 2] 9.0 0 1
} -returnCodes error -match glob -result {*outside the table*}

test lim-open-loop "the shunt's gate is split for Tian's method, exactly once" -body {
    set t [lim::rewrite ".subckt lim_rail VDD SG VSS\nXM1 MID SG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4\nXM2 SG ND VSS VSS sg13_hv_nmos w=2u l=2u ng=1\n.ends" lim_rail tian]
    list [regexp {XM1 MID sgb_tian VSS VSS sg13_hv_nmos} $t] [regexp {Vtian sg sgb_tian} $t] [regexp {XM2 SG ND} $t]
} -result {1 1 1}

test lim-no-shunt "a cell without its shunt fails" -body {
    lim::rewrite ".subckt lim_rail VDD SG VSS\nXM2 SG ND VSS VSS sg13_hv_nmos w=2u l=2u ng=1\n.ends" lim_rail probe
} -returnCodes error -match glob -result {*no shunt device*}

# An R-C extraction splits the shunt into fingers on pieces of SG and VSS (NET__*), the drain
# and source alternating; the mirror whose drain is on SG and the dummy whose gate is on VSS
# are not the shunt.
set lim_ext ".subckt lim_rail VDD SG VSS
X50 mid_t13 SG__label1xt12 VSS__label0xt90 VSS__label0xt93 sg13_hv_nmos w=10u l=0.45u
X51 VSS__label0xt90 SG__label1xt13 mid_t12 VSS__label0xt89 sg13_hv_nmos w=10u l=0.45u
X46 SG__label1xt6 nd VSS__label0xt100 VSS__label0xt99 sg13_hv_nmos w=1u l=2u
X74 VSS__label0xt95 VSS__label0xt192 VSS__label0xt95 VSS__label0xt193 sg13_hv_nmos w=10u l=0.45u
.ends"

test lim-fingers-tian "each extracted finger's gate moves to the break" -body {
    set t [lim::rewrite $lim_ext lim_rail tian n]
    list $n [regexp {X50 mid_t13 sgb_tian VSS__label0xt90 } $t] [regexp {X51 VSS__label0xt90 sgb_tian mid_t12 } $t] \
        [regexp {X46 SG__label1xt6 nd } $t] [regexp {X74 VSS__label0xt95 VSS__label0xt192 } $t] [regexp -all {sgb_tian} $t]
} -result {2 1 1 1 1 3}

test lim-fingers-probe "each extracted finger's VSS side, drain or source, gets its own probe" -body {
    set t [lim::rewrite $lim_ext lim_rail probe n]
    list $n [regexp {Vshunt1 shunt_src1 VSS__label0xt90 0} $t] [regexp {X50 mid_t13 SG__label1xt12 shunt_src1 } $t] \
        [regexp {Vshunt2 shunt_src2 VSS__label0xt90 0} $t] [regexp {X51 shunt_src2 SG__label1xt13 mid_t12 } $t]
} -result {2 1 1 1 1}

test lim-no-cell "a netlist without the cell fails" -body {
    lim::rewrite ".subckt other VDD SG VSS\nXM1 MID SG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4\n.ends" lim_rail tian
} -returnCodes error -match glob -result {*no subcircuit lim_rail*}

cleanupTests
