#!/usr/bin/env tclsh
# extcost: time one DDCC cell's 400 ns transient on the schematic pair netlists and on the
# Magic R-C extracted ones (design review R8). Run from the project root:
#
#   tclsh benches/extcost/run.tcl ?REPEATS?
#
# It copies build/extracted/xpair_{n,p}_rect.spice into build/extcost/ext_*.spice (other runs
# overwrite build/extracted/), fills benches/extcost/ddcc_cell.sp for each netlist, runs each
# deck REPEATS times (default 3) as one single-threaded ngspice process under GNU time,
# and prints `name = value` lines. core-seconds are user+sys CPU of the ngspice process; the
# figure kept is the median over the repeats. Anything it can't measure makes it fail.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set repeats [expr {[llength $argv] ? [lindex $argv 0] : 3}]
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "extcost: PDK_ROOT must name the folder that holds ihp-sg13g2"; exit 1
}
set pdk $::env(PDK_ROOT)
set ::env(PDK) ihp-sg13g2
set out build/extcost
file mkdir $out
# the kit's .spiceinit beside the decks: it loads the PSP OSDI models and the model path
file copy -force $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $out/.spiceinit

proc fail {msg} { puts stderr "extcost: $msg"; exit 1 }
proc slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc spew {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# copy the extracted netlists once; a later run reuses the copy unless told to refresh it
foreach c {n p} {
    set src build/extracted/xpair_${c}_rect.spice
    set dst $out/ext_xpair_${c}_rect.spice
    if {![file exists $dst] || [info exists ::env(EXTCOST_RECOPY)]} {
        if {![file exists $src]} { fail "no $src and no copy in $out" }
        file copy -force $src $dst
    }
}

# element and node counts of a pair netlist (one .subckt, flat, as Magic and the cells write it)
proc count {file} {
    set mos 0; set r 0; set c 0; set other 0
    set nodes {}
    set ports {}
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* +}} continue
        set t [regexp -all -inline {\S+} $line]
        set k [string tolower [string index [lindex $t 0] 0]]
        switch -- $k {
            . {
                if {[string tolower [lindex $t 0]] eq ".subckt"} { set ports [lrange $t 2 end] }
                continue
            }
            x {
                if {![regexp {sg13_(hv|lv)_(n|p)mos} $line]} { fail "$file: can't parse: $line" }
                incr mos; set nn [lrange $t 1 4]
            }
            r { incr r; set nn [lrange $t 1 2] }
            c { incr c; set nn [lrange $t 1 2] }
            default { fail "$file: unknown element: $line" }
        }
        foreach n $nn { dict set nodes $n 1 }
    }
    if {$mos == 0} { fail "$file: no MOS" }
    set nn [dict keys $nodes]
    # nodes of the subckt itself: every net but ground (0), ports included
    set internal [llength [lsearch -all -inline -not -exact $nn 0]]
    return [list mos $mos r $r c $c elements [expr {$mos + $r + $c}] nodes $internal ports $ports]
}

# one pair instance, wired by port name: XA=X, XB=Y, B=DC_in, ISO=DC_out, VSS=DC_in (the bench
# ground); S is DC_in for the NMOS pair and DC_out for the PMOS pair
proc instance {inst cell ports s} {
    set wire [dict create XA x XB y S $s B 0 ISO dc_out VSS 0]
    set nets {}
    foreach p $ports {
        set k [string toupper $p]
        if {![dict exists $wire $k]} { fail "$cell: port $p has no place in the bench" }
        lappend nets [dict get $wire $k]
    }
    if {[llength $ports] == 0} { fail "$cell: no .subckt line" }
    return "$inst [join $nets] $cell"
}

proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    if {$n % 2} { return [lindex $l [expr {$n / 2}]] }
    return [expr {([lindex $l [expr {$n/2 - 1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
}

set template [slurp benches/extcost/ddcc_cell.sp]
set runs [list \
    sch [list [file normalize cells/xpair_n_rect.spice] [file normalize cells/xpair_p_rect.spice]] \
    ext [list [file normalize $out/ext_xpair_n_rect.spice] [file normalize $out/ext_xpair_p_rect.spice]]]

# the bench elements around the pairs: VP VN RSP RSN CCP CCN RL CS
set bench_r 3; set bench_c 4; set bench_v 2

puts "date = [exec date -Iseconds]"
puts "nproc = [exec nproc]"
# after nproc, which honours OMP_NUM_THREADS
set ::env(OMP_NUM_THREADS) 1
puts "host_load1 = [lindex [slurp /proc/loadavg] 0]"
puts "ngspice = [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]"
puts "repeats = $repeats"
puts "tran = 400 ns, max step 26.23 ps (period/40), 953 MHz, tt, v(dc_out) saved only"

foreach {name files} $runs {
    lassign $files fn fp
    set cn [count $fn]; set cp [count $fp]
    set xn [instance xn xpair_n_rect [dict get $cn ports] 0]
    set xp [instance xp xpair_p_rect [dict get $cp ports] dc_out]
    set deck [string map [list @PDK_ROOT@ $pdk @PAIR_N@ $fn @PAIR_P@ $fp @XN@ $xn @XP@ $xp] $template]
    spew $out/$name.sp $deck
    set mos [expr {[dict get $cn mos] + [dict get $cp mos]}]
    set r   [expr {[dict get $cn r] + [dict get $cp r]}]
    set c   [expr {[dict get $cn c] + [dict get $cp c]}]
    puts "$name.netlist_n = $fn"
    puts "$name.netlist_p = $fp"
    puts "$name.ports_n = [dict get $cn ports]"
    puts "$name.ports_p = [dict get $cp ports]"
    puts "$name.mos = $mos"
    puts "$name.r = $r"
    puts "$name.c = $c"
    puts "$name.pair_elements = [expr {$mos + $r + $c}]"
    puts "$name.pair_nodes = [expr {[dict get $cn nodes] + [dict get $cp nodes]}]"
    puts "$name.deck_elements = [expr {$mos + $r + $c + $bench_r + $bench_c + $bench_v}]"
    set cores {}
    for {set i 1} {$i <= $repeats} {incr i} {
        set log $out/$name.$i.log
        set tf $out/$name.$i.time
        # ngspice runs in the run folder, so it reads the kit's .spiceinit copied there
        if {[catch {exec sh -c "cd $out && exec time -o $name.$i.time -f '%U %S %e %M' ngspice -b $name.sp" > $log 2>@1} err]} {
            fail "$name run $i: ngspice failed ($err), see $log"
        }
        lassign [slurp $tf] u s e kb
        set txt [slurp $log]
        foreach {v pat} {vdc {\nvdc\s+=\s+(\S+)} vdc_prev {\nvdc_prev\s+=\s+(\S+)} \
                         eq {Circuit Equations = (\d+)} tp {Accepted timepoints = (\d+)} \
                         rej {Rejected timepoints = (\d+)} ana {Total analysis time \(seconds\) = (\S+)}} {
            if {![regexp $pat $txt -> val]} { fail "$name run $i: no $v in $log" }
            set $v $val
        }
        set core [expr {$u + $s}]
        lappend cores $core
        puts [format "%s.run%d = core_s %.2f (user %.2f sys %.2f) wall_s %.2f analysis_s %.2f maxrss_MB %.0f" \
                  $name $i $core $u $s $e $ana [expr {$kb / 1024.0}]]
    }
    set med [median $cores]
    set res($name.core) $med
    set res($name.vdc) $vdc
    puts "$name.equations = $eq"
    puts "$name.timepoints = $tp"
    puts "$name.rejected = $rej"
    puts [format "%s.core_s = %.2f" $name $med]
    puts [format "%s.core_s_min = %.2f" $name [lindex [lsort -real $cores] 0]]
    puts [format "%s.core_s_max = %.2f" $name [lindex [lsort -real $cores] end]]
    puts [format "%s.vdc_v = %.4f" $name $vdc]
    puts [format "%s.vdc_settle_pct = %.3f" $name [expr {100.0 * ($vdc - $vdc_prev) / $vdc}]]
}

# per-point cost: 400 ns at 953 MHz is 381.2 periods of one cell. The architecture's point is
# the whole rectifier (two rails of three cells: 6 cells) settled over about 100 periods
# (Section 5); scaling by cells assumes cost grows with device count, as device load dominates.
set periods [expr {400e-9 * 953e6}]
set cells 6; set pp 100
puts [format "periods = %.1f" $periods]
foreach name {sch ext} {
    set per [expr {$res($name.core) / $periods}]
    puts [format "%s.core_ms_per_cell_period = %.2f" $name [expr {1e3 * $per}]]
    puts [format "%s.point_est_s = %.1f  (6 cells x 100 periods, scaled)" $name [expr {$per * $cells * $pp}]]
}
puts [format "ext_over_sch_cost = %.2f" [expr {$res(ext.core) / $res(sch.core)}]]
puts [format "vdc_diff_pct = %.2f  (ext minus sch, over sch)" \
          [expr {100.0 * ($res(ext.vdc) - $res(sch.vdc)) / $res(sch.vdc)}]]
puts [format "target_6s_one_cell_400ns = %s" [expr {$res(ext.core) <= 6.0 ? "inside" : "outside"}]]
puts [format "target_6s_full_point_est = %s" \
          [expr {$res(ext.core) / $periods * $cells * $pp <= 6.0 ? "inside" : "outside"}]]
