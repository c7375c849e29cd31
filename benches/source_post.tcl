# The post step of benches/source.sp: reads the run's output ($SIGNOFF_DIR/run.log): the mean
# of v*i (the deck's measure pvi) and 1/2 V1 I1 cos(phi) summed over RFP and RFN with
# benches/lib/power.tcl, the same code the RF benches use; prints pav_err_pct, the worse of the
# two against the available power V_S^2/(8 R_S) of the deck (1 mW).
source [file join [file dirname [info script]] lib power.tcl]
if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set f [open [file join $::env(SIGNOFF_DIR) run.log]]; set out [read $f]; close $f
    set p [power::fundamental_power [power::fundamentals $out] {{v(rfp) i(vip)} {v(rfn) i(vin)}}]
    if {![regexp -line {^pvi\s+=\s+(\S+)} $out -> pvi] || ![string is double -strict $pvi]} {
        error "no measure pvi in run.log"
    }
    set hand [expr {0.632455532 ** 2 / (8 * 50.0)}]
    set err [expr {100.0 * max(abs($p - $hand), abs($pvi - $hand)) / $hand}]
    puts [format "pav_err_pct = %.6g" $err]
} msg]} {
    puts stderr "source_post: $msg"
    exit 1
}
