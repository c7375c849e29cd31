#!/usr/bin/env tclsh
# vth_sweep: runs sizing/vth_sweep.sp at tt_27 and at ss and ff at 0 and 85 C (the corners as
# signoff/corners.toml names them, with their res/cap/hbt sections), one ngspice run per corner
# in build/sizing/CORNER/, one after another, and writes the fit's fixtures under sizing/results/:
#   vth_DEV_CORNER.csv   V_th against V_sb, one file per device and corner
#   vth_check.csv        the deck's off-grid check points, every corner
#   vth_maxgm.csv        the max-gm linear extrapolation at tt_27, beside constant current
#   vth_sweep.txt        the run: command, date, ngspice, the kit's MOS model files
# Run from anywhere: tclsh sizing/vth_sweep.tcl (make sizing); about 12 core-s in all.
# Sourced (the tests do), it only defines the namespace vth_sweep. Anything it can't read fails.

package require csv
package require md5

namespace eval ::vth_sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt_27 ss_0 ss_85 ff_0 ff_85}
    # points the deck sweeps per device, and its check points
    variable points [dict create pmos 63 nmos 31]
    variable nchecks 3
}

# The corners of a corners.toml: a list of dicts, one per [[corner]] table of key = value
# lines. A line it can't read is an error, so a changed file stops the sweep instead of
# running another corner.
proc ::vth_sweep::read_corners {file} {
    if {![file isfile $file]} { error "vth_sweep: $file: no such file" }
    set h [open $file]; set text [read $h]; close $h
    set all {}; set cur {}; set in 0
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {$line eq {[[corner]]}} {
            if {$in} { lappend all $cur }
            set cur [dict create]; set in 1
        } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> k v] ||
                  [regexp {^(\w+)\s*=\s*([-+]?[0-9.]+([eE][-+]?[0-9]+)?)$} $line -> k v]} {
            if {$in} { dict set cur $k $v }
        } else {
            error "vth_sweep: $file: can't read: $line"
        }
    }
    if {$in} { lappend all $cur }
    if {![llength $all]} { error "vth_sweep: $file: no [[corner]]" }
    return $all
}

# The kit's library sections and temperature of one corner, as string-map pairs for the deck:
# the MOS section from its process, res/cap/hbt typ unless the corner moves them (wcs, bcs).
proc ::vth_sweep::sections {c} {
    foreach k {name process temp} {
        if {![dict exists $c $k]} { error "vth_sweep: a corner without $k: $c" }
    }
    set p [dict get $c process]
    if {$p ni {tt ss ff sf fs}} { error "vth_sweep: corner [dict get $c name]: process '$p'" }
    if {![string is double -strict [dict get $c temp]]} {
        error "vth_sweep: corner [dict get $c name]: temp '[dict get $c temp]'"
    }
    foreach k {res cap hbt} {
        set s($k) [expr {[dict exists $c $k] ? [dict get $c $k] : "typ"}]
        if {$s($k) ni {typ wcs bcs}} { error "vth_sweep: corner [dict get $c name]: $k = '$s($k)'" }
    }
    return [list @MOS@ mos_$p @HBT@ hbt_$s(hbt) @RES@ res_$s(res) @CAP@ cap_$s(cap) \
                @TEMP@ [dict get $c temp]]
}

# A value ngspice printed: a finite number, or an error (a failed meas prints nothing).
proc ::vth_sweep::num {v what} {
    if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
        error "vth_sweep: $what: not a number: '$v'"
    }
    return $v
}

# One corner's ngspice log: a dict of w_p l_p w_n l_n vds itp itn, and the lists pmos nmos
# (points, each {vsb vth ib}) and checks ({dev vsb vth ib}). An error line, a missing line, a
# value that is not a number or a count other than the deck's is an error.
proc ::vth_sweep::parse_log {log} {
    variable points
    variable nchecks
    if {[regexp -line -nocase {^.*(error|failed|warning).*$} $log bad]} {
        error "vth_sweep: ngspice said: [string trim $bad]"
    }
    if {![regexp -line {^sizes = w_p (\S+) l_p (\S+) w_n (\S+) l_n (\S+)$} $log -> wp lp wn ln] ||
        ![regexp -line {^bias = vds (\S+) itp (\S+) itn (\S+)$} $log -> vds itp itn]} {
        error "vth_sweep: no sizes or bias line"
    }
    set out [dict create]
    foreach k {w_p l_p w_n l_n vds itp itn} v [list $wp $lp $wn $ln $vds $itp $itn] {
        dict set out $k [num $v $k]
    }
    dict set out checks {}
    foreach dev {pmos nmos} {
        set pts {}
        foreach line [regexp -all -inline -line "^${dev}_point = .*\$" $log] {
            if {![regexp "^${dev}_point = (\\S+) (\\S+) (\\S+)\$" $line -> vsb vth ib]} {
                error "vth_sweep: can't read: $line"
            }
            lappend pts [list [num $vsb "$dev V_sb"] [num $vth "$dev V_th at V_sb = $vsb"] [num $ib "$dev I_b at V_sb = $vsb"]]
        }
        if {[llength $pts] != [dict get $points $dev]} {
            error "vth_sweep: [llength $pts] $dev points, the deck sweeps [dict get $points $dev]"
        }
        dict set out $dev $pts
        foreach line [regexp -all -inline -line "^${dev}_check = .*\$" $log] {
            if {![regexp "^${dev}_check = (\\S+) (\\S+) (\\S+)\$" $line -> vsb vth ib]} {
                error "vth_sweep: can't read: $line"
            }
            dict lappend out checks [list $dev [num $vsb "$dev check V_sb"] [num $vth "$dev check V_th"] [num $ib "$dev check I_b"]]
        }
    }
    if {[llength [dict get $out checks]] != $nchecks} {
        error "vth_sweep: [llength [dict get $out checks]] check points, the deck has $nchecks"
    }
    return $out
}

# Max-gm linear extrapolation on an I_d(V_gs) curve (wrdata: V_gs |I_d| per line) at
# |V_ds| = vds, in the linear region: V_th = V_gs(max gm) - I_d/gm - V_ds/2, in magnitudes,
# gm by central differences. Returns {V_th gm_max V_gs-at-max}, magnitudes. A peak at either
# end of the sweep is an error: the curve does not hold the peak.
proc ::vth_sweep::maxgm {file vds} {
    if {![file isfile $file]} { error "vth_sweep: $file: no such file" }
    set h [open $file]; set text [string trim [read $h]]; close $h
    set x {}; set y {}
    foreach line [split $text \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2} { error "vth_sweep: $file: can't read: $line" }
        lappend x [expr {abs([num [lindex $f 0] $file])}]
        lappend y [expr {abs([num [lindex $f 1] $file])}]
    }
    if {[llength $x] < 100} { error "vth_sweep: $file: [llength $x] points, too few for a gm peak" }
    set best -1; set gmax 0.0
    for {set k 1} {$k < [llength $x] - 1} {incr k} {
        set dx [expr {[lindex $x $k+1] - [lindex $x $k-1]}]
        if {$dx <= 0} { error "vth_sweep: $file: |V_gs| does not rise at line [expr {$k + 1}]" }
        set gm [expr {([lindex $y $k+1] - [lindex $y $k-1]) / $dx}]
        if {$gm > $gmax} { set gmax $gm; set best $k }
    }
    if {$best < 2 || $best > [llength $x] - 4} { error "vth_sweep: $file: gm peaks at the sweep's end" }
    set vg [lindex $x $best]
    return [list [expr {$vg - [lindex $y $best] / $gmax - $vds / 2.0}] $gmax $vg]
}

proc ::vth_sweep::spew {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

proc ::vth_sweep::main {} {
    variable root
    variable corners
    cd $root
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        error "vth_sweep: PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
    set table {}
    foreach c [read_corners signoff/corners.toml] { dict set table [dict get $c name] $c }
    foreach name $corners {
        if {![dict exists $table $name]} { error "vth_sweep: signoff/corners.toml has no corner $name" }
    }
    set ng [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]
    if {$ng eq ""} { error "vth_sweep: no ngspice version" }
    set h [open sizing/vth_sweep.sp]; set template [read $h]; close $h
    set checks {}
    set maxgm {}
    file mkdir sizing/results

    foreach name $corners {
        set dir build/sizing/$name
        file delete -force $dir
        file mkdir $dir
        # the kit's .spiceinit beside the deck: its source path finds the corner libraries,
        # its osdi lines load the PSP models
        file copy -force $kit/.spiceinit $dir/.spiceinit
        spew $dir/vth_sweep.sp [string map [sections [dict get $table $name]] $template]
        if {[catch {exec sh -c {cd "$1" && exec ngspice -b vth_sweep.sp} sh $dir >& $dir/vth_sweep.log} err]} {
            error "vth_sweep: $name: ngspice failed ($err), see $dir/vth_sweep.log"
        }
        set h [open $dir/vth_sweep.log]; set log [read $h]; close $h
        if {[catch {parse_log $log} r]} { error "$name: $r (see $dir/vth_sweep.log)" }
        foreach dev {pmos nmos} w [list w_p w_n] l [list l_p l_n] it {itp itn} {
            set rows [list [csv::join {vsb_v vth_v ibody_a id_a vds_v w_um l_um}]]
            foreach p [dict get $r $dev] {
                lassign $p vsb vth ib
                lappend rows [csv::join [list [format %.4f $vsb] [format %.6f $vth] [format %.4e $ib] \
                    [format %.4e [dict get $r $it]] [format %.3f [dict get $r vds]] \
                    [format %.3f [expr {1e6 * [dict get $r $w]}]] [format %.3f [expr {1e6 * [dict get $r $l]}]]]]
            }
            spew sizing/results/vth_${dev}_$name.csv [join $rows \n]\n
        }
        foreach ck [dict get $r checks] {
            lassign $ck dev vsb vth ib
            lappend checks [csv::join [list $name $dev [format %.4f $vsb] [format %.6f $vth] [format %.4e $ib]]]
        }
        if {$name eq "tt_27"} {
            # constant-current V_th of the same curves, set beside the extrapolated one
            set cc_p0 [lindex [lsearch -inline -exact -real -index 0 [dict get $r pmos] 0] 1]
            set cc_n0 [lindex [lsearch -inline -exact -real -index 0 [dict get $r nmos] 0] 1]
            set cc_pc [lindex [lsearch -inline -index 0 [dict get $r checks] pmos] 2]
            foreach {dev file vsb cc sign} [list pmos elr_pmos_0.txt 0 $cc_p0 -1 \
                                                 nmos elr_nmos_0.txt 0 $cc_n0 1 \
                                                 pmos elr_pmos_cell.txt 0.1667 $cc_pc -1] {
                lassign [maxgm $dir/$file [dict get $r vds]] v gm vg
                lappend maxgm [csv::join [list $dev $name $vsb [format %.3f [dict get $r vds]] \
                    [format %.6f [num $cc "$dev constant-current V_th at $vsb"]] [format %.6f [expr {$sign * $v}]] \
                    [format %.4e $gm] [format %.4f [expr {$sign * $vg}]]]]
            }
        }
        puts "vth_sweep.$name = [llength [dict get $r pmos]] pmos and [llength [dict get $r nmos]] nmos points"
    }
    spew sizing/results/vth_check.csv \
        [join [concat [list [csv::join {corner device vsb_v vth_v ibody_a}]] $checks] \n]\n
    spew sizing/results/vth_maxgm.csv \
        [join [concat [list [csv::join {device corner vsb_v vds_v vth_cc_v vth_maxgm_v gm_max_s vgs_gm_max_v}]] $maxgm] \n]\n
    set run [list "command = tclsh sizing/vth_sweep.tcl" \
                 "date = [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
                 "ngspice = $ng" "corners = $corners"]
    foreach f {cornerMOShv.lib sg13g2_moshv_mod.lib sg13g2_moshv_parm.lib} {
        lappend run "$f md5 = [string tolower [md5::md5 -hex -file $kit/models/$f]]"
    }
    spew sizing/results/vth_sweep.txt [join $run \n]\n
    puts "vth_sweep = sizing/results/ written"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::vth_sweep::main} msg]} {
        puts stderr $msg
        exit 1
    }
}
