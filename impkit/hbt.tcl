# impkit: the 1:8 common-centroid npn13G2 pair, N unit devices (side A) against 8N (side B).
#
# The unit is the kit's own npn13G2 cell from its sg13g2_pr GDS, read with `gds readonly true`
# so Magic writes it back byte for byte: Magic's npn generator draws an emitter that the kit's
# DRC deck refuses. Each unit carries its own uncontacted p+ substrate-tie ring (Activ 0.5 um
# wide in a pSD ring, npnG2.b and npnG2.c); neighbours are placed so that their rings
# coincide, which keeps each unit alone in its pSD hole (npnG2.b) and the array compact.
# impkit draws none of the layers that npnG2.d keeps away from a TRANS. Everything else is
# impkit's: the contacts that make the shared rings a substrate tie (VSS), the base,
# collector and emitter routing, and the spines that carry the ports.
#
# Why several units a side: the kit's HBT mismatch (sg13g2_hbt_mod_mismatch.lib) is an area
# spread of 10% (one sigma) per separate instance, whatever its emitter count, so N units
# average it to 10%/sqrt(N); design review R22 puts N at 8 or more.
#
# Pattern: rows of A and B, read from the top. The default is N rows of 9 units, one A a row:
# from the bottom row up to the middle the A walks over the odd columns 1 5 3 7 1 ..., and the
# upper half is the lower half turned by 180 degrees about the array's centre (row i's A at
# column c, row N-1-i's at 8-c). An odd N has its middle row's A in the middle column, and
# its walk starts so that the rows beside that one have theirs at columns 7 and 1. Every A
# then has a mirror A through the centre (or is the centre), so the A units' centroid is the
# array's centre in x and in y, and so is the B units' (the array is full): a linear gradient
# cancels. No two A units touch, even at a corner, and the A units reach every quarter of the
# array, as the B units do. A given pattern is refused unless 8 times the sum of A's
# positions equals the sum of B's, in x and in y.
#
# Dummies: the kit's models hold no edge or gradient term for the HBT (only the per-instance
# area spread above), its rule deck asks for no dummy, and each emitter sits over 2 um inside
# its own ring. Still, the emitter window is 70 nm wide, and what surrounds a unit may move
# its etch and implant; the units at the array's edge would see field where inner units see
# neighbours, and every one of them would be a B unit. With dummies 1 (the default) a ring of
# dummy units, all terminals on VSS, surrounds the active array, so every active unit has
# eight neighbouring units. dummies 0 leaves it out.
#
# Routing: every row has a Metal1 base line (common base B) between its base pads and the
# substrate-tie line below; in the band between two rows run four Metal3 tracks, the emitters
# EA and EB of the row above and the collectors CB and CA of the row below. A unit joins its
# side's tracks by Metal2 stubs: the collector stub rises from a Via1 on the collector pad,
# the emitter stub falls from the emitter's Metal2 pad; the two stubs sit 1.1 um apart in x,
# so no stub of one row meets one of the next. At the left the tracks and base lines meet
# Metal2 spines, one a net (B innermost); the shared rings' horizontal lines are contacted
# over their whole length and join a contacted Metal1 strip down the right edge (VSS).

namespace eval impkit {
    # The kit's npn13G2 cell as drawn (microns, origin at the emitter's centre), read off the
    # cell: Magic's bounding box of it (checked on load); its substrate-tie ring, the centre
    # line of each side, the Activ ring's width and how far its pSD reaches past the centre
    # line; the TRANS (BIPOLARID) box; the collector and base Metal1 pads and the emitter's
    # Metal2 pad; stub_x, where the collector (+) and emitter (-) stubs leave the pads.
    variable npn_cell npn13G2
    variable npn_geom {
        bbox    {-3.28 -3.26 3.28 3.71}
        ring_x  2.90  ring_top 3.33  ring_bot -2.88  ring_w 0.50  psd_out 0.45
        trans   {-2.45 -2.43 2.45 2.88}
        c_pad   {-0.925 1.01 0.925 1.25}
        b_pad   {-0.975 -1.26 0.975 -1.02}
        e_pad   {-0.925 -0.785 0.925 0.77}
        stub_x  0.55
    }
}

# One named figure of the kit's npn13G2 cell.
proc impkit::npn_g {key} {
    variable npn_geom
    return [dict get $npn_geom $key]
}

# Read the kit's npn13G2 cell into Magic once, from the kit's sg13g2_pr GDS, with
# `gds readonly true` (so its layers go back out as the kit drew them) and noduplicates (so no
# cell already in memory is overwritten). Both settings are put back. A cell that differs from
# the one this file was drawn against is an error, not a silent misroute.
proc impkit::npn_unit {} {
    variable npn_cell
    if {[cellname list exists $npn_cell] eq "0"} {
        foreach v {PDK_ROOT PDK} {
            if {![info exists ::env($v)] || $::env($v) eq ""} {
                error "impkit::npn_unit: $v is not set (the kit's sg13g2_pr GDS is found through it)"
            }
        }
        set gds [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sg13g2_pr gds sg13g2_pr.gds]
        if {![file readable $gds]} {
            error "impkit::npn_unit: the kit's GDS $gds can't be read"
        }
        set ro [magic::gds readonly]
        set nd [magic::gds noduplicates]
        magic::gds readonly true
        magic::gds noduplicates true
        set rc [catch {magic::gds read $gds} msg]
        magic::gds readonly $ro
        magic::gds noduplicates $nd
        if {$rc || [cellname list exists $npn_cell] eq "0"} {
            error "impkit::npn_unit: no $npn_cell cell read from $gds: $msg"
        }
    }
    set edit [cellname list self]
    magic::load $npn_cell
    magic::select top cell
    set got [magic::box values]
    magic::select clear
    magic::load $edit
    set want [npn_g bbox]
    foreach a $got b $want {
        if {abs($a - $b) > 1e-6} {
            error "impkit::npn_unit: the kit's $npn_cell cell spans {$got} um, not the {$want}\
                   um impkit routes to"
        }
    }
    return $npn_cell
}

# Save the kit's unit and its subcells as .mag files under dir, beside the cells that use them.
# Each keeps its GDS_FILE property ($PDKPATH/...), so writing GDS copies the kit's own bytes.
proc impkit::npn_unit_save {dir} {
    variable npn_cell
    set edit [cellname list self]
    set todo [list $npn_cell]
    set done {}
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $done} continue
        lappend done $c
        lappend todo {*}[cellname list children $c]
    }
    file mkdir $dir
    foreach c $done {
        magic::load $c
        magic::save [file join $dir $c]
    }
    magic::load $edit
    return $done
}

# A cut of Via1 or Via2 centred at cx cy: Magic's contact region is the cut with a 5 nm border
# (the squares-grid of the kit's GDS output), so the cut is V1.a or V2.a square there; the
# caller paints the metals with their enclosures of the cut.
proc impkit::npn_cut {layer cx cy} {
    set a [rule [dict get {via1 V1.a via2 V2.a} $layer]]
    set h [expr {$a / 2.0 + 0.005}]
    paint $layer [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# The default pattern: rows of A and B from the top, n rows of ratio + 1 units (see the head
# of this file).
proc impkit::npn_pattern {n ratio} {
    set cols [expr {$ratio + 1}]
    set mid [expr {$cols / 2}]
    set walk {1 5 3 7}
    # an odd N puts its middle row's A in the middle column; the walk then starts so that the
    # rows beside it have theirs at column 7 and 1, not touching it
    set off [expr {$n % 2 ? (4 - ($n - 1) / 2) % 4 : 0}]
    set c [lrepeat $n $mid]
    for {set i 0} {$i < $n / 2} {incr i} {
        set k [lindex $walk [expr {($i + $off) % 4}]]
        lset c $i $k
        lset c [expr {$n - 1 - $i}] [expr {$cols - 1 - $k}]
    }
    set rows {}
    foreach k $c {
        set r [string repeat B $cols]
        set rows [linsert $rows 0 [string replace $r $k $k A]]
    }
    return $rows
}

# Check a pattern: rows of equal length, only A and B, n A units and ratio*n B units, and the
# centroid of A equal to that of B in x and in y (exactly, in unit pitches). Returns the
# pattern as a list of rows from the bottom, each a list of A and B.
proc impkit::npn_pattern_check {who pattern n ratio} {
    if {[catch {llength $pattern} nr] || $nr == 0} {
        error "$who: parameter pattern = '$pattern' is not a list of rows of A and B"
    }
    set cols [string length [lindex $pattern 0]]
    set grid {}
    set na 0; set nb 0; set sa {0 0}; set sb {0 0}
    set i $nr
    foreach row $pattern {
        incr i -1
        if {[string length $row] != $cols} {
            error "$who: pattern row '$row' is [string length $row] units long, the first is $cols"
        }
        if {![regexp {^[AB]+$} $row]} {
            error "$who: pattern row '$row' holds a letter other than A and B"
        }
        set j 0
        set r {}
        foreach u [split $row {}] {
            lappend r $u
            if {$u eq "A"} {
                incr na; lset sa 0 [expr {[lindex $sa 0] + $j}]; lset sa 1 [expr {[lindex $sa 1] + $i}]
            } else {
                incr nb; lset sb 0 [expr {[lindex $sb 0] + $j}]; lset sb 1 [expr {[lindex $sb 1] + $i}]
            }
            incr j
        }
        set grid [linsert $grid 0 $r]
    }
    if {$na != $n || $nb != $ratio * $n} {
        error "$who: pattern holds $na A and $nb B units, not $n and [expr {$ratio * $n}]"
    }
    foreach axis {x y} k {0 1} {
        if {$ratio * [lindex $sa $k] != [lindex $sb $k]} {
            set ca [expr {[lindex $sa $k] / double($na)}]
            set cb [expr {[lindex $sb $k] / double($nb)}]
            error "$who: pattern is not common-centroid: in $axis the A units' centroid is\
                   [format %.3f $ca] and the B units' [format %.3f $cb] (unit pitches)"
        }
    }
    return $grid
}

# The pair. Parameters: n (A units, at least 8 for the monitor's use, design review R22; at
# least 1 with use limiter, the rail limiter's reference, whose knee need not match the
# monitor's accuracy), use (monitor or limiter), ratio (8, the only ratio
# the npn18 cells are drawn for), pattern (rows of A and B from the top; empty for the
# default), dummies (1: a ring of dummy units around the array; 0: none), track_w and
# track_space (the Metal3 tracks), line_w (the Metal1 base lines), spine_w and spine_space
# (the Metal2 spines). Returns the port rectangles CA CB B EA EB (Metal2 spines) and VSS (the
# Metal1 strip down the right edge), outer (the drawing's box) and the unit counts.
proc impkit::npn_pair {p} {
    set who impkit::npn_pair
    set p [params $who {n 8 ratio 8 pattern {} dummies 1 use monitor track_w 0.40 track_space 0.40
                        line_w 0.30 spine_w 0.50 spine_space 0.50} $p]
    switch -- [dict get $p use] {
        monitor {
            set n [need_count $who $p n 8 " (design review R22: the kit's HBT mismatch is a 10% area\
                spread per instance, and N = 8 keeps the monitor's trip sigma near 1.1%)"]
        }
        limiter {
            set n [need_count $who $p n 1 " (the rail limiter's knee need not match the monitor's\
                accuracy)"]
        }
        default { error "$who: parameter use = '[dict get $p use]' is not monitor or limiter" }
    }
    set ratio [dict get $p ratio]
    if {$ratio != 8} {
        error "$who: parameter ratio = $ratio is not 8 (the npn18 pair's delta-Vbe is (kT/q) ln 8)"
    }
    set dummies [dict get $p dummies]
    if {$dummies ni {0 1}} {
        error "$who: parameter dummies = $dummies is not 0 or 1"
    }
    set pattern [dict get $p pattern]
    if {$pattern eq ""} { set pattern [npn_pattern $n $ratio] }
    set grid [npn_pattern_check $who $pattern $n $ratio]

    # Metal3 tracks: V2.a with the M3.c1 endcap on each side fits across one; tracks wider than
    # M3.e's width keep M3.e apart. Metal2 spines: a Via2 or Via1 with M2.c1 each side.
    set vw [expr {[rule V2.a] + 2*[rule M3.c1]}]
    set tw [need_len $who $p track_w M3.c1 $vw]
    set ts [need_len $who $p track_space M3.e]
    set lw [need_len $who $p line_w V1.c [expr {[rule V1.a] + 2*[rule V1.c]}]]
    set sw [need_len $who $p spine_w M2.c1 [expr {[rule V1.a] + 2*[rule M2.c1]}]]
    set ss [need_len $who $p spine_space M2.e]

    set unit [npn_unit]
    lassign [npn_g c_pad] - cy1 - cy2
    lassign [npn_g b_pad] - by1 - by2
    lassign [npn_g e_pad] - ey1 - ey2
    set rx [npn_g ring_x]; set rt [npn_g ring_top]; set rb [npn_g ring_bot]
    set rw [npn_g ring_w]
    set px [expr {2*$rx}]               ;# shared rings: ring centre to ring centre
    set py [expr {$rt - $rb}]
    set cyc [expr {($cy1 + $cy2) / 2.0}]
    set byc [expr {($by1 + $by2) / 2.0}]
    set h1 [expr {[rule V1.a] / 2.0}]
    set h2 [expr {[rule V2.a] / 2.0}]
    set sx [npn_g stub_x]
    set sh [expr {$h2 + [rule M2.c1]}]  ;# half width of a Metal2 stub
    if {2*$sx - 2*$sh < [rule M2.b] - 1e-9} {
        error "$who: collector and emitter stubs closer than M2.b"
    }
    # Substrate-tie lines: a contact row down the ring's centre, Metal1 M1.c1 beyond it; the
    # contacts keep npnG2.e from TRANS and Cnt.c inside the ring's Activ
    set ch [expr {[rule Cnt.a] / 2.0}]
    set mh [expr {$ch + [rule M1.c1]}]
    lassign [npn_g trans] tx1 ty1 tx2 ty2
    if {min($rx - $tx2, $rt - $ty2, $ty1 - $rb) - $ch < [rule npnG2.e] - 1e-9
        || $rw/2.0 - $ch < [rule Cnt.c] - 1e-9} {
        error "$who: the tie contacts on the kit's ring would break npnG2.e or Cnt.c"
    }
    # Base line midway between the base pads and the tie line below, M1.e from both
    set ly [snap [expr {(($by1) + ($rb + $mh)) / 2.0}]]
    if {$by1 - ($ly + $lw/2.0) < [rule M1.e] - 1e-9} {
        error "$who: parameter line_w = $lw leaves the base line under M1.e from the base pads"
    }
    # Tracks in the band under a row's centre: EA EB (that row's emitters), CB CA (the row
    # below's collectors); the first has its top edge level with the base pads' bottom
    set t0 [expr {$by1 - $tw/2.0}]
    set tp [expr {$tw + $ts}]
    set ty [dict create EA $t0 EB [expr {$t0 - $tp}] CB [expr {$t0 - 2*$tp}] CA [expr {$t0 - 3*$tp}]]
    # the lowest track, seen from the row below, must keep its Via2 above that row's
    # collector Via1, so each collector stub only rises
    set low [expr {$py + [dict get $ty CA] - $h2}]
    if {$low < $cyc + $h1 - 1e-9} {
        error "$who: track_w = $tw and track_space = $ts put four Metal3 tracks beyond the\
               [format %.2f [expr {$py - ($cy2 - $by1)}]] um between one row's base pads and the\
               next row's collector pads"
    }

    set nr [llength $grid]
    set nc [llength [lindex $grid 0]]
    set d $dummies
    set NR [expr {$nr + 2*$d}]
    set NC [expr {$nc + 2*$d}]

    # Units: instance names QA1.., QB1.., QD1.. in drawing order (bottom row first)
    set cnt {A 0 B 0 D 0}
    set used {}
    for {set i 0} {$i < $NR} {incr i} {
        for {set j 0} {$j < $NC} {incr j} {
            set x [expr {$j * $px}]; set y [expr {$i * $py}]
            set ai [expr {$i - $d}]; set aj [expr {$j - $d}]
            if {$ai >= 0 && $ai < $nr && $aj >= 0 && $aj < $nc} {
                set s [lindex $grid $ai $aj]
            } else {
                set s D
            }
            dict incr cnt $s
            magic::box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
            magic::getcell $unit child 0 0 parent [fmt $x] [fmt $y]
            magic::identify Q$s[dict get $cnt $s]
            if {$s eq "D"} {
                # all terminals on VSS: the emitter pad carries a Metal2 column over the base
                # pad's Via1 down to the tie line below; a Metal2 tab joins the collector's Via1
                set ex [expr {$x - $sx}]; set cx [expr {$x + $sx}]
                set yb [expr {$y + $rb}]
                paint m2 [expr {$ex - $sh}] [expr {$yb - $h1 - [rule M2.c]}] [expr {$ex + $sh}] [expr {$y + $ey2}]
                npn_cut via1 $ex [expr {$y + $byc}]
                npn_cut via1 $ex $yb
                paint m2 [expr {$cx - $sh}] [expr {$y + $ey1}] [expr {$cx + $sh}] [expr {$y + $cyc + $h1 + [rule M2.c]}]
                npn_cut via1 $cx [expr {$y + $cyc}]
                continue
            }
            # base: a Metal1 stub from the pad to the row's base line
            paint m1 [expr {$x - $lw/2.0}] [expr {$y + $ly}] [expr {$x + $lw/2.0}] [expr {$y + $byc}]
            # collector: Via1 on the pad, a Metal2 stub up to its track in the band above
            set ct [expr {$y + $py + [dict get $ty C$s]}]
            set cx [expr {$x + $sx}]
            npn_cut via1 $cx [expr {$y + $cyc}]
            paint m2 [expr {$cx - $sh}] [expr {$y + $cyc - $h1 - [rule M2.c]}] [expr {$cx + $sh}] [expr {$ct + $sh}]
            npn_cut via2 $cx $ct
            # emitter: a Metal2 stub down from the pad to its track in the band below
            set et [expr {$y + [dict get $ty E$s]}]
            set ex [expr {$x - $sx}]
            paint m2 [expr {$ex - $sh}] [expr {$et - $sh}] [expr {$ex + $sh}] [expr {$y + ($ey1 + $ey2)/2.0}]
            npn_cut via2 $ex $et
            dict set used C$s [fmt $ct] 1
            dict set used E$s [fmt $et] 1
            dict set used B [fmt [expr {$y + $ly}]] 1
        }
    }

    # Substrate ties: every horizontal ring line of the array, contacted across its length
    set xl [expr {-$rx}]
    set xr [expr {($NC - 1) * $px + $rx}]
    for {set k 0} {$k <= $NR} {incr k} {
        set y [expr {$k * $py + $rb}]
        paint psc [expr {$xl - $ch}] [expr {$y - $ch}] [expr {$xr + $ch}] [expr {$y + $ch}]
        paint m1 [expr {$xl - $mh}] [expr {$y - $mh}] [expr {$xr + $mh}] [expr {$y + $mh}]
    }
    # ... and the right edge's vertical ring, which joins them (VSS)
    set yl $rb
    set yh [expr {$NR * $py + $rb}]
    paint psc [expr {$xr - $ch}] [expr {$yl - $ch}] [expr {$xr + $ch}] [expr {$yh + $ch}]
    set vss [list [expr {$xr - $mh}] [expr {$yl - $mh}] [expr {$xr + $mh}] [expr {$yh + $mh}]]
    paint m1 {*}$vss

    # Spines at the left, B innermost, spanning the array's height; the base lines (Metal1)
    # and tracks (Metal3) run from the last active unit to their spine
    set x0 [expr {-$rx - [npn_g psd_out] - $ss}]
    set xend [expr {($nc - 1 + $d) * $px + $sx + $sh + [rule M3.c1]}]
    set out [dict create]
    set k 0
    foreach net {B EA EB CA CB} {
        set s2 [expr {$x0 - $k * ($sw + $ss)}]
        set s1 [expr {$s2 - $sw}]
        set sc [expr {($s1 + $s2) / 2.0}]
        set r [list $s1 $yl $s2 $yh]
        paint m2 {*}$r
        dict set out $net $r
        if {[dict exists $used $net]} {
            foreach yt [lsort -real [dict keys [dict get $used $net]]] {
                if {$net eq "B"} {
                    paint m1 $s1 [expr {$yt - $lw/2.0}] [expr {$d * $px + ($nc - 1) * $px + $lw/2.0}] [expr {$yt + $lw/2.0}]
                    npn_cut via1 $sc $yt
                } else {
                    paint m3 $s1 [expr {$yt - $tw/2.0}] $xend [expr {$yt + $tw/2.0}]
                    npn_cut via2 $sc $yt
                }
            }
        } else {
            error "$who: no unit uses net $net"
        }
        incr k
    }
    dict set out VSS $vss
    set po [npn_g psd_out]
    set bb [list [expr {$x0 - ($k - 1) * ($sw + $ss) - $sw}] [expr {$yl - $po}] \
                 [expr {$xr + $po}] [expr {$yh + $po}]]
    dict set out outer $bb
    dict set out units [dict create A [dict get $cnt A] B [dict get $cnt B] D [dict get $cnt D]]
    return $out
}
