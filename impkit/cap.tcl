# impkit: arrays of equal cap_cmim units.
#
# SG13G2's MIM sits between Metal5 and TopMetal1: the kit's Magic types are mimcap (the
# dielectric and its top plate, a device of its own plane) over m5 (the bottom plate), and
# mimcc, the Vmim contact from mimcap up to m6 (TopMetal1). Magic extracts each mimcap
# rectangle as one cap_cmim, top plate first, with its w and l, so an array of separate equal
# rectangles is a count of equal units, and its value is that count times one unit's C
# (the kit's cap_cmim: cap_carea w l plus 40 aF/um of perimeter). No pwell block and no guard
# ring are drawn: either would make the kit read the device as a cap_rfcmim.

# An array of rows x cols equal units of w by l microns, MIM.b or more apart (space). All the
# bottom plates are one Metal5 sheet that encloses every unit by MIM.c, so the sheet is the
# MINUS port; each top plate is its own mimcc, flush with the unit's edge, so the Vmim cuts that
# Magic writes keep MIM.d from it; one TopMetal1 sheet over the units joins them into PLUS.
# The TopMetal1 sheet covers the units' hull (grown to TM1.a where one unit is narrower), so no
# TopMetal1 edge faces a MIM edge (MIM.e), and it crosses the MIM.b gaps, where it adds a
# little TopMetal1-to-Metal5 capacitance in parallel with the units. The lower left corner of
# the Metal5 sheet is at the origin. Returns PLUS (the TopMetal1 sheet), MINUS (the Metal5
# strip below the units), outer (the Metal5 sheet) and units (the count).
proc impkit::cmim_array {p} {
    set who impkit::cmim_array
    set p [params $who {rows 1 cols 1 w 12.86 l 12.86 space 0.60} $p]
    set rows [need_count $who $p rows 1]
    set cols [need_count $who $p cols 1]
    set w [need_len $who $p w MIM.a]
    set l [need_len $who $p l MIM.a]
    set sp [need_len $who $p space MIM.b]
    # MIM.f and MIM.g bound each device's area, not its sides
    set a [expr {$w * $l}]
    set as [string trimright [format %.6f $a] 0]
    if {$a < [rule MIM.f] - 1e-9} {
        error "$who: unit area w l = $as um2 is under rule MIM.f ([rule MIM.f] um2)"
    }
    if {$a > [rule MIM.g] + 1e-9} {
        error "$who: unit area w l = $as um2 is over rule MIM.g ([rule MIM.g] um2)"
    }

    set c [rule MIM.c]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set x [expr {$c + $j*($w + $sp)}]
            set y [expr {$c + $i*($l + $sp)}]
            paint mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            paint mimcc  $x $y [expr {$x + $w}] [expr {$y + $l}]
        }
    }
    # the units' hull, and the Metal5 sheet MIM.c beyond it
    set X1 $c; set Y1 $c
    set X2 [expr {$c + $cols*$w + ($cols - 1)*$sp}]
    set Y2 [expr {$c + $rows*$l + ($rows - 1)*$sp}]
    set outer [list 0.0 0.0 [expr {$X2 + $c}] [expr {$Y2 + $c}]]
    paint m5 {*}$outer

    # TopMetal1 over the hull, at least TM1.a wide
    set tm [rule TM1.a]
    set gx [snap [expr {max(0.0, ($tm - ($X2 - $X1)) / 2.0)}] 1]
    set gy [snap [expr {max(0.0, ($tm - ($Y2 - $Y1)) / 2.0)}] 1]
    set top [list [expr {$X1 - $gx}] [expr {$Y1 - $gy}] [expr {$X2 + $gx}] [expr {$Y2 + $gy}]]
    paint m6 {*}$top

    # MINUS: the Metal5 sheet's lower strip, outside the TopMetal1 sheet
    set minus [list 0.0 0.0 [lindex $outer 2] [expr {[lindex $top 1]}]]
    return [dict create PLUS $top MINUS $minus outer $outer units [expr {$rows * $cols}]]
}

# One unit's capacitance in fF at the kit's typical cap_carea, by the kit's cap_cmim formula:
# 1.5 fF/um2 of area and 0.04 fF/um of perimeter (capacitors_mod.lib, model cmim_core: CJ
# cap_carea, CJSW 40 aF/um). The cmim bench computes the same in ngspice from the model's own
# parameter.
proc impkit::cmim_unit_ff {w l} {
    return [expr {1.5 * $w * $l + 0.04 * 2.0 * ($w + $l)}]
}
