# RF feed resistance tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "feedr.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root benches feedr.tcl]
set ::ffix [file join $::impkit_test::root tests fixtures feedr]

test feedr-ladder "1 Ohm to the first cap, 1 + 2 || 2 to the second: the worst is 2 Ohm" -body {
    lassign [feedr::read [file join $::ffix ladder.spice] RFP] rs terms
    set r [feedr::resistances $rs RFP $terms]
    list [format %.6f [dict get $r RFP__1]] [format %.6f [dict get $r RFP__2]] [feedr::worst $r]
} -result {1.000000 2.000000 {RFP__2 2.0}}

test feedr-order "the worst of unequal values, in both orders" -body {
    list [feedr::worst {a 0.3 b 0.4}] [feedr::worst {b 0.4 a 0.3}]
} -result {{b 0.4} {b 0.4}}

foreach {fixture why} {
    garbled.spice {*resistance '2.x0' is not a positive number*}
    nocap.spice   {*no cap_cmim on net RFP*}
    no_such.spice {*there is no netlist*}
} {
    test feedr-[file rootname $fixture] "a netlist that can't give the feed's resistance ($fixture) fails" -body {
        lassign [feedr::read [file join $::ffix $fixture] RFP] rs terms
        feedr::resistances $rs RFP $terms
    } -returnCodes error -match glob -result $why
}

test feedr-island "a cap on a piece of the net that no resistor ties to the port fails, never a 0" -body {
    lassign [feedr::read [file join $::ffix island.spice] RFP] rs terms
    feedr::resistances $rs RFP $terms
} -returnCodes error -match glob -result {*not connected to the port*}
