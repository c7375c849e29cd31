# Runs the tcltest suites that need Magic (tests/*.test), in one interpreter, and exits
# non-zero when a test failed, a file could not be sourced or impkit did not load:
#   PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/magic.tcl
# (run from the project root; IMPKIT_DRIVER=tests/magic.tcl with impkit/drive.tcl works too).
# Known misses (library faults a suite found and left in place) are tests with the
# constraint knownMiss: skipped, listed by name with their reason, not counted as failures.
# IMPKIT_KNOWN_MISS=run runs them as ordinary tests, to see whether the library now passes.
# IMPKIT_TESTS=GLOB runs only the files that match it (default *.test), e.g. bodyfit.test.
#
# Everything runs inside one catch: Magic does not exit on a script error by itself, so an
# error anywhere here (impkit missing, tcltest missing) must end in exit 1, never in a pass.

namespace eval ::impkit_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable misses {}
    variable totals {}
    namespace export known_miss
}

# A test that shows a library fault: registered with its reason and run only on request.
proc ::impkit_test::known_miss {name description reason args} {
    variable misses
    lappend misses $name $reason
    uplevel 1 [list ::tcltest::test $name $description -constraints knownMiss {*}$args]
}

if {[catch {
    set root $::impkit_test::root
    cd $root
    # this tree's impkit, ahead of any other on the path
    set ::auto_path [linsert $::auto_path 0 [file join $root impkit]]
    package require impkit
    set where [package ifneeded impkit [package provide impkit]]
    if {[string first [file join $root impkit] $where] < 0} {
        error "impkit was loaded from elsewhere than [file join $root impkit]: $where"
    }
    foreach p {impkit::xpair impkit::mos impkit::guard_ring impkit::cell_begin} {
        if {[info procs ::$p] eq ""} { error "impkit loaded without $p" }
    }
    if {[info commands ::magic::load] eq ""} { error "not running inside Magic" }

    # Magic's interpreter has the ::tcl::clock commands but not the ::clock ensemble over
    # them, which runAllTests uses to stamp its start and end
    if {[namespace which ::clock] eq "" && [namespace which ::tcl::clock::seconds] ne ""} {
        namespace eval ::tcl::clock {
            namespace ensemble create -command ::clock \
                -subcommands {add clicks format microseconds milliseconds scan seconds}
        }
    }
    package require tcltest 2.5
    set pattern [expr {[info exists ::env(IMPKIT_TESTS)] ? $::env(IMPKIT_TESTS) : "*.test"}]
    set files [lsort [glob -nocomplain -directory [file join $root tests] $pattern]]
    if {![llength $files]} { error "no tests/$pattern files found" }
    file mkdir [file join $root build tests tmp]
    tcltest::configure -singleproc 1 -testdir [file join $root tests] -file $pattern -notfile {} \
        -tmpdir [file join $root build tests tmp] -verbose {body error skip}
    set run [expr {[info exists ::env(IMPKIT_KNOWN_MISS)] && $::env(IMPKIT_KNOWN_MISS) eq "run"}]
    tcltest::testConstraint knownMiss $run
    # the totals, as runAllTests reports them, before it resets its counters
    proc ::tcltest::cleanupTestsHook {} {
        variable numTests
        set ::impkit_test::totals [array get numTests]
    }
    set bad [tcltest::runAllTests]
    set t $::impkit_test::totals
    if {![dict exists $t Total] || [dict get $t Total] == 0} {
        error "no test ran"
    }
    set misses $::impkit_test::misses
    puts "Known misses ([expr {[llength $misses]/2}], [expr {$run ? "run as tests" : "skipped, not counted as failures"}]):"
    foreach {name reason} $misses {
        puts "KNOWN MISS: $name: $reason"
    }
    puts "impkit tests: Total [dict get $t Total] Passed [dict get $t Passed]\
          Skipped [dict get $t Skipped] Failed [dict get $t Failed]\
          Known misses [expr {[llength $misses]/2}]"
    if {$bad || [dict get $t Failed] > 0} {
        puts "impkit tests: FAILED"
        exit 1
    }
} msg opts]} {
    puts stderr "impkit tests: could not run: [dict get $opts -errorinfo]"
    exit 1
}
exit 0
