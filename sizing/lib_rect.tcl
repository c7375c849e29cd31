# lib_rect: the procedures of the rectifier's sizing study (sizing/size_rect.tcl), apart from
# its driver so that tests/sizing.test can run them on fixtures: the candidates' sizes and
# netlists, the corner headers, the margins and the choice, the results CSV, the report and
# rectifier/sizes.tcl. Sourcing it defines the namespace ::rectsize and nothing else runs.
# Whatever it can't read or compute is an error, never a zero or a skipped row.

package require csv
foreach f {vth_sweep bodyfit} { source [file join [file dirname [info script]] $f.tcl] }

namespace eval ::rectsize {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the corners of the issue: the slow and fast MOS corners at both temperatures (their MIM
    # moved with them, wcs and bcs, by signoff/corners.toml), the skewed ones, typical
    variable corners {ss_0 ss_85 ff_0 ff_85 sf_0 fs_85 tt_27}
    # the corners every candidate runs first: where the baseline's least margins lie
    # (p_1v at ss_0, span_25 and pce_peak at ss_85, signoff sim of 2026-12-22)
    variable screen {ss_0 ss_85}
    # the binding rows of signoff/rectifier.limits.toml that the margins weigh, each with the
    # pce953 figure that scores it
    variable rows {pce_peak pce_peak_pct p_1v p1v_dbm span_25 span25_db}
    # Two candidates whose least margins differ by less than this are tied and the earlier in
    # the candidate list (the baseline first) is kept: the figures are interpolated inside
    # brackets of at most 0.25 dB delivered (pcesweep's tol_db), and a move that gains less
    # than 0.02 dB does not pay for a new layout.
    variable tie_db 0.02
    # Extraction cost on the drawn pair (the budget document, section "Extraction cost",
    # run A): one extracted DDCC cell gave V_DC 0.77035 V against 0.76769 V on the schematic.
    variable vdc_sch 0.76769
    variable vdc_ext 0.77035
    # hv MOS: the models' valid finger width (the kit's hv MOS parameter file, design review
    # R12), and nf a multiple of 4 for the pair's common centroid (impkit::xpair)
    variable finger_max 10.0
    variable finger_min 0.30
    # one cap_cmim unit of C_c: 12.86 um square, 1.5 fF/um2 x w l + 40 aF/um of perimeter
    variable cc_unit_um 12.86
    # the CSV's columns, in order
    # pnp: 1 for the pce953 bench as signoff runs it (substrate PNPs added), 0 for the chosen
    # sizes' runs without them, which only the rail table reads (rail_10dbm takes the worse)
    variable columns {candidate role wn_um nf_n wp_um nf_p cc_units cc_pf corner pnp status
        pce_peak_pct p1v_dbm span25_db pdel_err_pct vdc10_v rail10_v vcc10_v vcc10_at core_s note}
    variable figcols {pce_peak_pct p1v_dbm span25_db pdel_err_pct vdc10_v rail10_v vcc10_v core_s}
}

# ---------------------------------------------------------------- sizes

# Fingers of one hv device of total width W (um): the fewest fingers, a multiple of 4, whose
# width is at most finger_max and on the 5 nm grid. Returns {nf w}.
proc ::rectsize::fingers {W} {
    variable finger_max
    variable finger_min
    if {![string is double -strict $W] || $W <= 0} { error "rectsize: width '$W' is not a positive number" }
    for {set nf 4} {$nf <= 400} {incr nf 4} {
        set w [expr {double($W) / $nf}]
        if {$w > $finger_max + 1e-9} continue
        if {$w < $finger_min - 1e-9} break
        set q [expr {$w * 1000.0 / 5.0}]
        if {abs($q - round($q)) > 1e-6} continue
        return [list $nf [expr {round($q) * 5 / 1000.0}]]
    }
    error "rectsize: no finger count (a multiple of 4) puts W = $W um in fingers of $finger_min to $finger_max um on the 5 nm grid"
}

# One cap_cmim unit's capacitance (F) by the kit's formula.
proc ::rectsize::cc_unit_f {} {
    variable cc_unit_um
    set a [expr {$cc_unit_um * $cc_unit_um}]
    return [expr {(1.5 * $a + 0.04 * 4.0 * $cc_unit_um) * 1e-15}]
}

# Rows and columns of an array of n units: the most nearly square, rows <= cols.
proc ::rectsize::grid_of {n} {
    if {![string is integer -strict $n] || $n < 1} { error "rectsize: unit count '$n' is not a positive integer" }
    set r [expr {int(floor(sqrt($n)))}]
    while {$n % $r} { incr r -1 }
    return [list $r [expr {$n / $r}]]
}

# A candidate: name, role and sizes (W_n and W_p in um per device, C_c in units), checked, with
# the derived fingers. Returns a dict.
proc ::rectsize::candidate {name role wn wp units} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "rectsize: candidate name '$name'" }
    lassign [fingers $wn] nfn fwn
    lassign [fingers $wp] nfp fwp
    grid_of $units
    return [dict create name $name role $role wn $wn wp $wp units $units nf_n $nfn fw_n $fwn \
                nf_p $nfp fw_p $fwp cc_pf [expr {$units * [cc_unit_f] * 1e12}]]
}

# ---------------------------------------------------------------- netlists and headers

proc ::rectsize::slurp {f} {
    if {![file isfile $f]} { error "rectsize: $f: no such file" }
    set h [open $f]; set t [read $h]; close $h
    return $t
}

# A pair's schematic with its two devices at total width W (um) in nf fingers: the committed
# cells/xpair_*_rect.spice with w= and ng= of each sg13_hv device line replaced. Exactly two
# device lines must be there.
proc ::rectsize::xpair_text {text W nf} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x\S+(\s+\S+){4}\s+sg13_hv_[np]mos\s} $line]} {
            if {![regexp -nocase {\sw=\S+} $line] || ![regexp -nocase {\sng=\S+} $line]} {
                error "rectsize: a device line without w= or ng=: $line"
            }
            regsub -nocase {(\s)w=\S+} $line "\\1w=[fmt_um $W]u" line
            regsub -nocase {(\s)ng=\S+} $line "\\1ng=$nf" line
            incr n
        }
        lappend out $line
    }
    if {$n != 2} { error "rectsize: $n sg13_hv device lines in the pair's schematic, not 2" }
    return [join $out \n]
}

# A length in um as the schematics write it: no trailing zeros.
proc ::rectsize::fmt_um {v} {
    set s [format %.3f $v]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

# The schematic of a MIM array cell with n units as cells/CELL.spice writes it: its own
# opening lines, then the unit's line, the units, the closing lines.
proc ::rectsize::cmim_text {cell head n} {
    variable cc_unit_um
    grid_of $n
    set u [fmt_um $cc_unit_um]
    set lines [concat $head [list \
        [format "* %d units of %s x %s um, %.2f fF each by the kit's formula: %.3f pF." $n $u $u \
             [expr {[cc_unit_f] * 1e15}] [expr {$n * [cc_unit_f] * 1e12}]] \
        "* Sizes match cells/sizes.tcl." \
        ".subckt $cell PLUS MINUS"]]
    for {set k 1} {$k <= $n} {incr k} { lappend lines "XC$k PLUS MINUS cap_cmim w=${u}u l=${u}u" }
    lappend lines .ends
    return [join $lines \n]\n
}

# cmim_cc, the C_c of one cell, with n units.
proc ::rectsize::cmim_cc_text {n} {
    cmim_text cmim_cc [list \
        "* cmim_cc: the coupling capacitor C_c of one rectifier cell, written apart from the layout." \
        "* Equal cap_cmim units in parallel, top plates (TopMetal1) PLUS, bottom plates (Metal5) MINUS."] $n
}

# cmim_ccs, one unit of a stacked C_c, with n units.
proc ::rectsize::cmim_ccs_text {n} {
    cmim_text cmim_ccs [list \
        "* cmim_ccs: one unit of a stacked coupling capacitor, written apart from the layout. Two in" \
        "* series make a C_c whose node stands over 3.3 V against VSS (architecture section 1)." \
        "* Equal cap_cmim units in parallel, top plates (TopMetal1) PLUS, bottom plates (Metal5) MINUS."] $n
}

# The text of a file with its .include lines taken out (the netlist a bench reads holds every
# subcircuit itself, as signoff's netlists do).
proc ::rectsize::no_includes {text} {
    join [lsearch -all -inline -not -regexp [split $text \n] {^\s*\.include\s}] \n
}

# The whole schematic of rect_ldcf at a candidate's sizes, one file with every subcircuit:
# the primitive cells' committed schematics at the candidate's numbers, then the block's.
proc ::rectsize::dut_text {cand {root ""}} {
    if {$root eq ""} { set root $::rectsize::root }
    set parts [list "* rect_ldcf at candidate [dict get $cand name]: written by sizing/size_rect.tcl from\
        rectifier/rect_ldcf.spice and the cells' schematics, W_n [fmt_um [dict get $cand wn]] um\
        W_p [fmt_um [dict get $cand wp]] um C_c [dict get $cand units] units"]
    lappend parts [xpair_text [slurp $root/cells/xpair_n_rect.spice] [dict get $cand wn] [dict get $cand nf_n]]
    lappend parts [xpair_text [slurp $root/cells/xpair_p_rect.spice] [dict get $cand wp] [dict get $cand nf_p]]
    lappend parts [cmim_cc_text [dict get $cand units]]
    # a stacked C_c is two units in series, each twice the candidate's C_c
    lappend parts [cmim_ccs_text [expr {2 * [dict get $cand units]}]]
    lappend parts [slurp $root/cells/cmim_cs.spice]
    lappend parts [no_includes [slurp $root/rectifier/rect_ldcf.spice]]
    return [join $parts \n]\n
}

# The kit's diode section that follows a MOS process: ss and ff their own, tt and the
# skewed corners typical (cornerDIO.lib has dio_tt, dio_ss and dio_ff only).
proc ::rectsize::dio_of {process} {
    switch -- $process {
        ss { return dio_ss }
        ff { return dio_ff }
        tt - sf - fs { return dio_tt }
        default { error "rectsize: process '$process'" }
    }
}

# The header of one corner, line for line what signoff writes for it: a dict of corners.toml
# keys. pdk is the folder that holds ihp-sg13g2.
proc ::rectsize::header {c pdk} {
    set s [dict create {*}[::vth_sweep::sections $c]]
    set m $pdk/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* [dict get $c name]"]
    foreach {lib sec} [list cornerMOSlv.lib [dict get $s @MOS@] cornerMOShv.lib [dict get $s @MOS@] \
                           cornerRES.lib [dict get $s @RES@] cornerCAP.lib [dict get $s @CAP@] \
                           cornerHBT.lib [dict get $s @HBT@] cornerDIO.lib [dio_of [dict get $c process]]] {
        lappend lines ".lib $m/$lib $sec"
    }
    lappend lines ".include $m/sg13g2_bondpad.lib" ".option seed=1" ".temp [dict get $s @TEMP@]"
    if {[dict exists $c vdd]} { lappend lines ".param vdd=[dict get $c vdd]" }
    return [join $lines \n]\n
}

# The [[spec]] rows of a limits file: name -> {min|max value}. Only the keys name, min and max
# are read; a row named in want that is missing, or has neither bound, is an error.
proc ::rectsize::limits {file want} {
    set text [slurp $file]
    set out [dict create]
    set cur [dict create]
    set in 0
    set lines [split $text \n]
    lappend lines {[[end]]}
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[(\w+)\]\]$} $line]} {
            if {$in && [dict exists $cur name]} { dict set out [dict get $cur name] $cur }
            set cur [dict create]
            set in 1
            continue
        }
        if {!$in} continue
        if {[regexp {^name\s*=\s*"([^"]+)"$} $line -> v]} { dict set cur name $v }
        if {[regexp {^(min|max)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> k v]} { dict set cur $k $v }
    }
    set res [dict create]
    foreach r $want {
        if {![dict exists $out $r]} { error "rectsize: $file has no spec $r" }
        set d [dict get $out $r]
        if {[dict exists $d min]} { dict set res $r [list min [dict get $d min]] } \
        elseif {[dict exists $d max]} { dict set res $r [list max [dict get $d max]] } \
        else { error "rectsize: $file: spec $r has neither min nor max" }
    }
    return $res
}

# ---------------------------------------------------------------- margins and the choice

proc ::rectsize::isnum {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < 1e30}
}

# The extraction loss in dB of V_DC on the drawn pair, and what the margins take of it: a
# loss is taken off every margin, a gain (the extracted cell above the schematic) is not
# credited. Returns {measured_db taken_db}.
proc ::rectsize::ext_loss {} {
    variable vdc_sch
    variable vdc_ext
    set l [expr {20.0 * log10($vdc_sch / $vdc_ext)}]
    return [list $l [expr {max(0.0, $l)}]]
}

# The margins in dB of one corner's figures (a dict with pce_peak_pct p1v_dbm span25_db) against
# the limits (rectsize::limits), less the extraction loss taken (dB): p_1v limit - figure,
# span_25 figure - limit, pce_peak 10 log10(figure / limit). A figure missing or not a number
# is an error.
proc ::rectsize::margins {fig lim {loss 0.0}} {
    variable rows
    set out [dict create]
    foreach {row col} $rows {
        if {![dict exists $fig $col] || ![isnum [dict get $fig $col]]} {
            error "rectsize: no number for $col: '[expr {[dict exists $fig $col] ? [dict get $fig $col] : {}}]'"
        }
        set v [dict get $fig $col]
        lassign [dict get $lim $row] kind L
        switch -- $row {
            pce_peak {
                if {$kind ne "min" || $v <= 0 || $L <= 0} { error "rectsize: pce_peak $v against $kind $L" }
                set m [expr {10.0 * log10($v / $L)}]
            }
            p_1v {
                if {$kind ne "max"} { error "rectsize: p_1v has a $kind limit, not max" }
                set m [expr {$L - $v}]
            }
            span_25 {
                if {$kind ne "min"} { error "rectsize: span_25 has a $kind limit, not min" }
                set m [expr {$v - $L}]
            }
        }
        dict set out $row [expr {$m - $loss}]
    }
    return $out
}

# Every candidate's score from the CSV's rows with the PNPs (rectsize::read_csv): a dict
# name -> {state least row corner ran failed okleast sizes}. state is failed (a run of it
# failed: its margins are none, not 0; okleast is the least margin of its other runs, for the
# report only), complete (every corner of want ran) or partial (its least margin over the
# corners run is an upper bound of the whole). Candidates keep the order of their first row.
proc ::rectsize::scores {rowsl lim want {loss 0.0}} {
    set out [dict create]
    foreach r $rowsl {
        if {[dict get $r pnp] != 1} continue
        set n [dict get $r candidate]
        if {![dict exists $out $n]} {
            dict set out $n [dict create state partial least "" row "" corner "" ran {} failed {} okleast "" sizes \
                [dict filter $r script {k v} { expr {$k in {role wn_um nf_n wp_um nf_p cc_units cc_pf}} }]]
        }
        set s [dict get $out $n]
        dict lappend s ran [dict get $r corner]
        if {[dict get $r status] eq "failed"} {
            dict lappend s failed [dict get $r corner]
        } else {
            dict for {row m} [margins $r $lim $loss] {
                if {[dict get $s least] eq "" || $m < [dict get $s least]} {
                    dict set s least $m; dict set s row $row; dict set s corner [dict get $r corner]
                }
            }
        }
        dict set out $n $s
    }
    dict for {n s} $out {
        if {[llength [dict get $s failed]]} {
            dict set s state failed
            # what its runs that did not fail bound it at: shown, never scored
            dict set s okleast [dict get $s least]
            dict set s least ""; dict set s row ""; dict set s corner ""
        } else {
            set missing 0
            foreach c $want { if {$c ni [dict get $s ran]} { incr missing } }
            if {!$missing} { dict set s state complete }
        }
        dict set out $n $s
    }
    return $out
}

# The tie-break's key of a score: {C_c units, W_n + W_p}, the smaller the better.
proc ::rectsize::tie_key {s} {
    set z [dict get $s sizes]
    return [list [dict get $z cc_units] [expr {[dict get $z wn_um] + [dict get $z wp_um]}]]
}

# Does key a come before key b?
proc ::rectsize::key_before {a b} {
    return [expr {[lindex $a 0] < [lindex $b 0] || ([lindex $a 0] == [lindex $b 0] && [lindex $a 1] < [lindex $b 1])}]
}

# Could a partial candidate's score s still be chosen over the chosen one's, whose least margin
# top is the largest: a bound over top by more than tie_db, or one within the tie that the
# tie-break prefers.
proc ::rectsize::could_win {s chosen top} {
    variable tie_db
    set b [dict get $s least]
    if {$b eq ""} { return 0 }
    if {$b > $top + $tie_db} { return 1 }
    return [expr {$b >= $top - $tie_db && [key_before [tie_key $s] [tie_key $chosen]]}]
}

# The chosen candidate: of the complete ones within tie_db of the largest least margin, the one
# with the fewest C_c units (the MIM arrays are most of the block's area), then the narrowest
# pairs, then the earliest. A failed candidate is never chosen; none complete is an error; so
# is a partial candidate whose bound lies over the largest least margin by more than tie_db (the
# search stopped before it could rule that candidate out).
proc ::rectsize::choose {sc} {
    variable tie_db
    set top ""
    dict for {n s} $sc {
        if {[dict get $s state] ne "complete"} continue
        set l [dict get $s least]
        if {![isnum $l]} { error "rectsize: candidate $n is complete without a margin" }
        if {$top eq "" || $l > $top} { set top $l }
    }
    if {$top eq ""} { error "rectsize: no candidate ran at every corner without a failure" }
    set best ""
    dict for {n s} $sc {
        if {[dict get $s state] ne "complete" || [dict get $s least] < $top - $tie_db} continue
        if {$best eq "" || [key_before [tie_key $s] [tie_key [dict get $sc $best]]]} { set best $n }
    }
    dict for {n s} $sc {
        if {[dict get $s state] eq "partial" && [could_win $s [dict get $sc $best] $top]} {
            error [format "rectsize: candidate %s bounds at %.3f dB, against the best complete one's %.3f dB, and could still be chosen but did not run at every corner" \
                       $n [dict get $s least] $top]
        }
    }
    return $best
}

# ---------------------------------------------------------------- the results CSV

# Read the results CSV: a list of row dicts. The header must be the columns in order; every
# row has every field; the sizes are numbers; status is ok or failed; an ok row has a number
# in each figure column, a failed row a note; a candidate's sizes are the same on each of its
# rows and no candidate runs a corner twice. An empty or missing file is an error.
proc ::rectsize::read_csv {file {known ""}} {
    variable columns
    variable figcols
    if {$known eq ""} { set known $::rectsize::corners }
    set text [string trim [slurp $file]]
    if {$text eq ""} { error "rectsize: $file: empty file" }
    set lines [split $text \n]
    set head [csv::split [lindex $lines 0]]
    if {[join $head ,] ne [join $columns ,]} { error "rectsize: $file: header is '[join $head ,]', not '[join $columns ,]'" }
    set out {}
    set seen [dict create]
    set sizes [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [csv::split $line]
        if {[llength $f] != [llength $columns]} {
            error "rectsize: $file: line $n has [llength $f] fields, not [llength $columns]"
        }
        set r [dict create]
        foreach c $columns v $f { dict set r $c $v }
        foreach c {wn_um wp_um cc_pf} {
            if {![isnum [dict get $r $c]] || [dict get $r $c] <= 0} { error "rectsize: $file: line $n, $c: '[dict get $r $c]'" }
        }
        foreach c {nf_n nf_p cc_units} {
            if {![string is integer -strict [dict get $r $c]] || [dict get $r $c] < 1} { error "rectsize: $file: line $n, $c: '[dict get $r $c]'" }
        }
        if {[dict get $r corner] ni $known} { error "rectsize: $file: line $n: corner '[dict get $r corner]'" }
        if {[dict get $r pnp] ni {0 1}} { error "rectsize: $file: line $n: pnp '[dict get $r pnp]', not 0 or 1" }
        set st [dict get $r status]
        if {$st eq "ok"} {
            foreach c $figcols {
                if {![isnum [dict get $r $c]]} { error "rectsize: $file: line $n, $c: '[dict get $r $c]' is not a number" }
            }
        } elseif {$st eq "failed"} {
            if {[string trim [dict get $r note]] eq ""} { error "rectsize: $file: line $n: a failed run without a note" }
        } else {
            error "rectsize: $file: line $n: status '$st'"
        }
        set key [list [dict get $r candidate] [dict get $r corner] pnp [dict get $r pnp]]
        if {[dict exists $seen $key]} { error "rectsize: $file: line $n: $key twice" }
        dict set seen $key 1
        set sz [lmap c {role wn_um nf_n wp_um nf_p cc_units} { dict get $r $c }]
        if {[dict exists $sizes [dict get $r candidate]] && [dict get $sizes [dict get $r candidate]] ne $sz} {
            error "rectsize: $file: line $n: candidate [dict get $r candidate] with other sizes than before"
        }
        dict set sizes [dict get $r candidate] $sz
        lappend out $r
    }
    if {![llength $out]} { error "rectsize: $file: no rows" }
    return $out
}

# One CSV line of a candidate at a corner: res is a dict with status, the figures or a note,
# and pnp (1 when it is not there).
proc ::rectsize::csv_row {cand corner res} {
    variable columns
    set r [dict create candidate [dict get $cand name] role [dict get $cand role] \
               wn_um [fmt_um [dict get $cand wn]] nf_n [dict get $cand nf_n] \
               wp_um [fmt_um [dict get $cand wp]] nf_p [dict get $cand nf_p] \
               cc_units [dict get $cand units] cc_pf [format %.4f [dict get $cand cc_pf]] corner $corner \
               pnp [expr {[dict exists $res pnp] ? [dict get $res pnp] : 1}]]
    foreach c [lrange $columns 10 end] {
        dict set r $c [expr {[dict exists $res $c] ? [dict get $res $c] : ""}]
    }
    return [csv::join [lmap c $columns { dict get $r $c }]]
}

# The run record (sizing/results/size_rect.txt): key = value lines; command and date must be
# there.
proc ::rectsize::read_run {file} {
    set d [dict create]
    foreach line [split [string trim [slurp $file]] \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> k v]} { error "rectsize: $file: can't read: $line" }
        dict set d $k $v
    }
    foreach k {command date} {
        if {![dict exists $d $k]} { error "rectsize: $file: no $k" }
    }
    return $d
}

# ---------------------------------------------------------------- the first cut

# The first cut from the body-effect fit, per corner of the fit: the switches' thresholds at
# the p_1v point (V_thN with its body at its source; |V_thP| at the LDCF V_sb of one cell,
# 1.0 V / 6), the forward end of the fit (the PMOS source-body junction starts to conduct),
# and the junction drop per stage when the junctions of one PMOS pair (2 nf fingers) carry the
# load current V_DC / R_L, extrapolated on the exponential of the sweep's last two points;
# six such drops are the LDCF limit (the LDCF paper, Section IV-C), solved for V_DC by a
# bounded fixed-point iteration. Returns a list of dicts.
proc ::rectsize::first_cut {resdir nf_p rl} {
    set out {}
    foreach c $::bodyfit::corners {
        set p [::bodyfit::fit_file $resdir/vth_pmos_$c.csv -1]
        set n [::bodyfit::fit_file $resdir/vth_nmos_$c.csv 1]
        set data [::bodyfit::read_csv $resdir/vth_pmos_$c.csv]
        set v [dict get $data vsb]; set ib [dict get $data ibody]
        set v1 [lindex $v end-1]; set v2 [lindex $v end]
        set i1 [lindex $ib end-1]; set i2 [lindex $ib end]
        if {$i1 <= 0 || $i2 <= $i1 || $v2 <= $v1} { error "rectsize: $c: the body current does not rise at the sweep's end" }
        # volts per e-fold of junction current, from the last two points
        set nvt [expr {($v2 - $v1) / log($i2 / $i1)}]
        set vcell [expr {1.0 / 6.0}]
        set vthp [::bodyfit::vth -1 [dict get $p vth0] [dict get $p gamma] [dict get $p phi2] $vcell]
        set vdc 4.0
        for {set k 0} {$k < 50} {incr k} {
            set ij [expr {$vdc / $rl / (2.0 * $nf_p)}]
            set vj [expr {$v2 + $nvt * log($ij / $i2)}]
            set nv [expr {6.0 * $vj}]
            if {abs($nv - $vdc) < 1e-6} break
            set vdc $nv
        }
        if {abs($nv - $vdc) >= 1e-6} { error "rectsize: $c: the six-junction limit did not converge" }
        lappend out [dict create corner $c vthn [dict get $n vth0] vthp $vthp fwd_end [dict get $p hi] \
                         nvt $nvt ij $ij vj $vj vlim $nv dv_dlnw [expr {-6.0 * $nvt}]]
    }
    return $out
}

# ---------------------------------------------------------------- the report

proc ::rectsize::f {fmt v} { if {[isnum $v]} { format $fmt $v } else { return $v } }

proc ::rectsize::sizes_of {s} {
    set z [dict get $s sizes]
    format "%s um (%d x %s um) / %s um (%d x %s um) / %.3f pF (%d units)" \
        [dict get $z wn_um] [dict get $z nf_n] [fmt_um [expr {[dict get $z wn_um] / double([dict get $z nf_n])}]] \
        [dict get $z wp_um] [dict get $z nf_p] [fmt_um [expr {[dict get $z wp_um] / double([dict get $z nf_p])}]] \
        [dict get $z cc_pf] [dict get $z cc_units]
}

# The report's Markdown from the CSV's rows, the run record, the limits, the first cut and
# the vpair and rail limits (volts). Returns {text chosen}.
proc ::rectsize::report {rowsl run lim cut vlims} {
    variable corners
    variable rows
    variable tie_db
    lassign [ext_loss] lmeas ltake
    set sc [scores $rowsl $lim $corners $ltake]
    set best [choose $sc]
    set bs [dict get $sc $best]
    set core 0.0
    foreach r $rowsl { if {[isnum [dict get $r core_s]]} { set core [expr {$core + [dict get $r core_s]}] } }
    set nfail [llength [lsearch -all -exact [lmap r $rowsl { dict get $r status }] failed]]
    set byc [dict create]
    set noc [dict create]
    foreach r $rowsl {
        if {[dict get $r candidate] ne $best} continue
        if {[dict get $r pnp] == 1} { dict set byc [dict get $r corner] $r } else { dict set noc [dict get $r corner] $r }
    }
    set L {}
    lappend L "# Sizing of the rectifier: W_n, W_p and C_c at the worst corners" ""
    lappend L "Generated by `tclsh sizing/size_rect.tcl --report` from sizing/results/size_rect.csv; do not edit." \
        "The CSV is the run `[dict get $run command]` of [dict get $run date][expr {[dict exists $run commit] ? " (tree at commit [dict get $run commit])" : ""}][expr {[dict exists $run ngspice] ? ", [dict get $run ngspice]" : ""}][expr {[dict exists $run bench] ? ", bench code [dict get $run bench]" : ""}][expr {[dict exists $run bench_md5] ? " (md5 [dict get $run bench_md5])" : ""}]." \
        [expr {[dict exists $run resumed] ? "That run kept runs from earlier runs' folders of the same netlists, headers and bench code (the run record, sizing/results/size_rect.txt)." : ""}] ""
    lappend L "## First cut from the body-effect fit" ""
    lappend L "The body-effect fit (`tclsh sizing/bodyfit.tcl`, its report \"Body-effect fit of sg13_hv_pmos and sg13_hv_nmos\") gives the" \
        "switches' thresholds at the p_1v point, where six equal cells give V_sb = 1.0 V / 6 to each PMOS body," \
        "and the forward drop of the PMOS source-body junction, the LDCF clamp of each stage. The drop is" \
        "extrapolated from the sweep's last two points (V_sb 0.775 and 0.800 V) to the load current V_DC / R_L" \
        "shared by the 2 nf fingers of one PMOS pair (nf at the chosen W_p); six drops are the LDCF limit of the" \
        "rail (the LDCF paper, Section IV-C), without the substrate PNPs, which the pce953 bench adds and which" \
        "lower it. A doubling of W_p lowers the limit by only 6 n V_T ln 2: the clamp grows with the log of its area." \
        "Beside it, the second calculation: V_DC at +10 dBm of the chosen sizes' sweep without the PNPs (below)." ""
    lappend L "The fit has the corners tt_27, ss_0, ss_85, ff_0 and ff_85." ""
    lappend L "| corner | V_thN at V_sb = 0 (V) | \\|V_thP\\| at 1/6 V (V) | junction forward end of the fit (V) | n V_T (mV) | junction current per finger (uA) | forward drop per stage (V) | six-junction limit (V) | per doubling of W_p (V) | sweep without PNPs, +10 dBm (V) |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|"
    foreach c $cut {
        set k [dict get $c corner]
        if {![dict exists $noc $k]} { set sw "not run" } elseif {[dict get $noc $k status] ne "ok"} { set sw failed } else { set sw [format %.2f [dict get $noc $k vdc10_v]] }
        lappend L [format "| %s | %.4f | %.4f | %.3f | %.1f | %.1f | %.3f | %.2f | %.3f | %s |" $k \
            [dict get $c vthn] [expr {abs([dict get $c vthp])}] [dict get $c fwd_end] [expr {1e3 * [dict get $c nvt]}] \
            [expr {1e6 * [dict get $c ij]}] [dict get $c vj] [dict get $c vlim] [expr {[dict get $c dv_dlnw] * log(2.0)}] $sw]
    }
    lappend L ""
    lappend L "## Search" ""
    lappend L "Each candidate is rect_ldcf's schematic with its sizes (sizing/size_rect.tcl writes the netlist), run" \
        "through the pce953 sweep (`pcesweep::run_in`, the substrate PNP of each PMOS p+ terminal added) with the" \
        "header signoff writes for each corner (signoff/corners.toml: wcs MIM, resistor and HBT with ss, bcs with" \
        "ff). Every finger is at most 10 um and nf a multiple of 4; C_c moves in whole cap_cmim units of 12.86 um" \
        "([format %.2f [expr {[cc_unit_f] * 1e15}]] fF). Candidates: the baseline, one-at-a-time moves of W_n, W_p and" \
        "C_c, then at most two refinements (the best move one step further; the improving moves together)." \
        "Each first runs at [join $::rectsize::screen {, }], the corners of the baseline's least margins; its least" \
        "margin there bounds its whole least margin from above, so a candidate whose bound lies under the best" \
        "complete candidate's least margin can't win and runs no further (partial). The baseline and, in order" \
        "of bound, every candidate that could still win run at every corner." ""
    lappend L "Margins, in dB so that the rows compare: p_1v [lindex [dict get $lim p_1v] 1] dBm - p1v; span_25 span - [lindex [dict get $lim span_25] 1] dB;" \
        "pce_peak 10 log10(pce / [lindex [dict get $lim pce_peak] 1]%). A candidate's figure of merit is its least margin over" \
        "the rows and corners; of the candidates within $tie_db dB of the largest, the one with the fewest C_c units wins (the MIM arrays are most of the block's area), then the narrowest pairs, then the earliest in the list" \
        "kept instead (the figures are interpolated within 0.25 dB brackets). A candidate with a failed run is" \
        "never chosen and has no margin (not 0)." ""
    lappend L [format "Extraction: one extracted DDCC cell gave V_DC %.5f V against %.5f V on the schematic (the budget document, section \"Extraction cost\", run A): %+.3f dB of V_DC, a gain of the drawn pair, not a loss; the margins take %.3f dB off (a gain is not credited). That run is one cell with ideal C_c at tt_27: the block's wiring and its MIM parasitics are not in it." \
                   $::rectsize::vdc_ext $::rectsize::vdc_sch [expr {-$lmeas}] $ltake] ""
    lappend L "## Candidates" ""
    lappend L "| candidate | role | W_n / W_p / C_c | corners run | state | least margin (dB) | where |"
    lappend L "|---|---|---|---|---|---|---|"
    dict for {n s} $sc {
        set st [dict get $s state]
        if {$st eq "failed"} {
            set st "failed at [join [dict get $s failed] {, }]"
            if {[dict get $s okleast] ne ""} {
                set okc {}
                foreach c [dict get $s ran] { if {$c ni [dict get $s failed]} { lappend okc $c } }
                append st [format ": its runs at %s bound it at %+.3f dB, %s" [join $okc {, }] [dict get $s okleast] \
                               [expr {[dict get $s okleast] < [dict get $bs least] ? "under the chosen's" : "over the chosen's"}]]
            }
        }
        if {$st eq "partial"} { set st "partial: a bound" }
        if {[dict get $s least] eq ""} { set w none } else { set w [format %+.3f [dict get $s least]] }
        set at [expr {[dict get $s row] eq "" ? "" : "[dict get $s row] at [dict get $s corner]"}]
        lappend L "| $n[expr {$n eq $best ? " (chosen)" : ""}] | [dict get $s sizes role] | [sizes_of $s] | [llength [dict get $s ran]] | $st | $w | $at |"
    }
    lappend L ""
    set roles [lmap r $rowsl { dict get $r role }]
    if {"refine" ni $roles} {
        set bfail 0
        dict for {n s} $sc { if {[dict get $s sizes role] eq "baseline" && [dict get $s state] eq "failed"} { set bfail 1 } }
        lappend L [expr {$bfail ? "The baseline failed, so no refinement ran." \
                             : "No move's bound lay over the baseline's by more than $tie_db dB, so no refinement ran."}] ""
    }
    lappend L "## Chosen sizes" ""
    lappend L "**$best**: [sizes_of $bs]. Least margin [format %+.3f [dict get $bs least]] dB, [dict get $bs row] at [dict get $bs corner]." \
        [expr {[dict get $bs sizes role] eq "baseline" ? "The baseline stays best: the cells keep their sizes." : "The cells and their schematics take these sizes."}] ""
    # the chosen's rows per corner
    lappend L "| row | limit | worst | where | least margin (dB) | run |" "|---|---|---|---|---|---|"
    foreach {row col} $rows {
        set worst ""; set wc ""; set wm ""
        foreach c $corners {
            set r [dict get $byc $c]
            set m [dict get [margins $r $lim $ltake] $row]
            if {$wm eq "" || $m < $wm} { set wm $m; set worst [dict get $r $col]; set wc $c }
        }
        lassign [dict get $lim $row] kind lv
        lappend L [format "| %s | %s %s | %s | %s | %+.3f%s | %s |" $row [expr {$kind eq "min" ? "at least" : "at most"}] $lv \
                       [f %.3f $worst] $wc $wm [expr {$wm < 0 ? ", unmet" : ""}] "size_rect, $best"]
    }
    lappend L ""
    lappend L "Each binding row's figure and margin (dB) at each corner, for $best:" ""
    lappend L "| corner | pce_peak (%) | margin | p_1v (dBm) | margin | span_25 (dB) | margin | pdel_err (%) | core-s |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    foreach c $corners {
        set r [dict get $byc $c]
        set m [margins $r $lim $ltake]
        lappend L [format "| %s | %.2f | %+.3f | %.3f | %+.3f | %.2f | %+.3f | %.2f | %.0f |" $c \
            [dict get $r pce_peak_pct] [dict get $m pce_peak] [dict get $r p1v_dbm] [dict get $m p_1v] \
            [dict get $r span25_db] [dict get $m span_25] [dict get $r pdel_err_pct] [dict get $r core_s]]
    }
    lappend L ""
    lassign $vlims vpair rail
    lappend L "## The rail and C_c at +10 dBm" ""
    lappend L "The rectifier's own rail, no limiter, with the substrate PNPs (the pce953 bench) and without them (the" \
        "same sweep with pnp 0): V_DC at +10 dBm delivered interpolated on the sweep's points; then one transient" \
        "of 320 periods at the available power that interpolates +10 dBm delivered between the two points around" \
        "it, started from the lower one's settled state (the CSV's note gives the power it delivered), over its" \
        "last half: the largest instantaneous rail and the largest |V(X) - V(RFP)| or |V(Y) - V(RFN)| of the twelve" \
        "C_c, RFP and RFN DC-referenced to VSS as the bench drives them. The rail limiter must bring the worse" \
        "rail under rail_10dbm's $rail V; a C_c over vpair_10dbm's $vpair V is stacked." ""
    lappend L "| corner | PNPs | V_DC at +10 dBm (V) | rail, largest (V) | over $rail V | C_c, largest (V) | where | over $vpair V |"
    lappend L "|---|---|---|---|---|---|---|---|"
    foreach c $corners {
        foreach {what d} [list with $byc without $noc] {
            if {![dict exists $d $c]} {
                if {$what eq "with"} { error "rectsize: $best has no run at $c" }
                lappend L "| $c | without | not run | | | | | |"
                continue
            }
            set r [dict get $d $c]
            if {[dict get $r status] ne "ok"} {
                lappend L "| $c | $what | failed: [dict get $r note] | | | | | |"
                continue
            }
            lappend L [format "| %s | %s | %.3f | %.3f | %s | %.3f | %s | %s |" $c $what [dict get $r vdc10_v] [dict get $r rail10_v] \
                [expr {[dict get $r rail10_v] > $rail ? "yes" : "no"}] [dict get $r vcc10_v] [dict get $r vcc10_at] \
                [expr {[dict get $r vcc10_v] > $vpair ? "yes: stack" : "no"}]]
        }
    }
    lappend L ""
    lappend L "## Cost" ""
    lappend L [format "%d runs (%d failed), %.1f core-minutes in all: the sum of each run's CPU time (its ngspice processes and its tclsh), from the CSV's core_s." \
                   [llength $rowsl] $nfail [expr {$core / 60.0}]]
    if {$nfail} {
        lappend L "" "Failed runs:" ""
        foreach r $rowsl {
            if {[dict get $r status] eq "failed"} {
                lappend L "- [dict get $r candidate] at [dict get $r corner][expr {[dict get $r pnp] ? "" : " without PNPs"}]: [dict get $r note]"
            }
        }
    }
    return [list [join $L \n]\n $best]
}

# rectifier/sizes.tcl for the chosen candidate's row values.
proc ::rectsize::sizes_text {s name run} {
    set z [dict get $s sizes]
    lassign [grid_of [dict get $z cc_units]] r c
    set fwn [fmt_um [expr {[dict get $z wn_um] / double([dict get $z nf_n])}]]
    set fwp [fmt_um [expr {[dict get $z wp_um] / double([dict get $z nf_p])}]]
    set lines [list \
        "# Generated by `tclsh sizing/size_rect.tcl --report` from sizing/results/size_rect.csv (the run" \
        "# `[dict get $run command]` of [dict get $run date]); do not edit. The rectifier's sizes that" \
        "# the sizing study chose (candidate $name, least margin [format %+.3f [dict get $s least]] dB," \
        "# [dict get $s row] at [dict get $s corner]); cells/sizes.tcl and the cells' schematics carry the same numbers." \
        "set rect_sizes {" \
        "    candidate    $name" \
        "    xpair_n_rect {type n w $fwn l 0.45 nf [dict get $z nf_n]}" \
        "    xpair_p_rect {type p w $fwp l 0.40 nf [dict get $z nf_p]}" \
        "    cmim_cc      {units [dict get $z cc_units] rows $r cols $c w [fmt_um $::rectsize::cc_unit_um] l [fmt_um $::rectsize::cc_unit_um]}" \
        "}"]
    return [join $lines \n]\n
}
