# source: the RF benches' own source (benches/lib/rf.tcl: an EMF of peak V_S centre-tapped at
# VSS, R_S/2 in each leg) into a matched resistor R_L = R_S across RFP and RFN. The power that
# resistor takes, by both of the benches' methods (the mean of v*i over whole periods and
# 1/2 V1 I1 cos(phi) from the Fourier fundamentals), must equal V_S^2/(8 R_S), the available
# power, the hand calculation this bench is compared with. Prints pav_err_pct, the worse of the
# two methods at three levels of the pce953 grid, in % of V_S^2/(8 R_S).
#   tclsh benches/source.tcl   (signoff's command form; $SIGNOFF_DIR is its run folder)
source [file join [file dirname [info script]] lib rf.tcl]

if {[catch {
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER PDK_ROOT} {
        if {![info exists ::env($v)]} { error "$v is not set" }
    }
    set ::env(PDK) ihp-sg13g2
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set rs 50.0
    # the matched load in the block's port order (RFP RFN VDD VMID VSS)
    set f [open [file join $dir load.spice] w]
    puts $f ".subckt rload rfp rfn vdd vmid vss\nR1 rfp rfn $rs\n.ends rload"
    close $f
    set worst 0.0
    foreach dbm {-10.0 0.0 10.0} {
        set vs [rf::vs_for [rf::watts $dbm] $rs]
        set o [dict create header $::env(SIGNOFF_HEADER) netlist [file join $dir load.spice] cell rload \
                   ports {rfp rfn vdd vmid 0} freq 953e6 rs $rs rl 10e3 vs $vs periods 40 steps 20 \
                   ic {} nodes {vdd} title "source into a matched resistor, $dbm dBm available"]
        set r [rf::segment $o $dir src[string map {- m . p} $dbm]]
        set hand [expr {$vs * $vs / (8.0 * $rs)}]
        foreach k {pdel_w pdel_four_w} {
            set worst [expr {max($worst, 100.0 * abs([dict get $r $k] - $hand) / $hand)}]
        }
    }
    puts [format "pav_err_pct = %.6g" $worst]
} msg]} {
    puts stderr "source: $msg"
    exit 1
}
