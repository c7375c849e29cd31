# pce953: the rectifier's PCE sweep at 953 MHz into 10 kOhm (architecture, section 6), a
# command bench of signoff (cell rect_ldcf): it reads $SIGNOFF_NETLIST, adds the substrate PNP
# of each PMOS p+ terminal, runs the sweep in $SIGNOFF_DIR and prints its four figures. The
# table of points goes to $SIGNOFF_DIR/points.md. Any point or figure it can't make fails it.
#   tclsh benches/pce953.tcl [key value ...]   (keys of pcesweep's defaults, for studies)
source [file join [file dirname [info script]] lib pcesweep.tcl]

if {[catch {
    lassign [pcesweep::run $argv] fig pts pnps
    set f [open [file join $::env(SIGNOFF_DIR) points.md] w]
    puts $f "# pce953 points, corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}], $pnps substrate PNPs added\n"
    puts -nonewline $f [pcesweep::table $pts]
    close $f
    dict for {k v} $fig { puts [format "%s = %.6g" $k $v] }
} msg opts]} {
    puts stderr "pce953: $msg"
    exit 1
}
