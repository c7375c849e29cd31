# impkit: straps and vias.

# Via1 over a landing rectangle (microns) where m1 and m2 overlap. Magic's contact region is
# drawn inset so that every cut it writes (0.19 um, 5 nm inside the region) keeps V1.c1 of
# metal on each side; the caller paints the metals. A landing too small for one cut is refused.
proc impkit::via1_fill {x1 y1 x2 y2} {
    set e [expr {[rule V1.c1] - 0.005}]
    set a [expr {[rule V1.a] + 0.01}]
    if {$x2 - $x1 - 2*$e < $a - 1e-9 || $y2 - $y1 - 2*$e < $a - 1e-9} {
        error "impkit::via1_fill: [fmt [expr {$x2-$x1}]] x [fmt [expr {$y2-$y1}]] um holds no via1 under V1.a and V1.c1"
    }
    paint via1 [expr {$x1+$e}] [expr {$y1+$e}] [expr {$x2-$e}] [expr {$y2-$e}]
}

# A metal strap (m1 or m2) with a width check against its rule.
proc impkit::strap {layer x1 y1 x2 y2} {
    set w [expr {min(abs($x2-$x1), abs($y2-$y1))}]
    set r [dict get {m1 M1.a m2 M2.a} $layer]
    if {$w < [rule $r] - 1e-9} {
        error "impkit::strap: $layer strap [fmt $w] um wide is under rule $r ([rule $r] um)"
    }
    paint $layer $x1 $y1 $x2 $y2
}
