# The post step of benches/source.sp: reads the samples the run wrote ($SIGNOFF_DIR/source.tail)
# and takes from them, with benches/lib/power.tcl, the same code the RF benches use, the mean of
# v*i over the last 16 of 100 periods and 1/2 V1 I1 cos(phi) from the fundamentals over the same;
# prints pav_err_pct, the worse of the two against the available power V_S^2/(8 R_S) of the deck
# (V_S = 0.632455532 V, R_S = 50 Ohm: 1 mW).
source [file join [file dirname [info script]] lib power.tcl]
if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set T [expr {1.0 / 953e6}]
    set cols [power::samples [file join $::env(SIGNOFF_DIR) source.tail]]
    lassign [power::both $cols 953e6 [expr {84 * $T}] [expr {100 * $T}]] pvi pfund
    set hand [expr {0.632455532 ** 2 / (8 * 50.0)}]
    set err [expr {100.0 * max(abs($pfund - $hand), abs($pvi - $hand)) / $hand}]
    puts [format "pav_err_pct = %.6g" $err]
} msg]} {
    puts stderr "source_post: $msg"
    exit 1
}
