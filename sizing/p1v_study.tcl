#!/usr/bin/env tclsh
# P for 1.0 V sensitivity study

package require md5

namespace eval ::p1v {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file normalize [info script]]
    variable build build/sizing/p1v
    # ngspice processes at once, one thread each (--jobs N)
    variable jobs 2
    # The variants, each a schematic of the block (paths from the project root). tub 1 adds
    # the parasitic bipolars of each own-gate NMOS tub (add_tub_bipolars).
    variable variants {
        base {file rectifier/rect_ldcf.spice cell rect_ldcf tub 0
              what "rect_ldcf as it stands: 64 um pairs (8 x 8 um), l 0.45/0.40 um, C_c 2 pF"}
        dt   {file rectifier/variants/rect_ldcf_dt.spice cell rect_ldcf_dt tub 0
              what "a: each NMOS body at its own gate (xpair_n_dt), no tub bipolars"}
        dtbj {file rectifier/variants/rect_ldcf_dt.spice cell rect_ldcf_dt tub 1
              what "a: each NMOS body at its own gate (xpair_n_dt), tub PNP and NPN added"}
        fb   {file rectifier/variants/rect_ldcf_fb.spice cell rect_ldcf_fb tub 0
              what "NMOS body at 2/3 of the cell's DC above its source (nbody_div, rhigh); not in the study's runs, see nbody_div3"}
        fb3  {file rectifier/variants/rect_ldcf_fb3.spice cell rect_ldcf_fb3 tub 0
              what "b: NMOS body at 1/3 of the cell's DC above its source (nbody_div3, rhigh)"}
        wn   {file rectifier/variants/rect_ldcf_wn.spice cell rect_ldcf_wn tub 0
              what "c: NMOS twice as wide, 128 um (16 x 8 um), PMOS as drawn (xpair_n_wn)"}
    }
    # The own-gate tub as drawn (architecture section 1, Own-gate NMOS): xpair_n_rect's pwell is
    # 17.88 x 11.52 um for 18 gates at a 0.83 um pitch (16 fingers and 2 dummies, impkit::xpair,
    # build/mag/xpair_n_rect.mag) inside an NBL of 20.96 x 14.60 um; one device of 8 fingers and
    # its 2 dummies per tub takes 8 pitches less: pwell 11.24 x 11.52 um, NBL 14.32 x 14.60 um.
    # The pwell/NBL junction's vertical PNP is the kit's pnpMPA with its emitter (p+ in nwell in
    # the kit's device, here the pwell on the NBL) scaled to the pwell's area and perimeter and
    # its collector junction (NBL on the substrate) to the NBL's, taking the kit's saturation
    # current per area and its forward gain, bf = 1.1 x sgp_mpa_bf of the corner's hbt section
    # (0.84 at wcs, 1.1 at typ, 1.36 at bcs): the kit has no model of this tub's own PNP.
    variable tub {pw_a 129.5 pw_p 45.52 nbl_a 209.07 nbl_p 57.84}
    # The n+/pwell/NBL NPN's forward gain (sizing/p1v_npn.lib), stated, not extracted: the kit
    # has no model of it either.
    variable npn_beta 10
    variable vlevel 1.0
    # pcesweep's parameters for every run of the study: its defaults but for the count of
    # segments a point may take to settle (6 in pce953), 12 here, because the own-gate points
    # near the low end approach their state more slowly, and the grid's first point, 0 dBm
    # available (pce953: -2 dBm; the base delivers -19.1 dBm there and -16.5 dBm at 0 dBm, both
    # under the range's -15 dBm): below it V_DC is a few mV and, in the variant whose rhigh
    # chains tie the storage rail's midpoint, drifts with the midpoint for microseconds, too
    # slowly for rf::point's extrapolation. The settling limit stays 0.5%.
    variable sweep_params {max_seg 12 start_dbm 0.0}
    variable p1v_limit -4.0
    variable rail_limit 4.2
}

source [file join $::p1v::root benches lib pcesweep.tcl]
source [file join $::p1v::root sizing vth_sweep.tcl]
source [file join $::p1v::root sizing bodyfit.tcl]

# The study's NPN (sizing/p1v_npn.lib, included by each run's header) is a device the netlist
# reader must know to accept the tub lines: c b e, counted as an HBT.
dict set ::netlist::kit p1v_npn {hbt {c b e}}

proc ::p1v::slurp {f} {
    if {![file isfile $f]} { error "p1v: there is no file $f" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
proc ::p1v::spew {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# A schematic with its .include lines replaced by the files they name (relative to the
# including file, each file once, in the order met), as one netlist text the reader takes.
proc ::p1v::flatten_file {path {seenVar ""}} {
    if {$seenVar eq ""} { set seen [dict create] } else { upvar 1 $seenVar seen }
    set path [file normalize $path]
    dict set seen $path 1
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> inc]} {
            set f [file normalize [file join [file dirname $path] [string trim $inc {"'}]]]
            if {![file isfile $f]} { error "p1v: $path includes $inc, which is not there" }
            if {![dict exists $seen $f]} { lappend out [flatten_file $f seen] }
            continue
        }
        if {[regexp -nocase {^\s*\.(lib|param|option|model)\b} $line]} {
            error "p1v: $path: a line a block schematic must not hold: $line"
        }
        lappend out $line
    }
    return [join $out \n]
}

# The netlist text with the parasitic bipolars of each own-gate NMOS tub added inside
# subcircuit sub (ports ISO and VSS): per MOS, the pwell/NBL PNP (emitter the body, base ISO,
# collector VSS, the kit's pnpMPA scaled to the tub) and one n+/pwell/NBL NPN per n+ terminal
# (emitter the drain or the source, base the body, collector ISO, sizing/p1v_npn.lib, its
# emitter the junction's area and perimeter as the MOS model takes them). Returns {text count}.
proc ::p1v::add_tub_bipolars {text sub beta} {
    variable tub
    set tmp [file join [pwd] [format p1v_tub_%d.spice [pid]]]
    spew $tmp $text
    set subs [netlist::read $tmp]
    file delete $tmp
    if {![dict exists $subs $sub]} { error "p1v: no subcircuit $sub to add tub bipolars to" }
    set ports [dict get $subs $sub ports]
    foreach p {iso vss} { if {$p ni $ports} { error "p1v: $sub has no port $p" } }
    set add {}
    dict with tub {}
    foreach d [dict get $subs $sub devices] {
        if {[dict get $d kind] ne "mos" || ![string match *_nmos [dict get $d model]]} continue
        lassign [dict get $d nodes] dn gn sn bn
        if {$bn ne $gn} { error "p1v: [dict get $d name] in $sub: body $bn is not its gate $gn" }
        set n [dict get $d name]
        lappend add [format "xqtub_%s vss iso %s pnpMPA a=%.6gp p=%.6gu ac=%.6gp pc=%.6gu" $n $bn $pw_a $pw_p $nbl_a $nbl_p]
        set j [netlist::junctions [dict get $d params]]
        foreach {t node a p} [list d $dn [dict get $j ad] [dict get $j pd] s $sn [dict get $j as] [dict get $j ps]] {
            lappend add [format "xqnpn_%s_%s iso %s %s p1v_npn a=%.6g p=%.6g beta=%g" $n $t $bn $node $a $p $beta]
        }
    }
    if {![llength $add]} { error "p1v: $sub holds no own-gate NMOS" }
    set out {}
    set cur ""
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        if {[lindex $w 0] eq ".subckt"} { set cur [lindex $w 1] }
        if {[lindex $w 0] eq ".ends" && $cur eq $sub} {
            lappend out "* parasitic bipolars of each own-gate tub (architecture section 1, Own-gate NMOS), added by sizing/p1v_study.tcl"
            lappend out {*}$add
        }
        lappend out $l
    }
    return [list [join $out \n] [llength $add]]
}

# The header of one corner: the kit's sections as signoff writes them (MOS lv and hv, res,
# cap and hbt from signoff/corners.toml through vth_sweep's reader, the diodes following the
# MOS corner), the bond pad, the study's NPN model, a fixed seed and the temperature.
proc ::p1v::header {corner} {
    variable root
    set table [dict create]
    foreach c [::vth_sweep::read_corners [file join $root signoff corners.toml]] { dict set table [dict get $c name] $c }
    if {![dict exists $table $corner]} { error "p1v: signoff/corners.toml has no corner $corner" }
    set c [dict get $table $corner]
    set s [::vth_sweep::sections $c]
    set p [dict get $c process]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set dio dio_$p
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$dio\\s*$" [slurp $kit/cornerDIO.lib]]} {
        error "p1v: cornerDIO.lib has no section $dio for corner $corner"
    }
    set lines [list "* $corner, written by sizing/p1v_study.tcl"]
    lappend lines ".lib $kit/cornerMOSlv.lib [dict get $s @MOS@]" ".lib $kit/cornerMOShv.lib [dict get $s @MOS@]" \
        ".lib $kit/cornerRES.lib [dict get $s @RES@]" ".lib $kit/cornerCAP.lib [dict get $s @CAP@]" \
        ".lib $kit/cornerHBT.lib [dict get $s @HBT@]" ".lib $kit/cornerDIO.lib $dio" \
        ".include $kit/sg13g2_bondpad.lib" ".include [file join $root sizing p1v_npn.lib]" \
        ".option seed=1" ".temp [dict get $s @TEMP@]"
    return [join $lines \n]\n
}

# A run's name is VARIANT.CORNER.
proc ::p1v::split_name {name} {
    variable variants
    if {![regexp {^([a-z0-9]+)\.([a-z]+_[0-9]+)$} $name -> v c] || ![dict exists $variants $v]} {
        error "p1v: no run named '$name' (VARIANT.CORNER, variants [dict keys $variants])"
    }
    return [list $v $c]
}

# The netlist, header and parameters of a run, and the md5 of all of them with the bench's
# code: a run folder whose result holds the same md5 is reused.
proc ::p1v::inputs {name} {
    variable root
    variable variants
    variable npn_beta
    lassign [split_name $name] v corner
    set def [dict get $variants $v]
    set text [flatten_file [file join $root [dict get $def file]]]
    set nbj 0
    if {[dict get $def tub]} { lassign [add_tub_bipolars $text xpair_n_dt $npn_beta] text nbj }
    set hdr [header $corner]
    set code ""
    foreach f [lsort [glob [file join $root benches lib *.tcl]]] { append code [slurp $f] }
    append code [slurp [file join $root sizing p1v_npn.lib]]
    variable sweep_params
    set sum [string tolower [md5::md5 -hex "$text\n$hdr\n[dict get $def cell]\n$sweep_params\n$code"]]
    return [dict create text $text header $hdr cell [dict get $def cell] md5 $sum tubbj $nbj]
}

# CPU seconds of this process and of the children it has waited for (ngspice).
proc ::p1v::cpu_s {} {
    set stat [slurp /proc/self/stat]
    set f [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set tck [exec getconf CLK_TCK]
    return [expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / double($tck)}]
}

proc ::p1v::read_result {dir} {
    set f [file join $dir result.txt]
    if {![file isfile $f]} { return "" }
    set r [slurp $f]
    if {[catch {dict size $r}] || ![dict exists $r status]} { error "p1v: $f is garbled" }
    return $r
}

# One sweep: write the run folder and run pcesweep::run_in there. result.txt holds the
# outcome: status ok with the figures, the rail at +10 dBm delivered and the points, or status
# fail with the message (and the job exits 1).
proc ::p1v::run_one {name} {
    variable root
    variable build
    cd $root
    set in [inputs $name]
    set dir [file normalize [file join $build $name]]
    file delete -force $dir
    file mkdir $dir
    spew $dir/block.spice [dict get $in text]
    spew $dir/header.spice [dict get $in header]
    set t0 [clock milliseconds]
    set r [dict create name $name md5 [dict get $in md5] date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
               tubbj [dict get $in tubbj]]
    if {[catch {
        variable sweep_params
        lassign [pcesweep::run_in [dict merge $sweep_params [list cell [dict get $in cell]]] \
                     [list netlist $dir/block.spice header $dir/header.spice dir $dir]] fig pts pnps
        dict set r rail10 [sweep::at $pts vdc 10.0]
        dict set r figures $fig
        dict set r pnps $pnps
        dict set r points $pts
        spew $dir/points.md "# $name, $pnps substrate PNPs added (pcesweep)\n\n[pcesweep::table $pts]"
    } msg]} {
        dict set r status fail
        dict set r message $msg
    } else {
        dict set r status ok
    }
    dict set r cpu_s [cpu_s]
    dict set r wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    spew $dir/result.txt $r
    if {[dict get $r status] ne "ok"} { error "p1v: $name: [dict get $r message]" }
    puts "p1v.$name = p1v_dbm [format %.3f [dict get $r figures p1v_dbm]], rail10 [format %.3f [dict get $r rail10]] V"
}


# The fit of equations (2) and (3) at a corner (sizing/bodyfit.tcl on sizing/results/): a dict
# nmos/pmos -> {vth0 gamma phi2}.
proc ::p1v::fits {corner} {
    variable root
    set out [dict create]
    foreach dev {nmos pmos} pol {1 -1} {
        set r [::bodyfit::fit_file [file join $root sizing results vth_${dev}_$corner.csv] $pol]
        dict set out $dev [dict create vth0 [dict get $r vth0] gamma [dict get $r gamma] phi2 [dict get $r phi2] pol $pol]
    }
    return $out
}

# The point of the base sweep at corner where V_DC = vlevel: its available power by linear
# interpolation between the two points that bracket it (pcesweep refined them to 0.25 dB
# delivered), started from the lower one's state. Returns {pav_dbm a b}.
proc ::p1v::crossing {pts level} {
    set pts [pcesweep::sorted $pts]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set a [lindex $pts $i-1]; set b [lindex $pts $i]
        if {[dict get $a vdc] < $level && [dict get $b vdc] >= $level} {
            set pav [sweep::lerp [dict get $a vdc] [dict get $a pav_dbm] [dict get $b vdc] [dict get $b pav_dbm] $level]
            return [list $pav $a $b]
        }
    }
    error "p1v: no two points of the sweep bracket V_DC = $level V"
}

# Samples of several wrdata files of one run, merged into one column dict; each must hold the
# same time column.
proc ::p1v::merge_samples {files} {
    set cols [dict create]
    foreach f $files {
        set c [power::samples $f]
        if {[dict exists $cols time] && [dict get $cols time] ne [dict get $c time]} {
            error "p1v: $f holds other times than the files before it"
        }
        set cols [dict merge $cols $c]
    }
    return $cols
}

# The vector of the probe on terminal t of the MOS at path (probe_mos).
proc ::p1v::probe_vec {path t} {
    set k [string last . $path]
    return "v.[string range $path 0 $k-1].vp_[string range $path $k+1 end]_$t#branch"
}

proc ::p1v::col {cols name} {
    if {$name eq "0"} { return [lmap x [dict get $cols time] {expr {0.0}}] }
    foreach n [list "v($name)" $name] { if {[dict exists $cols $n]} { return [dict get $cols $n] } }
    error "p1v: no column $name in the analysis samples"
}

# One MOS's share of the accounting over t1..t2. d: the device (netlist::flatten), vec its
# ngspice device name, fit its {vth0 gamma phi2 pol}. The channel current is PSP's ids, which
# PSP reports along the device's conducting direction (it swaps drain and source, and the
# junction currents with them, by the terminals' potentials): its direction is that of v_ds.
# Forward: the NMOS passes charge from its source (the cell's L) to X or Y, v_d < v_s; the PMOS
# from X or Y to its source (the cell's H), v_d > v_s. Each junction's power is its current
# (positive forward) times its forward voltage, on the terminal the model calls source or
# drain at that instant. Returns a dict of means (watts, amperes) and the gate-drive figures.
proc ::p1v::mos_share {cols d vec fit t1 t2} {
    set t [dict get $cols time]
    lassign [dict get $d nodes] dn gn sn bn
    set vd [col $cols $dn]; set vg [col $cols $gn]; set vs [col $cols $sn]; set vb [col $cols $bn]
    set n [string match *nmos [dict get $d model]]
    foreach k {ids ijsbot ijssti ijsgat ijdbot ijdsti ijdgat} { set $k [col $cols "@$vec\[$k\]"] }
    set pf {}; set pr {}; set ifw {}; set irv {}; set pj {}; set isub {}; set od {}
    set vjmax -1e9
    dict with fit {}
    foreach a $vd g $vg s $vs b $vb i $ids j1 $ijsbot j2 $ijssti j3 $ijsgat k1 $ijdbot k2 $ijdsti k3 $ijdgat {
        set i [expr {abs($i)}]
        set p [expr {$i * abs($a - $s)}]
        set fwd [expr {$n ? $a < $s : $a > $s}]
        lappend pf [expr {$fwd ? $p : 0.0}]; lappend pr [expr {$fwd ? 0.0 : $p}]
        lappend ifw [expr {$fwd ? $i : 0.0}]; lappend irv [expr {$fwd ? 0.0 : $i}]
        # the model's source: the lower terminal of an NMOS, the higher of a PMOS
        if {$n} { set es [expr {min($a, $s)}]; set ed [expr {max($a, $s)}] } else { set es [expr {max($a, $s)}]; set ed [expr {min($a, $s)}] }
        set fs [expr {$n ? $b - $es : $es - $b}]
        set fd [expr {$n ? $b - $ed : $ed - $b}]
        lappend pj [expr {($j1 + $j2 + $j3) * $fs + ($k1 + $k2 + $k3) * $fd}]
        set vjmax [expr {max($vjmax, $fs, $fd)}]
        set vgs [expr {$n ? $g - $es : $es - $g}]
        set vth [expr {abs([::bodyfit::vth $pol $vth0 $gamma $phi2 [expr {$es - $b}]])}]
        lappend od [expr {$vgs - $vth}]
    }
    set r [dict create p_fwd [power::mean $t $pf $t1 $t2] p_rev [power::mean $t $pr $t1 $t2] \
               i_fwd [power::mean $t $ifw $t1 $t2] i_rev [power::mean $t $irv $t1 $t2] \
               p_j [power::mean $t $pj $t1 $t2] vj_max $vjmax]
    # gate drive: the largest overdrive in the window, the overdrive at the peak of the forward
    # current, and the share of the forward charge that flowed under threshold
    set odmax -1e9; set ipk -1; set odpk 0; set sub {}
    foreach tt $t o $od i $ifw {
        if {$tt < $t1} { lappend sub 0.0; continue }
        set odmax [expr {max($odmax, $o)}]
        if {$i > $ipk} { set ipk $i; set odpk $o }
        lappend sub [expr {$o < 0 ? $i : 0.0}]
    }
    dict set r od_max $odmax
    dict set r od_peak $odpk
    dict set r i_peak $ipk
    set ifm [dict get $r i_fwd]
    dict set r sub_share [expr {$ifm > 0 ? [power::mean $t $sub $t1 $t2] / $ifm : 0.0}]
    return $r
}

# The netlist text with a 0 V source in series with each terminal of every MOS, named
# vp_<device>_<terminal>, so that each terminal's current is a vector of the run: the device's
# whole dissipation is then the sum of each terminal's voltage times its current.
proc ::p1v::probe_mos {text} {
    set out {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 6 && [string index [lindex $w 0] 0] in {x X}
            && [string tolower [lindex $w 5]] in {sg13_hv_nmos sg13_hv_pmos}} {
            set n [string tolower [lindex $w 0]]
            set new [list $n]
            foreach t {d g s b} node [lrange $w 1 4] {
                lappend out "vp_${n}_$t $node ${n}_$t 0"
                lappend new ${n}_$t
            }
            lappend out [join [concat $new [lrange $w 5 end]]]
            continue
        }
        lappend out $l
    }
    return [join $out \n]
}

# The ngspice name of the BJT inside a kit or study bipolar (pnpMPA's QpnpMPA, p1v_npn's Q1).
proc ::p1v::bjt_vec {d} {
    switch -- [dict get $d model] {
        pnpmpa  { return "@q.[dict get $d path].qpnpmpa" }
        p1v_npn { return "@q.[dict get $d path].q1" }
        default { error "p1v: no BJT name known for [dict get $d model] ([dict get $d path])" }
    }
}

# The group a bipolar's power is reported in: the bench's substrate PNP of each PMOS p+
# terminal (xqsub_*), the study's own-gate tub PNP (xqtub_*) and NPN (xqnpn_*).
proc ::p1v::bjt_group {d} {
    set leaf [lindex [split [dict get $d path] .] end]
    foreach {pat g} {xqsub_* sub xqtub_* tubpnp xqnpn_* tubnpn} { if {[string match $pat $leaf]} { return $g } }
    error "p1v: a bipolar of no known group: [dict get $d path]"
}

# The accounting of the delivered power at the point where V_DC = vlevel on the base sweep at
# corner: the point started from the lower bracketing point's state and measured (measure).
proc ::p1v::analysis {name} {
    variable root
    variable build
    variable vlevel
    variable variants
    cd $root
    if {![regexp {^an\.(.+)$} $name -> run]} { error "p1v: no analysis named '$name' (an.VARIANT.CORNER)" }
    lassign [split_name $run] v corner
    set cell [dict get $variants $v cell]
    set t0 [clock milliseconds]
    set bdir [file normalize [file join $build $run]]
    set base [read_result $bdir]
    if {$base eq "" || [dict get $base status] ne "ok"} { error "p1v: $name: the run $run has no result" }
    set dir [file normalize [file join $build $name]]
    file delete -force $dir
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    lassign [crossing [dict get $base points] $vlevel] pav a b
    variable sweep_params
    set p [dict merge $pcesweep::defaults $sweep_params]
    set o [point_opts $p $bdir/header.spice $cell $pav [dict get $a ic] "$cell at [format %.3f $pav] dBm available, the p1v analysis"]
    set m [measure $o $p $dir $bdir/dut.spice $corner]
    set res [dict merge [dict create status ok name $name run $run corner $corner pav_dbm $pav] $m \
                 [dict create date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
                      md5 [dict get $base md5] cpu_s [cpu_s] wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]]
    spew $dir/result.txt $res
    puts "p1v.$name = V_DC [format %.4f [dict get $res vdc]] V at [format %.3f [rf::dbm [dict get $res pdel]]] dBm delivered, rest [format %.2f [expr {100 * [dict get $res rest] / [dict get $res pdel]}]]%"
    return $res
}

# The options of the analysis point (rf::valid_point): at available power pav from state ic.
proc ::p1v::point_opts {p header cell pav ic title} {
    return [dict create header $header netlist "" cell $cell \
                ports [dict get $p ports] freq [dict get $p freq] rs [dict get $p rs] rl [dict get $p rl] \
                vs [rf::vs_for [rf::watts $pav] [dict get $p rs]] periods [dict get $p periods] \
                steps [dict get $p steps] ic $ic nodes [dict get $p rails] mid [dict get $p mid] \
                cells [dict get $p cells] ramp [dict get $p ramp_periods] rectifies_from [dict get $p rectifies_from] \
                settle_from [dict get $p settle_from] title $title]
}

# A MOS with its drain on the cell's X or Y node and its source on L or H, as the schematic
# draws every pair. Extraction names each finger's terminals by the layout, so a finger may
# come with its source on X or Y: its drain and source are swapped back. The net of an
# extracted node is its name up to "__".
proc ::p1v::cell_oriented {d} {
    lassign [dict get $d nodes] dn gn sn bn
    set xy {apply {{n} { regexp {^xdut\.[xy]_[a-z0-9]+$} [regsub {__.*$} $n {}] }}}
    if {[{*}$xy $sn] && ![{*}$xy $dn]} { dict set d nodes [list $sn $gn $dn $bn] }
    return $d
}

# One point measured at the state the settling reaches. The netlist dut with every MOS terminal
# in series with a 0 V probe (probe_mos); the point settled by rf::point from o's ic under the
# valid-state rule, then one run of 60 periods from it whose last 20 periods are sampled with
# the channel and junction currents of every MOS (PSP's operating-point outputs) and the
# collector and base currents of every added PNP. Options: -nodes, more node voltages to
# sample; -cols, a variable of the caller's to take the samples. Returns the figures: settle
# vdc pdel pfour pl acc per bj ratios rf1 rest fit window.
proc ::p1v::measure {o p dir dut corner args} {
    set more {}
    set keep 0
    foreach {k v} $args {
        switch -- $k {
            -nodes { set more $v }
            -cols  { upvar 1 $v colsOut; set keep 1 }
            default { error "p1v: measure takes -nodes and -cols, not $k" }
        }
    }
    spew $dir/probed.spice [probe_mos [slurp $dut]]
    dict set o netlist $dir/probed.spice
    set ramps 0
    set pt [rf::valid_point $o $dir settle [dict get $p settle_pct] [dict get $p max_seg] ramps [dict get $p max_ramps]]
    dict unset o ramp
    # the devices and the vectors to save
    set cell [dict get $o cell]
    set devs [netlist::flatten [netlist::read $dut] $cell [dict get $p ports] xdut]
    set vecs {}; set nodes [dict create rfp 1 rfn 1 vdd 1]
    foreach d $devs {
        switch -- [dict get $d kind] {
            mos {
                foreach k {ids ijsbot ijssti ijsgat ijdbot ijdsti ijdgat} { lappend vecs "@n.[dict get $d path].n[dict get $d model]\[$k\]" }
                foreach t {d g s b} { lappend vecs [probe_vec [dict get $d path] $t] }
            }
            pnp - hbt { foreach k {ic ib} { lappend vecs "[bjt_vec $d]\[$k\]" } }
            default continue
        }
        foreach n [dict get $d nodes] { if {$n ne "0"} { dict set nodes $n 1 } }
    }
    foreach n $more { if {$n ne "0"} { dict set nodes $n 1 } }
    set vecs [concat [lmap n [dict keys $nodes] { format v(%s) $n }] {i(vip) i(vin)} $vecs]
    set T [expr {1.0 / [dict get $p freq]}]
    set np 60; set nw 20
    dict set o periods $np
    dict set o ic [dict get $pt ic]
    set tstop [expr {$np * $T}]
    set t1 [expr {$tstop - $nw * $T}]
    set out {}; set files {}
    foreach l [split [rf::deck $o an] \n] {
        if {[string match "meas *" $l]} continue
        if {[regexp {^\.tran (\S+) (\S+) 0 (\S+)$} $l -> a1 a2 a3]} { set l ".tran $a1 $a2 [format %.12g [expr {$t1 - 2 * $T}]] $a3" }
        if {[string match "save *" $l]} {
            set l {}
            for {set k 0} {$k < [llength $vecs]} {incr k 40} { lappend l "save [join [lrange $vecs $k $k+39]]" }
            set l [join $l \n]
        }
        if {[string match "wrdata *" $l]} {
            set l {}
            for {set k 0} {$k < [llength $vecs]} {incr k 40} {
                lappend files [file join $dir an_[expr {$k / 40}].txt]
                lappend l "wrdata an_[expr {$k / 40}].txt [join [lrange $vecs $k $k+39]]"
            }
            set l [join $l \n]
        }
        lappend out $l
    }
    rf::run $dir an [join $out \n]
    set cols [merge_samples $files]
    set tc [dict get $cols time]
    set tstop [lindex $tc end]
    set t1 [expr {$tstop - $nw * $T}]
    # the figures of the point: V_DC, the power into the load and the delivered power
    set vdd [col $cols vdd]
    set vdc [power::mean $tc $vdd $t1 $tstop]
    set vdc_early [power::mean $tc $vdd $t1 [expr {$t1 + $nw * $T / 2}]]
    set vdc_late [power::mean $tc $vdd [expr {$t1 + $nw * $T / 2}] $tstop]
    if {abs($vdc_late - $vdc_early) > 0.005 * $vdc} {
        error "p1v: analysis: V_DC moved [format %.4f [expr {$vdc_late - $vdc_early}]] V over the window, not settled"
    }
    lassign [power::both $cols [dict get $p freq] $t1 $tstop] pdel pfour
    set pl [expr {[power::mean $tc [lmap v $vdd {expr {$v * $v}}] $t1 $tstop] / [dict get $p rl]}]
    set fit [fits $corner]
    set acc [dict create]
    foreach cls {nmos pmos} { foreach k {p_fwd p_rev i_fwd i_rev p_j p_dev} { dict set acc $cls $k 0.0 } ; dict set acc $cls n 0 }
    set per {}
    foreach d $devs {
        if {[dict get $d kind] ne "mos"} continue
        set cls [expr {[string match *nmos [dict get $d model]] ? "nmos" : "pmos"}]
        set r [mos_share $cols [cell_oriented $d] "n.[dict get $d path].n[dict get $d model]" [dict get $fit $cls] $t1 $tstop]
        # the device's whole dissipation from its terminals
        set pd {}
        foreach t {d g s b} node [dict get $d nodes] {
            set v [col $cols $node]; set i [col $cols [probe_vec [dict get $d path] $t]]
            lappend pd [lmap x $v y $i { expr {$x * $y} }]
        }
        dict set r p_dev [power::mean $tc [lmap a [lindex $pd 0] b [lindex $pd 1] c [lindex $pd 2] e [lindex $pd 3] { expr {$a + $b + $c + $e} }] $t1 $tstop]
        foreach k {p_fwd p_rev i_fwd i_rev p_j p_dev} { dict set acc $cls $k [expr {[dict get $acc $cls $k] + [dict get $r $k]}] }
        dict set acc $cls n [expr {[dict get $acc $cls n] + 1}]
        lappend per [list [dict get $d path] $cls $r]
    }
    # the bipolars, by group (bjt_group): the power of each, and the mean collector current
    set bj [dict create]
    foreach d $devs {
        if {[dict get $d kind] ni {pnp hbt}} continue
        set g [bjt_group $d]
        lassign [dict get $d nodes] cn bn en
        set q [bjt_vec $d]
        set ic [col $cols "$q\[ic\]"]; set ib [col $cols "$q\[ib\]"]
        set vc [col $cols $cn]; set vb [col $cols $bn]; set ve [col $cols $en]
        set pw [lmap c $ic b $ib x $vc y $vb z $ve { expr {$c * $x + $b * $y - ($c + $b) * $z} }]
        if {![dict exists $bj $g]} { dict set bj $g [dict create p 0.0 ic 0.0 n 0] }
        dict set bj $g p [expr {[dict get $bj $g p] + [power::mean $tc $pw $t1 $tstop]}]
        dict set bj $g ic [expr {[dict get $bj $g ic] + [power::mean $tc $ic $t1 $tstop]}]
        dict set bj $g n [expr {[dict get $bj $g n] + 1}]
    }
    set ppnp 0.0
    dict for {g x} $bj { set ppnp [expr {$ppnp + [dict get $x p]}] }
    # the C_c divider: the fundamental of X - Y of each cell against that of RFP - RFN
    set drf [lmap x [col $cols rfp] y [col $cols rfn] { expr {$x - $y} }]
    dict set cols drf $drf
    set rf1 [lindex [power::fundamental $cols drf [dict get $p freq] $t1 $tstop] 0]
    set ratios {}
    foreach c {p1 p2 p3 n1 n2 n3} {
        dict set cols dxy_$c [lmap x [col $cols xdut.x_$c] y [col $cols xdut.y_$c] { expr {$x - $y} }]
        lappend ratios [expr {[lindex [power::fundamental $cols dxy_$c [dict get $p freq] $t1 $tstop] 0] / $rf1}]
    }
    set lost [expr {$pl + $ppnp}]
    foreach cls {nmos pmos} { set lost [expr {$lost + [dict get $acc $cls p_dev]}] }
    if {$keep} { set colsOut $cols }
    return [dict create settle $pt vdc $vdc pdel $pdel pfour $pfour pl $pl acc $acc per $per bj $bj ratios $ratios \
                rf1 $rf1 rest [expr {$pdel - $lost}] fit $fit window [list $t1 $tstop $nw]]
}


# Jobs, at most `jobs` at once, each a child process of this script (--run NAME or
# --analysis) that writes its result.txt. A job whose folder already holds an ok result of the
# same inputs is reused unless fresh. deps: job -> the jobs it needs. Returns a dict job ->
# {status reused}; a job whose dependency failed is not run and fails.
proc ::p1v::pool {names deps fresh} {
    variable jobs
    variable build
    variable script
    variable pool_done
    variable pool_logs [dict create]
    set state [dict create]
    foreach n $names {
        set dir [file join $build $n]
        set old [read_result $dir]
        if {!$fresh && $old ne "" && [dict get $old status] eq "ok"} {
            # an analysis holds the md5 of the run it started from
            set want [dict get [inputs [expr {[string match an.* $n] ? [string range $n 3 end] : $n}]] md5]
            if {[dict get $old md5] eq $want} {
                dict set state $n [dict create status ok reused 1]
                puts "p1v: $n reused from [file join $build $n] ([dict get $old date])"
                continue
            }
        }
        dict set state $n [dict create status queued reused 0]
    }
    set running [dict create]
    while 1 {
        foreach n $names {
            if {[dict size $running] >= $jobs} break
            if {[dict get $state $n status] ne "queued"} continue
            set ready 1
            foreach dep [expr {[dict exists $deps $n] ? [dict get $deps $n] : {}}] {
                set st [dict get $state $dep status]
                if {$st eq "fail"} { dict set state $n status fail; dict set state $n why "$dep failed"; set ready 0; break }
                if {$st ne "ok"} { set ready 0 }
            }
            if {!$ready || [dict get $state $n status] ne "queued"} continue
            file mkdir $build
            set arg [expr {[string match an.* $n] ? [list --analysis $n] : [list --run $n]}]
            set ch [open "|[list [info nameofexecutable] $script {*}$arg] 2>@1" r]
            fconfigure $ch -blocking 0
            set log [open [file join $build $n.out] w]
            dict set running $ch [list $n $log]
            dict set ::p1v::pool_logs $ch $log
            dict set state $n status running
            fileevent $ch readable [list ::p1v::pool_read $ch]
            puts "p1v: $n started"
        }
        if {![dict size $running]} break
        vwait ::p1v::pool_done
        lassign $pool_done ch ok
        lassign [dict get $running $ch] n log
        close $log
        dict unset running $ch
        dict set state $n status [expr {$ok ? "ok" : "fail"}]
        puts "p1v: $n [dict get $state $n status]"
    }
    return $state
}

proc ::p1v::pool_read {ch} {
    variable pool_done
    variable pool_logs
    puts -nonewline [dict get $pool_logs $ch] [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set ok [expr {![catch {close $ch}]}]
        set pool_done [list $ch $ok]
    }
}


# ---- the report ----

# The points of a sweep that runs along the tag's path replaced: "none", or their tags and the
# reversed steps each replaced
proc ::p1v::replaced_text {r} {
    set out {}
    foreach q [dict get $r points] {
        if {![dict get $q ramped]} continue
        lappend out "[dict get $q tag] ([join [rf::reversed [dict get $q replaced]] {, }] reversed)"
    }
    return [expr {[llength $out] ? [join $out {; }] : "none"}]
}

# What a gain in P for 1.0 V before the rule (old, dB, below zero for a gain) and under it
# (new) says of the reversed state it came from
proc ::p1v::gain_verdict {old new} {
    if {$old >= 0} { return "there was no gain before the rule to explain" }
    if {$new >= 0} { return "the reversed state gave all of its earlier gain; under the rule the variant is [format %.2f $new] dB worse than the base" }
    if {$new > 0.5 * $old} { return "the reversed state, not the body bias, gave most of its earlier gain" }
    return "the body bias, not the reversed state, gives most of its gain"
}

# Each attempt's figure before the valid-state rule: the study's report as regenerated on
# 2026-12-22 (commit d7d1c84), from states that the rule did not check
proc ::p1v::before_rule {} {
    return {base -2.87 dt -3.43 dtbj -3.36 fb3 -3.46 wn -2.66}
}

# Each cell's DC step at an analysis point (its settled state's node means): a list of
# {cell volts}, the negative rail's cells first, as the block stacks them.
proc ::p1v::cell_steps {an} {
    set ic [dict get $an settle ic]
    set out {}
    foreach {c lo hi} {n1 0 xdut.c n2 xdut.c xdut.d n3 xdut.d vmid p1 vmid xdut.a p2 xdut.a xdut.b p3 xdut.b vdd} {
        set vl [expr {$lo eq "0" ? 0.0 : [dict get $ic $lo]}]
        lappend out [list $c [expr {[dict get $ic $hi] - $vl}]]
    }
    return $out
}
proc ::p1v::steps_text {an} {
    set n [lmap x [lrange [cell_steps $an] 0 2] { format %.3f [lindex $x 1] }]
    set p [lmap x [lrange [cell_steps $an] 3 5] { format %.3f [lindex $x 1] }]
    return "[join $n { }] / [join $p { }]"
}
proc ::p1v::reversed {an} {
    return [lmap x [cell_steps $an] { if {[lindex $x 1] >= 0} continue; format "%s (%.3f V)" {*}$x }]
}


proc ::p1v::f {fmt v} { if {$v eq "" } { return "-" }; return [format $fmt $v] }
proc ::p1v::pct {a b} { return [format %.2f [expr {100.0 * $a / $b}]] }

# The attempts as the report scores them: the runs of each at ss_0 and how its figure is taken
# from theirs: "worse" (the higher P for 1.0 V: a run with the parasitics and one without)
# or "best" (the lower: alternative designs of one idea).
proc ::p1v::attempts {} {
    return {
        a {runs {dt dtbj} pick worse what "each NMOS body at its own gate, one NBL tub per device"}
        b {runs {fb3} pick best what "NMOS body at a third of the cell's DC above its source"}
        c {runs {wn} pick best what "NMOS twice as wide"}
    }
}

# An attempt's figure at a corner: {variant result} of the run that gives it, or {variant ""}
# when it can't be given (a "worse" attempt with a failed run, a "best" one with none ok).
proc ::p1v::score {def corner results} {
    set w ""; set wr ""; set failed ""
    foreach v [dict get $def runs] {
        set r [expr {[dict exists $results $v.$corner] ? [dict get $results $v.$corner] : ""}]
        if {$r eq "" || [dict get $r status] ne "ok"} {
            if {[dict get $def pick] eq "worse"} { return [list $v ""] }
            if {$failed eq ""} { set failed $v }
            continue
        }
        set x [dict get $r figures p1v_dbm]
        set better [expr {$wr eq "" || ([dict get $def pick] eq "worse" ? $x > [dict get $wr figures p1v_dbm] : $x < [dict get $wr figures p1v_dbm])}]
        if {$better} { set w $v; set wr $r }
    }
    if {$wr eq ""} { return [list $failed ""] }
    return [list $w $wr]
}

# The best attempt at ss_0 by its figure: {letter runs}, or "" if none has one.
proc ::p1v::best {results} {
    set best ""; set bp ""
    foreach {k def} [attempts] {
        lassign [score $def ss_0 $results] v r
        if {$r eq ""} continue
        set x [dict get $r figures p1v_dbm]
        # the runs it carries to the other corners: all of a "worse" attempt, the chosen one of a "best"
        if {$bp eq "" || $x < $bp} { set bp $x; set best [list $k [expr {[dict get $def pick] eq "worse" ? [dict get $def runs] : [list $v]}]] }
    }
    return $best
}

proc ::p1v::report {results ans order} {
    variable jobs
    set an [expr {[dict exists $ans an.base.ss_0] ? [dict get $ans an.base.ss_0] : ""}]
    variable build
    variable variants
    variable p1v_limit
    variable rail_limit
    variable npn_beta
    variable tub
    variable vlevel
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set L {}
    lappend L "# P for 1.0 V at ss_0: the sensitivity study of the rectifier" ""
    lappend L "Generated by \`tclsh sizing/p1v_study.tcl\` on $date; do not edit. Each run is one job of it," \
        "\`tclsh sizing/p1v_study.tcl --run NAME\` (a pce953 sweep, pcesweep::run_in, on the schematic," \
        "the substrate PNP of each PMOS p+ terminal added) or \`--analysis an.NAME\`, in build/sizing/p1v/NAME/," \
        "dated in the tables below; the study allows a point 12 segments to settle, as pce953 does, the" \
        "settling limit staying 0.5%, and starts its grid at 0 dBm available (pce953: -2 dBm)." \
        "Every point, the analysis points too, goes through the valid-state rule (rf::valid_point): a point" \
        "that settles with a cell's DC step below -10 mV, not reversed in its start, at V_DC of 0.3 V or more, is replaced by a run along" \
        "the tag's path (RF on from 0 V, the EMF ramped to the point's over 160 periods, then settled)," \
        "whose state and figures stand whatever its cells do, at most two such runs a sweep." \
        "Corners as signoff/corners.toml sets them (ss_0: mos_ss, res," \
        "cap and hbt wcs, 0 C). The row is the rectifier's p_1v, limit $p1v_limit dBm delivered; no limit moves." \
        "Every run in this report used the same bench code and netlists as its job names them (the md5" \
        "of benches/lib/*.tcl, the netlist, the header and the parameters, checked before a run is reused)." \
        "All runs are on the schematic: the budget document (section \"Extraction cost\", run A) puts one" \
        "extracted DDCC cell's V_DC at 0.77035 V against 0.76769 V on the schematic, so at that point" \
        "extraction costs no V_DC and the figures here stand for the drawn block as far as that cell shows." ""
    # the row
    set b [expr {[dict exists $results base.ss_0] ? [dict get $results base.ss_0] : ""}]
    lassign [best $results] bk bvs
    lappend L "## The row" "" "| row | limit | worst | where | run |" "|---|---|---|---|---|"
    if {$b ne "" && [dict get $b status] eq "ok"} {
        lappend L "| p_1v, rect_ldcf as it stands | $p1v_limit dBm | [f %.2f [dict get $b figures p1v_dbm]] dBm (unmet) | ss_0, schematic | base.ss_0, [dict get $b date] |"
    }
    if {$bk ne ""} {
        lassign [score [dict get [attempts] $bk] ss_0 $results] wv wr
        set met [expr {[dict get $wr figures p1v_dbm] <= $p1v_limit ? "met" : "unmet"}]
        lappend L "| p_1v, best attempt ($bk) | $p1v_limit dBm | [f %.2f [dict get $wr figures p1v_dbm]] dBm ($met) | ss_0, schematic | $wv.ss_0, [dict get $wr date] |"
    }
    lappend L ""
    # the accounting
    lappend L "## Where the delivered power goes at V_DC = $vlevel V, ss_0" ""
    if {$an eq "" || [dict get $an status] ne "ok"} {
        lappend L "The analysis run failed or did not run (build/sizing/p1v/an.base.ss_0/)." ""
    } else {
        set pd [dict get $an pdel]
        set acc [dict get $an acc]
        set fit [dict get $an fit]
        lassign [dict get $an window] t1 t2 nw
        set st [dict get $an settle]
        lappend L "One point of rect_ldcf at ss_0 on the schematic (run an.base.ss_0, [dict get $an date]): available power" \
            "[f %.3f [dict get $an pav_dbm]] dBm, interpolated on V_DC between the two points of base.ss_0 that bracket" \
            "$vlevel V, settled by rf::point from the lower one's state (segments: [dict get $st segs]), then run" \
            "60 periods from that state with every MOS terminal in series with a 0 V probe; all figures are" \
            "means over the last $nw periods: V_DC [f %.4f [dict get $an vdc]] V, delivered power" \
            "[f %.2f [expr {1e6 * $pd}]] uW by v x i ([f %.3f [rf::dbm $pd]] dBm; [f %.2f [expr {1e6 * [dict get $an pfour]}]] uW at the fundamental" \
            "alone, the harmonics making up the difference), PCE [f %.2f [expr {100 * [dict get $an pl] / $pd}]]%." ""
        lappend L "| loss | uW | share of delivered power | how it was measured (vectors of an.base.ss_0) |" "|---|---|---|---|"
        set rows [list \
            [list "into the load R_L (not a loss)" [dict get $an pl] "mean of v(vdd)^2 / R_L"] \
            [list "NMOS channels, forward conduction (12 devices)" [dict get $acc nmos p_fwd] "\\|ids\\| x \\|v_d - v_s\\| while v_d < v_s (PSP's @n..\[ids\]; its direction is that of v_ds: PSP swaps drain and source)"] \
            [list "PMOS channels, forward conduction (12 devices)" [dict get $acc pmos p_fwd] "\\|ids\\| x \\|v_d - v_s\\| while v_d > v_s"] \
            [list "NMOS channels, reverse conduction" [dict get $acc nmos p_rev] "the same while v_d > v_s (charge from X or Y back to L)"] \
            [list "PMOS channels, reverse conduction" [dict get $acc pmos p_rev] "the same while v_d < v_s (charge from H back to X or Y)"] \
            [list "MOS drain and source junctions" [expr {[dict get $acc nmos p_j] + [dict get $acc pmos p_j]}] "ijsbot+ijssti+ijsgat, ijdbot+ijdsti+ijdgat, each times its forward voltage"] \
            [list "MOS charge currents" [expr {[dict get $acc nmos p_dev] + [dict get $acc pmos p_dev] - [dict get $acc nmos p_fwd] - [dict get $acc pmos p_fwd] - [dict get $acc nmos p_rev] - [dict get $acc pmos p_rev] - [dict get $acc nmos p_j] - [dict get $acc pmos p_j]}] "each MOS's terminal power (sum of v x i(vp_*) over d g s b) less its channel and junction power: the model's charge currents, through the channel and the device's series resistance"] \
            [list "substrate PNPs ([dict get $an bj sub n], LDCF p+/nwell/substrate)" [dict get $an bj sub p] "i_c v_c + i_b v_b + i_e v_e of each pnpMPA (@q..\[ic\], \[ib\]); the mean current into their collectors is [f %.2g [expr {1e9 * [dict get $an bj sub ic]}]] nA in all, so nearly all of it is junction-charge current through the model's resistances"] \
            [list "pwell/NBL, NBL/substrate and nwell/substrate junctions" 0.0 "no element in the schematic; every one reverse-biased by a cell's DC or more (architecture section 1, Wells)"] \
            [list "rest: MIM series R, C_S drift, integration" [dict get $an rest] "delivered power less every row above"]]
        foreach r $rows {
            lassign $r name w how
            set uw [expr {1e6 * $w}]
            lappend L "| $name | [expr {abs($uw) >= 0.001 || $uw == 0 ? [format %.3f $uw] : [format %.1e $uw]}] | [expr {abs($w / $pd) >= 1e-4 || $w == 0 ? "[pct $w $pd]%" : [format %.1e%% [expr {100.0 * $w / $pd}]]}] | $how |"
        }
        lappend L "| delivered power | [f %.3f [expr {1e6 * $pd}]] | 100% | mean of v x i at RFP and RFN (power::both) |" ""
        set step [expr {[dict get $an vdc] / 6.0}]
        lappend L "What sets the forward loss (the same run):" ""
        lappend L "| figure | NMOS | PMOS | how |" "|---|---|---|---|"
        set n [dict get $acc nmos n]; set m [dict get $acc pmos n]
        lappend L "| forward current per device, mean | [f %.1f [expr {1e6 * [dict get $acc nmos i_fwd] / $n}]] uA | [f %.1f [expr {1e6 * [dict get $acc pmos i_fwd] / $m}]] uA | \\|ids\\| while forward; the load takes [f %.1f [expr {1e6 * [dict get $an vdc] / [dict get $pcesweep::defaults rl]}]] uA |"
        lappend L "| reverse charge over forward charge | [f %.2g [expr {[dict get $acc nmos i_rev] / [dict get $acc nmos i_fwd]}]] | [f %.2g [expr {[dict get $acc pmos i_rev] / [dict get $acc pmos i_fwd]}]] | \\|ids\\| while reverse over \\|ids\\| while forward |"
        lappend L "| forward drop, current-weighted mean \\|V_DS\\| | [f %.3f [expr {[dict get $acc nmos p_fwd] / [dict get $acc nmos i_fwd]}]] V | [f %.3f [expr {[dict get $acc pmos p_fwd] / [dict get $acc pmos i_fwd]}]] V | forward channel power over forward current; one cell's DC step is [f %.3f $step] V |"
        foreach k {od_peak sub_share vj_max} label {
            "V_GS - \\|V_th\\| at the peak of the forward current" "forward charge that flows under threshold" "largest forward voltage on a drain or source junction"
        } how {
            "V_th by the body-effect fit at ss_0 (equations (2), (3)) at the instant's V_sb, the model's source the lower (NMOS) or higher (PMOS) terminal; range over the devices @SAME@"
            "forward \\|ids\\| while V_GS < \\|V_th\\|, share"
            "the body-side voltage of each junction; the n+/pwell/NBL NPN starts near 0.5 V"
        } {
            foreach cls {nmos pmos} {
                set vals [lmap x [dict get $an per] { if {[lindex $x 1] ne $cls} continue; dict get [lindex $x 2] $k }]
                set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
                set fm [expr {$k eq "sub_share" ? "%.4f" : "%.3f V"}]
                set cc($cls) [expr {abs($hi - $lo) < 0.0005 ? [format $fm $lo] : "[format $fm $lo] to [format $fm $hi]"}]
            }
            if {$k eq "od_peak"} {
                set same 1
                foreach x [dict get $an per] {
                    if {abs([dict get [lindex $x 2] od_max] - [dict get [lindex $x 2] od_peak]) > 0.001} { set same 0 }
                }
                set how [string map [list @SAME@ [expr {$same ? " (the largest over the window is the same, within 1 mV)" : ""}]] $how]
                if {!$same} {
                    foreach cls {nmos pmos} {
                        set vals [lmap x [dict get $an per] { if {[lindex $x 1] ne $cls} continue; dict get [lindex $x 2] od_max }]
                        set mx($cls) [format "%.3f V to %.3f V" [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]]
                    }
                    lappend L "| largest V_GS - \\|V_th\\| over the window | $mx(nmos) | $mx(pmos) | the same fit |"
                }
            }
            lappend L "| $label | $cc(nmos) | $cc(pmos) | $how |"
        }
        set rt [dict get $an ratios]
        lappend L "| C_c divider: fundamental of X - Y over that of RFP - RFN | [f %.3f [tcl::mathfunc::min {*}$rt]] to [f %.3f [tcl::mathfunc::max {*}$rt]] (six cells) | | a reactive share: it costs input voltage, not delivered power |"
        lappend L "| each cell's DC step, n1 n2 n3 / p1 p2 p3 | [steps_text $an] V | | the settled point's node means: the midpoint and the inner nodes float, set only by the balance of the cells' currents |" ""
        lappend L "The fit at ss_0 (sizing/bodyfit.tcl on sizing/results/vth_*_ss_0.csv): NMOS V_th0 [f %.4f [dict get $fit nmos vth0]] V," \
            "gamma [f %.4f [dict get $fit nmos gamma]], 2Phi_F [f %.4f [dict get $fit nmos phi2]] V (fitted for V_sb 0 to 1.5 V; a conducting NMOS's" \
            "source is X or Y, below its body, so its V_sb is negative and the law is extrapolated there); PMOS" \
            "[f %.4f [dict get $fit pmos vth0]] V, [f %.4f [dict get $fit pmos gamma]], [f %.4f [dict get $fit pmos phi2]] V." ""
    }
    # the same accounting at each run's own 1.0 V point
    if {[dict size $ans] > 1} {
        lappend L "The same accounting at each variant's own V_DC = $vlevel V point at ss_0 (runs an.VARIANT.ss_0, each" \
            "as an.base.ss_0 on that variant's sweep; shares of its delivered power; drops and overdrives as above, the" \
            "mean over the devices):" ""
        lappend L "| run | delivered (dBm) | load | NMOS forward | PMOS forward | MOS charge | bipolars: substrate / tub PNP / tub NPN | rest | NMOS drop | PMOS drop | NMOS overdrive | PMOS overdrive | cell DC steps n1 n2 n3 / p1 p2 p3 (V) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        dict for {n x} $ans {
            if {[dict get $x status] ne "ok"} { lappend L "| $n | failed | | | | | | | | | | | |"; continue }
            set pd [dict get $x pdel]; set acc [dict get $x acc]
            set chg [expr {[dict get $acc nmos p_dev] + [dict get $acc pmos p_dev]}]
            foreach cls {nmos pmos} { set chg [expr {$chg - [dict get $acc $cls p_fwd] - [dict get $acc $cls p_rev] - [dict get $acc $cls p_j]}] }
            set bjs [lmap g {sub tubpnp tubnpn} { expr {[dict exists $x bj $g] ? "[pct [dict get $x bj $g p] $pd]%" : "-"} }]
            foreach cls {nmos pmos} {
                set ods [lmap y [dict get $x per] { if {[lindex $y 1] ne $cls} continue; dict get [lindex $y 2] od_peak }]
                set od($cls) [expr {[::tcl::mathop::+ {*}$ods] / double([llength $ods])}]
            }
            lappend L "| $n, [dict get $x date] | [f %.2f [rf::dbm $pd]] | [pct [dict get $x pl] $pd]% | [pct [dict get $acc nmos p_fwd] $pd]% | [pct [dict get $acc pmos p_fwd] $pd]% | [pct $chg $pd]% | [join $bjs { / }] | [pct [dict get $x rest] $pd]% | [f %.3f [expr {[dict get $acc nmos p_fwd] / [dict get $acc nmos i_fwd]}]] V | [f %.3f [expr {[dict get $acc pmos p_fwd] / [dict get $acc pmos i_fwd]}]] V | [f %.3f $od(nmos)] V | [f %.3f $od(pmos)] V | [steps_text $x] |"
        }
        lappend L ""
    }
    # the attempts
    lappend L "## Three attempts at ss_0" ""
    lappend L "Each a schematic variant under rectifier/variants/, swept like the base. The tub bipolars of" \
        "attempt a (architecture section 1, Own-gate NMOS), per device: the pwell/NBL vertical PNP, the kit's" \
        "pnpMPA with its emitter scaled to the tub's pwell ([dict get $tub pw_a] um2, [dict get $tub pw_p] um) and its" \
        "collector junction to the NBL ([dict get $tub nbl_a] um2, [dict get $tub nbl_p] um), emitter the body, base ISO, collector" \
        "VSS, the kit's gain (bf = 1.1 x sgp_mpa_bf: 0.84 at ss_0, 1.1 at tt_27, 1.36 at ff_85); and an n+/pwell/NBL NPN on each n+ drain and source" \
        "(sizing/p1v_npn.lib: the kit's n+/p-well diode, dantenna, scaled to the junction as the MOS model" \
        "takes it, a stated forward gain of $npn_beta, collector ISO, base current the junction's own so that" \
        "the junction counts twice, as the PMOS's added PNP does). Neither tub bipolar has a model in the kit." \
        "The attempt's figure is the worse of the runs with and without them. V_DC at +10 dBm is the" \
        "sweep's, interpolated on delivered power, with the PMOS substrate PNPs added (rail_10dbm also" \
        "asks for it without them, not run here); lim_rail is to clamp it later." ""
    # what attempt b's chain costs in current: each cell's step across three rhigh segments of
    # at least 308 kOhm (ff_85, the rdiv bench's figure in cells/sizes.tcl)
    set rmin [expr {3 * 308e3}]
    set fb3r [expr {[dict exists $results fb3.ss_0] && [dict get $results fb3.ss_0 status] eq "ok" ? [dict get $results fb3.ss_0 rail10] : ""}]
    set line "Attempt b's chain (nbody_div3) carries each cell's step across three rhigh segments of at least 308 kOhm (ff_85):"
    append line [format " at most %.2f uA per cell for an equal share of V_DC = %.1f V" [expr {1e6 * $vlevel / 6.0 / $rmin}] $vlevel]
    if {$fb3r ne ""} { append line [format " and %.2f uA for an equal share of its %.2f V at +10 dBm (fb3.ss_0)" [expr {1e6 * $fb3r / 6.0 / $rmin}] $fb3r] }
    append line [format ", against the load's %.0f uA at %.1f V." [expr {1e6 * $vlevel / [dict get $pcesweep::defaults rl]}] $vlevel]
    lappend L $line ""
    lappend L "| attempt | schematic | P for 1.0 V (dBm) | against the base (dB) | peak PCE (%) | span25 (dB) | V_DC at +10 dBm (V) | points replaced along the tag's path | run | core-min |" "|---|---|---|---|---|---|---|---|---|---|"
    set base_p [expr {$b ne "" && [dict get $b status] eq "ok" ? [dict get $b figures p1v_dbm] : ""}]
    foreach {k v} [concat {- base} {a dt a dtbj b fb3 c wn}] {
        set r [expr {[dict exists $results $v.ss_0] ? [dict get $results $v.ss_0] : ""}]
        set what [dict get $variants $v what]
        if {$r eq ""} { lappend L "| $k | $what | not run | | | | | | $v.ss_0 | |"; continue }
        if {[dict get $r status] ne "ok"} {
            lappend L "| $k | $what | failed: [string map {| /} [dict get $r message]] | | | | | | $v.ss_0, [dict get $r date] | [f %.1f [expr {[dict get $r cpu_s] / 60.0}]] |"
            continue
        }
        set fg [dict get $r figures]
        lappend L "| $k | $what | [f %.2f [dict get $fg p1v_dbm]] | [expr {$base_p eq "" ? "-" : [format %+.2f [expr {[dict get $fg p1v_dbm] - $base_p}]]}] | [f %.1f [dict get $fg pce_peak_pct]] | [f %.2f [dict get $fg span25_db]] | [f %.3f [dict get $r rail10]] | [replaced_text $r] | $v.ss_0, [dict get $r date] | [f %.1f [expr {[dict get $r cpu_s] / 60.0}]] |"
    }
    lappend L ""

    # before and under the valid-state rule
    lappend L "The same runs before the valid-state rule (the study's report of 2026-12-22, commit d7d1c84," \
        "whose points were not checked for reversed cells), against the base of each report:" "" \
        "| run | P for 1.0 V before (dBm) | against the base before (dB) | P for 1.0 V under the rule (dBm) | against the base under the rule (dB) |" \
        "|---|---|---|---|---|"
    set old [before_rule]
    foreach v {base dt dtbj fb3 wn} {
        set r [expr {[dict exists $results $v.ss_0] ? [dict get $results $v.ss_0] : ""}]
        set now [expr {$r ne "" && [dict get $r status] eq "ok" ? [dict get $r figures p1v_dbm] : ""}]
        set dnow -
        if {$now ne "" && $base_p ne ""} { set dnow [format %+.2f [expr {$now - $base_p}]] }
        lappend L "| $v.ss_0 | [format %.2f [dict get $old $v]] | [format %+.2f [expr {[dict get $old $v] - [dict get $old base]}]] | [f %.2f $now] | $dnow |"
    }
    lappend L ""
    set fr [expr {[dict exists $results fb3.ss_0] ? [dict get $results fb3.ss_0] : ""}]
    if {$fr ne "" && [dict get $fr status] eq "ok" && $base_p ne ""} {
        set gain_old [expr {[dict get $old fb3] - [dict get $old base]}]
        set gain_new [expr {[dict get $fr figures p1v_dbm] - $base_p}]
        set line [format "Attempt b gave %+.2f dB against the base before the rule, from a state whose cell n2 was reversed (a DC step of -1.131 V at its 1.0 V point); under the rule it gives %+.2f dB (fb3.ss_0)" $gain_old $gain_new]
        lappend L "$line, so [gain_verdict $gain_old $gain_new]." ""
    }
    if {$bk ne ""} {
        lappend L "The best attempt at ss_0 (by its worse run) is $bk; it and the base also at tt_27 and ff_85:" ""
        lappend L "| schematic | corner | P for 1.0 V (dBm) | peak PCE (%) | span25 (dB) | V_DC at +10 dBm (V) | run | core-min |" "|---|---|---|---|---|---|---|---|"
        foreach v [concat base $bvs] {
            foreach c {ss_0 tt_27 ff_85} {
                set r [expr {[dict exists $results $v.$c] ? [dict get $results $v.$c] : ""}]
                if {$r eq ""} { lappend L "| $v | $c | not run | | | | $v.$c | |"; continue }
                if {[dict get $r status] ne "ok"} { lappend L "| $v | $c | failed: [string map {| /} [dict get $r message]] | | | | $v.$c | |"; continue }
                set fg [dict get $r figures]
                lappend L "| $v | $c | [f %.2f [dict get $fg p1v_dbm]] | [f %.1f [dict get $fg pce_peak_pct]] | [f %.2f [dict get $fg span25_db]] | [f %.3f [dict get $r rail10]] | $v.$c, [dict get $r date] | [f %.1f [expr {[dict get $r cpu_s] / 60.0}]] |"
            }
        }
        lappend L ""
    }
    # the conclusion
    lappend L "## Conclusion" ""
    lappend L {*}[conclusion $results $ans $bk $bvs]
    lappend L "" "## Cost" ""
    set tot 0.0
    foreach n $order {
        set r [expr {[dict exists $results $n] ? [dict get $results $n] : ""}]
        if {$r ne "" && [dict exists $r cpu_s]} { set tot [expr {$tot + [dict get $r cpu_s]}] }
    }
    set nan 0
    dict for {n x} $ans { if {[dict exists $x cpu_s]} { set tot [expr {$tot + [dict get $x cpu_s]}]; incr nan } }
    lappend L "[llength $order] sweeps and $nan analysis points, [f %.1f [expr {$tot / 60.0}]] core-minutes in all (user and system CPU of each job and of the ngspice" \
        "processes it waited for), at most $jobs ngspice processes at once."
    return [join $L \n]\n
}


# The conclusion's lines, from the figures.
proc ::p1v::conclusion {results ans bk bvs} {
    set an [expr {[dict exists $ans an.base.ss_0] ? [dict get $ans an.base.ss_0] : ""}]
    variable p1v_limit
    variable rail_limit
    set L {}
    set b [expr {[dict exists $results base.ss_0] ? [dict get $results base.ss_0] : ""}]
    if {$b eq "" || [dict get $b status] ne "ok" || $bk eq ""} {
        return [list "No conclusion: the base sweep or every attempt failed (see the tables)."]
    }
    lassign [score [dict get [attempts] $bk] ss_0 $results] wv wr
    set bp [dict get $wr figures p1v_dbm]
    set p0 [dict get $b figures p1v_dbm]
    if {$bp <= $p1v_limit} {
        lappend L "Attempt $bk reaches $p1v_limit dBm at ss_0: P for 1.0 V [format %.2f $bp] dBm ($wv.ss_0), against [format %.2f $p0] dBm for rect_ldcf as it stands."
    } else {
        lappend L "No attempt reaches $p1v_limit dBm at ss_0. The best, $bk, gives [format %.2f $bp] dBm ($wv.ss_0; the base [format %.2f $p0] dBm):" \
            "the row p_1v stays unmet at ss_0 with this figure, [format %.2f [expr {$bp - $p1v_limit}]] dB short."
    }
    lappend L ""
    if {$an ne "" && [dict get $an status] eq "ok"} {
        set pd [dict get $an pdel]; set acc [dict get $an acc]
        set fwd [expr {[dict get $acc nmos p_fwd] + [dict get $acc pmos p_fwd]}]
        set rev [expr {[dict get $acc nmos p_rev] + [dict get $acc pmos p_rev]}]
        set chg [expr {[dict get $acc nmos p_dev] + [dict get $acc pmos p_dev] - $fwd - $rev - [dict get $acc nmos p_j] - [dict get $acc pmos p_j]}]
        set dn [expr {[dict get $acc nmos p_fwd] / [dict get $acc nmos i_fwd]}]
        set dp [expr {[dict get $acc pmos p_fwd] / [dict get $acc pmos i_fwd]}]
        set step [expr {[dict get $an vdc] / 6.0}]
        set odn [lmap x [dict get $an per] { if {[lindex $x 1] ne "nmos"} continue; dict get [lindex $x 2] od_peak }]
        set odp [lmap x [dict get $an per] { if {[lindex $x 1] ne "pmos"} continue; dict get [lindex $x 2] od_peak }]
        lappend L "Why (an.base.ss_0): at V_DC = 1.0 V the load takes [pct [dict get $an pl] $pd]% of the delivered power. The" \
            "channels' forward conduction takes [pct $fwd $pd]% (NMOS [pct [dict get $acc nmos p_fwd] $pd]%, PMOS [pct [dict get $acc pmos p_fwd] $pd]%):" \
            "each device passes its cell's charge at a current-weighted |V_DS| of [format %.3f $dn] V (NMOS) and" \
            "[format %.3f $dp] V (PMOS), against a cell step of [format %.3f $step] V. The loss is gate drive: a conducting device's" \
            "V_GS is the X - Y swing (its gate on the other node of the cell, its source the node it pulls), and at the" \
            "peak of its current it clears the fitted V_th by only [format %.3f [tcl::mathfunc::min {*}$odn]] V (NMOS) and [format %.3f [tcl::mathfunc::min {*}$odp]] V (PMOS, its" \
            "V_th lowered by LDCF): the swing must pass about V_th before any charge moves, so each device conducts" \
            "only near the swing's crest, where its drain stands furthest past its source." \
            "The model's charge currents take [pct $chg $pd]%. Reverse conduction takes [format %.1e [expr {$rev / $pd}]] of it:" \
            "the cross-coupled gate holds each device off while its drain is on the wrong side. The substrate" \
            "PNPs take [pct [dict get $an bj sub p] $pd]% and the junctions under [format %.1e [expr {([dict get $acc nmos p_j] + [dict get $acc pmos p_j]) / $pd}]]." \
            "The cells do not share the rail equally (steps n1 n2 n3 / p1 p2 p3: [steps_text $an] V): the midpoint and" \
            "the inner nodes float, set only by the balance of the cells' currents, and the sweep's path picks the state." \
            "The C_c divider passes [format %.3f [tcl::mathfunc::min {*}[dict get $an ratios]]] of the RF swing to X - Y; being reactive it costs input" \
            "voltage, not delivered power, which is why C_c moves P for 1.0 V so little (design review R14)." \
            "Only a lower threshold against the swing, or more current per volt of overdrive, moves the drop;" \
            "the hv devices are at their least length (Gat.a3, Gat.a4), so the attempts work the NMOS's" \
            "threshold (a, b) and its width (c)." ""
    }
    # the PCE at V_DC = vlevel that the row asks for: the load's power at that V_DC delivered at the limit
    variable vlevel
    set rl [dict get $pcesweep::defaults rl]
    set need [expr {100.0 * $vlevel * $vlevel / $rl / [rf::watts $p1v_limit]}]
    if {$an ne ""} {
        set line [format "To reach %.1f dBm the rectifier must convert %.1f%% of the delivered power at V_DC = %.1f V (its load's %.0f uW at %.1f dBm); the base converts %s%% there (an.base.ss_0)" \
                      $p1v_limit $need $vlevel [expr {1e6 * $vlevel * $vlevel / $rl}] $p1v_limit [pct [dict get $an pl] [dict get $an pdel]]]
        if {[dict exists $ans an.$wv.ss_0] && [dict get $ans an.$wv.ss_0 status] eq "ok"} {
            set x [dict get $ans an.$wv.ss_0]
            append line ", the best attempt [pct [dict get $x pl] [dict get $x pdel]]% (an.$wv.ss_0)"
        }
        lappend L "$line." ""
    }
    foreach {k def} [attempts] {
        set runs [dict get $def runs]
        lassign [score $def ss_0 $results] v r
        if {$r eq ""} { lappend L "- $k ([dict get $def what]): the run $v.ss_0 failed; no figure (see the table)."; continue }
        set d [expr {[dict get $r figures p1v_dbm] - $p0}]
        set line "- $k ([dict get $def what]): [format %.2f [dict get $r figures p1v_dbm]] dBm, [format %+.2f $d] dB against the base ($v.ss_0"
        if {[llength $runs] > 1} { append line ", the [dict get $def pick] of [join [lmap x $runs {format %s.ss_0 $x}] { and }]" }
        append line "); the rail at +10 dBm [format %.3f [dict get $r rail10]] V against the base's [format %.3f [dict get $b rail10]] V"
        append line [expr {[dict get $r rail10] > $rail_limit ? ", over rail_10dbm's $rail_limit V (lim_rail's to clamp)" : ""}]
        # what the attempt changed at its own 1.0 V point (its analysis run)
        if {[dict exists $ans an.$v.ss_0] && [dict get $ans an.$v.ss_0 status] eq "ok" && $an ne ""} {
            set x [dict get $ans an.$v.ss_0]
            set drop {{x cls} { expr {[dict get $x acc $cls p_fwd] / [dict get $x acc $cls i_fwd]} }}
            append line [format "; at its own 1.0 V point (an.%s.ss_0) the forward drop is %.3f V NMOS, %.3f V PMOS (base %.3f, %.3f), the load takes %s%% of the delivered power (base %s%%)" \
                $v [apply $drop $x nmos] [apply $drop $x pmos] [apply $drop $an nmos] [apply $drop $an pmos] \
                [pct [dict get $x pl] [dict get $x pdel]] [pct [dict get $an pl] [dict get $an pdel]]]
            set tb 0.0
            foreach g {tubpnp tubnpn} { if {[dict exists $x bj $g]} { set tb [expr {$tb + [dict get $x bj $g p]}] } }
            if {$tb != 0.0} { append line ", the tub bipolars [pct $tb [dict get $x pdel]]%" }
            set chg {{x} {
                set c 0.0
                foreach cls {nmos pmos} { set c [expr {$c + [dict get $x acc $cls p_dev] - [dict get $x acc $cls p_fwd] - [dict get $x acc $cls p_rev] - [dict get $x acc $cls p_j]}] }
                return [expr {100.0 * $c / [dict get $x pdel]}]
            }}
            append line [format ", the MOS charge currents %.2f%% (base %.2f%%)" [apply $chg $x] [apply $chg $an]]
            set st [dict get $x settle]
            if {[dict get $st ramped]} {
                append line "; its settled start had [join [rf::reversed [dict get $st replaced]] {, }] reversed, so the point was run again along the tag's path"
            }
            set rv [reversed $x]
            if {[llength $rv]} {
                # what the reversed cells' devices take: the state, not the change of design, may be the gain
                set pr 0.0
                foreach c [lmap y $rv { lindex $y 0 }] {
                    foreach y [dict get $x per] { if {[string match *_$c.* [lindex $y 0]]} { set pr [expr {$pr + [dict get [lindex $y 2] p_dev]}] } }
                }
                append line "; there the state has [expr {[llength $rv] > 1 ? "cells" : "cell"}] [join $rv {, }] reversed, whose devices take [pct $pr [dict get $x pdel]]% of the delivered power (all steps, n1 n2 n3 / p1 p2 p3: [steps_text $x] V): the figure is that state's, not the change of design's alone"
            }
        }
        lappend L "$line."
    }
    return $L
}

proc ::p1v::collect {names} {
    variable build
    set out [dict create]
    foreach n $names {
        set r [read_result [file join $build $n]]
        if {$r ne ""} { dict set out $n $r }
    }
    return $out
}

proc ::p1v::main {fresh} {
    variable root
    variable build
    cd $root
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        error "p1v: PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    # the sweeps at ss_0 and the base's analysis point; then the best attempt and the base at
    # tt_27 and ff_85 and the analysis point of each attempt's run that swept
    set s1 {base.ss_0 dt.ss_0 dtbj.ss_0 fb3.ss_0 wn.ss_0}
    set st [pool [linsert $s1 1 an.base.ss_0] {an.base.ss_0 base.ss_0} $fresh]
    set results [collect $s1]
    lassign [best $results] bk bvs
    set s2 {}
    if {$bk ne ""} { foreach v [concat base $bvs] { foreach c {tt_27 ff_85} { lappend s2 $v.$c } } }
    foreach n [lrange $s1 1 end] {
        if {[dict exists $results $n] && [dict get $results $n status] eq "ok"} { lappend s2 an.$n }
    }
    set st [dict merge $st [pool $s2 {} $fresh]]
    set order [concat $s1 [lmap n $s2 { if {[string match an.* $n]} continue; set n }]]
    set results [collect $order]
    set ans [collect [concat an.base.ss_0 [lmap n $s2 { if {![string match an.* $n]} continue; set n }]]]
    file mkdir sizing/results
    spew sizing/results/p1v_study.md [report $results $ans $order]
    puts "p1v = sizing/results/p1v_study.md written"
    set bad [lmap n [dict keys $st] { if {[dict get $st $n status] eq "ok"} continue; set n }]
    if {[llength $bad]} { error "p1v: failed: [join $bad {, }] (see [file join $build NAME.out])" }
}

# @@MAIN@@
if {[info exists ::argv0] && [file normalize $::argv0] eq $::p1v::script} {
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {
        if {[lindex $::argv 0] eq "--jobs"} {
            set ::p1v::jobs [lindex $::argv 1]
            if {![string is integer -strict $::p1v::jobs] || $::p1v::jobs < 1} { error "p1v: --jobs takes a count, not '$::p1v::jobs'" }
            set ::argv [lrange $::argv 2 end]
        }
        switch -- [lindex $::argv 0] {
            --run      { ::p1v::run_one [lindex $::argv 1] }
            --analysis { ::p1v::analysis [lindex $::argv 1] }
            --fresh    { ::p1v::main 1 }
            ""         { ::p1v::main 0 }
            default    { error "p1v: usage: tclsh sizing/p1v_study.tcl ?--jobs N? ?--fresh | --run NAME | --analysis an.NAME?" }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
