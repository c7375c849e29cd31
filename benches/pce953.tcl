# pce953 bench
source [file join [file dirname [info script]] lib short.tcl]

# The short form, guided by the schematic's full sweep of this corner (benches/guide, `make
# guide`); `tclsh benches/sweep.tcl one CORNER full ...` runs the full sweep outside signoff.
if {[catch {
    set e [pcesweep::env]
    set corner $::env(SIGNOFF_CORNER)
    set g [guide::read [file join [file dirname [info script]] guide $corner.guide]]
    lassign [short::run_in $argv $e $g] fig pts pnps notes
    set f [open [file join [dict get $e dir] points.md] w]
    puts $f "# pce953 points, corner $corner, short form, $pnps substrate PNPs added\n"
    puts -nonewline $f [pcesweep::table $pts]
    foreach n $notes { puts $f "\n$n" }
    close $f
    foreach n $notes { puts stderr "pce953: $n" }
    dict for {k v} $fig { puts [format "%s = %.6g" $k $v] }
} msg]} {
    puts stderr "pce953: $msg"
    exit 1
}
