# impkit: straps and vias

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

# A metal strap from m1 to m7, at least its rule's width.
proc impkit::wire {layer x1 y1 x2 y2} {
    set w [expr {min(abs($x2 - $x1), abs($y2 - $y1))}]
    set r [dict get {m1 M1.a m2 M2.a m3 M3.a m4 M4.a m5 M5.a m6 TM1.a m7 TM2.a} $layer]
    if {$w < [rule $r] - 1e-9} {
        error "impkit::wire: $layer [fmt $w] um wide is under rule $r ([rule $r] um)"
    }
    paint $layer $x1 $y1 $x2 $y2
}

# A rectangle grown by d on every side.
proc impkit::grow {r d} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# One via from metal n to metal n+1 over the region x1 y1 x2 y2, the region being where Magic
# writes its cuts (5 nm inside it for via1 to via4, TV1.c and TV2.c inside for via5 and via6).
# Each metal is painted over the region and grown by what encloses the cuts: 0.05 um for via1
# to via4 (V1.c1 on every side), TV1.d less TV1.c above via5, nothing more for via6, whose
# region already holds TV2.c and TV2.d; a metal is never narrower than its rule.
proc impkit::via {n x1 y1 x2 y2} {
    set w [expr {min($x2 - $x1, $y2 - $y1)}]
    switch -- $n {
        1 - 2 - 3 - 4 {
            set min [expr {[rule V1.a] + 0.01}]
            set grow {0.05 0.05}
        }
        5 {
            set min [expr {[rule TV1.a] + 2 * [rule TV1.c]}]
            set grow [list 0.0 [expr {[rule TV1.d] - [rule TV1.c]}]]
        }
        6 {
            set min [expr {[rule TV2.a] + 2 * [rule TV2.c]}]
            set grow {0.0 0.0}
        }
        default { error "impkit::via: no via$n between metals" }
    }
    if {$w < $min - 1e-9} { error "impkit::via: via$n region [fmt $w] um wide holds no cut (at least [fmt $min] um)" }
    foreach k {0 1} m [list $n [expr {$n + 1}]] {
        set r [grow [list $x1 $y1 $x2 $y2] [lindex $grow $k]]
        # the metal's own width rule, centred on the region
        set mw [rule [dict get {1 M1.a 2 M2.a 3 M3.a 4 M4.a 5 M5.a 6 TM1.a 7 TM2.a} $m]]
        lassign $r a b c d
        if {$c - $a < $mw} { set g [snap [expr {($mw - ($c - $a)) / 2.0}] 1]; set a [expr {$a - $g}]; set c [expr {$c + $g}] }
        if {$d - $b < $mw} { set g [snap [expr {($mw - ($d - $b)) / 2.0}] 1]; set b [expr {$b - $g}]; set d [expr {$d + $g}] }
        paint m$m $a $b $c $d
    }
    paint via$n $x1 $y1 $x2 $y2
}

# Vias from metal lo up to metal hi over one region.
proc impkit::stack {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n < $hi} {incr n} { via $n $x1 $y1 $x2 $y2 }
}
