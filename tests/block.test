# Rectifier floorplan tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "block.test runs inside Magic through tests/magic.tcl"
}

set ::blockdir [file join $::impkit_test::root build tests block]
file mkdir $::blockdir

# Run a driver with its save sent to the test folder instead of build/mag.
proc into_testdir {script} {
    rename ::impkit::cell_end ::impkit_test::block_end_kept
    proc ::impkit::cell_end {name dir} { ::impkit_test::block_end_kept $name $::blockdir }
    set kept [expr {[info exists ::impkit::mag_dirs] ? $::impkit::mag_dirs : {build/mag}}]
    set ::impkit::mag_dirs [list $::blockdir]
    try {
        uplevel #0 $script
    } finally {
        set ::impkit::mag_dirs $kept
        rename ::impkit::cell_end {}
        rename ::impkit_test::block_end_kept ::impkit::cell_end
    }
}

# The port names of a drawn cell in the test folder, sorted.
proc port_names {cell} {
    magic::load [file join $::blockdir $cell]
    magic::select top cell
    set out {}
    set i [magic::port first]
    while {$i >= 0} {
        lappend out [magic::port $i name]
        set i [magic::port $i next]
    }
    return [lsort $out]
}

set ::box10 [dict create c {0 0 10 10}]

test block-missing "a floorplan naming a primitive that is not drawn fails with its name" -body {
    impkit::floorplan {{A c 0 0} {B nokit_pair 20 0}} $::box10
} -returnCodes error -match glob -result {*B names the cell nokit_pair, which is not drawn*}

test block-missing-file "reading the ports of a primitive with no view fails with its name" -body {
    into_testdir { impkit::cell_ports nokit_pair }
} -returnCodes error -match glob -result {*the primitive cell nokit_pair is not drawn*}

test block-overlap "two instances that overlap by 5 nm are refused; touching ones are placed" -body {
    list [catch {impkit::floorplan {{A c 0 0} {B c 9.995 0}} $::box10} m] $m \
         [dict keys [impkit::floorplan {{A c 0 0} {B c 10 0}} $::box10]]
} -match glob -result {1 {*B (c A's neighbour) overlaps A*} {A B}}

test block-twice "an instance name given twice is refused" -body {
    impkit::floorplan {{A c 0 0} {A c 20 0}} $::box10
} -returnCodes error -match glob -result {*A is placed twice*}

test block-stack-order "unequal C_c voltages in both orders pick the larger; just past 3.3 V stacks" -body {
    list [impkit::cc_stack 3.2 3.4 3.3] [impkit::cc_stack 3.4 3.2 3.3] [impkit::cc_stack 3.3 3.3 3.3] \
         [impkit::cc_stack 3.2 3.301 3.3]
} -result {{3.4 1} {3.4 1} {3.3 0} {3.301 1}}

test block-stack-garbled "a voltage that is not a number fails" -body {
    impkit::cc_stack 3.2 x3 3.3
} -returnCodes error -match glob -result {*'x3' is not a voltage*}

test block-body "a body that is neither ldcf nor sb is refused" -body {
    impkit::ddcc_block {body nokit}
} -returnCodes error -match glob -result {*body = 'nokit' is not ldcf or sb*}

test block-stack-name "a stack naming no cell of the rectifier is refused" -body {
    impkit::ddcc_block {stack {p4}}
} -returnCodes error -match glob -result {*stack names p4*}

test block-ports "both blocks, drawn from their primitives, have exactly RFP, RFN, VDD, VMID and VSS" -setup {
    into_testdir {
        foreach c {xpair_n_rect xpair_p_rect cmim_cc cmim_ccs cmim_cs} {
            source [file join $::impkit_test::root cells $c.tcl]
        }
        source [file join $::impkit_test::root rectifier block.tcl]
        rect_block rect_ldcf ldcf
        rect_block rect_sb sb
    }
} -body {
    list [port_names rect_ldcf] [port_names rect_sb]
} -result {{RFN RFP VDD VMID VSS} {RFN RFP VDD VMID VSS}}
