# Delivered RF power from ngspice's Fourier analysis: the post step of each RF point reads the
# fundamentals of the voltage and the current at each input terminal from the run's output and
# sums 1/2 V1 I1 cos(phi) over the terminals (phi = the voltage's phase minus the current's).
# The bench compares it with the mean of v times i over whole periods (pce953.pdel_err_pct).

namespace eval power {}

# The fundamentals in a run's output: a dict vector -> {mag phase_deg}, one entry for each
# "Fourier analysis for VECTOR:" block. A block whose harmonic-1 row is missing or garbled is
# an error, never a zero.
proc power::fundamentals {text} {
    set out [dict create]
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^Fourier analysis for (\S+):} $line -> v]} {
            if {$cur ne ""} { error "power: the Fourier block of $cur has no harmonic 1 row" }
            set cur [string tolower $v]
            continue
        }
        if {$cur eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "1" && [llength $w] >= 4} {
            lassign $w - freq mag ph
            foreach x [list $freq $mag $ph] {
                if {![string is double -strict $x]} { error "power: garbled harmonic 1 row of $cur: $line" }
            }
            dict set out $cur [list $mag $ph]
            set cur ""
        }
    }
    if {$cur ne ""} { error "power: the Fourier block of $cur has no harmonic 1 row" }
    return $out
}

# 1/2 V1 I1 cos(phi) summed over terminals: pairs is a list of {voltage_vector current_vector},
# the current flowing into the block at that terminal.
proc power::fundamental_power {fund pairs} {
    set p 0.0
    foreach pair $pairs {
        lassign $pair vv iv
        foreach v [list $vv $iv] {
            if {![dict exists $fund [string tolower $v]]} { error "power: no Fourier analysis of $v in the output" }
        }
        lassign [dict get $fund [string tolower $vv]] vm vp
        lassign [dict get $fund [string tolower $iv]] im ip
        set phi [expr {($vp - $ip) * acos(-1) / 180.0}]
        set p [expr {$p + 0.5 * $vm * $im * cos($phi)}]
    }
    return $p
}
