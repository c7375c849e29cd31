# `make test`: the tcltest suites, the layouts, one `signoff run` per configuration named on
# the command line, then the open list and a closing "N passed, N failed" line.
#   tclsh tests/all.tcl primitives rectifier monitor
# Each tcltest case counts once; the layout build, the ring-closure check and each sign-off
# count once. A sign-off
# passes here when its last line is SIGNOFF PASS or SIGNOFF OPEN (every failure a listed row
# of signoff/pending); only SIGNOFF PASS is signed off. A step whose output can't be read fails.

set passed 0
set failed 0
set misses {}

# Run a command, echo its output as it comes, return {exit-status output}.
proc run {args} {
    puts "==> [join $args { }]"
    flush stdout
    set f [open |[list {*}$args 2>@1] r]
    set out ""
    while {[gets $f line] >= 0} {
        puts $line
        flush stdout
        append out $line \n
    }
    set status 0
    if {[catch {close $f} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    }
    return [list $status $out]
}

proc count {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAILED: $what" }
}

# tcltest totals: a suite's harness prints "impkit tests: Total N Passed N Skipped N Failed N"; a run that
# prints none, or exits non-zero with no failure counted, is a failure of its own.
proc suite {name args} {
    global passed failed misses
    lassign [run {*}$args] status out
    set totals [regexp -all -inline -line {^impkit tests: Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out]
    if {![llength $totals]} {
        count 0 "$name printed no tcltest totals"
        return
    }
    set f 0
    foreach {all t p s n} $totals {
        incr passed $p
        incr failed $n
        incr f $n
    }
    foreach {all m} [regexp -all -inline -line {^KNOWN MISS:\s*(.*)$} $out] { lappend misses $m }
    if {$status != 0 && $f == 0} { count 0 "$name exited with status $status" }
}

set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
set env(IMPKIT_DRIVER) tests/magic.tcl
suite "library suites (Magic)" magic -dnull -noconsole -rcfile $magicrc impkit/drive.tcl
suite "extraction-cost driver" tclsh benches/extcost/test.tcl

lassign [run make layout] status out
count [expr {$status == 0}] "make layout"

lassign [run make isoring] status out
count [expr {$status == 0 && [regexp -line {^isoring: every NBL region is closed} $out]}] "make isoring"

foreach c $argv {
    lassign [run signoff run signoff/$c.toml] status out
    set last [lindex [split [string trimright $out \n] \n] end]
    count [expr {[regexp {^SIGNOFF (PASS|OPEN)\M} $last]}] "signoff run signoff/$c.toml: $last"
}

puts "==> signoff/pending (the open list)"
if {[catch {open signoff/pending} f]} {
    count 0 "signoff/pending can't be read"
} else {
    puts [string trimright [read $f] \n]
    close $f
}
if {[llength $misses]} {
    puts "==> known misses (listed, not counted as failures)"
    foreach m $misses { puts "  $m" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
