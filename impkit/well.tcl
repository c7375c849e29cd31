# impkit: tap rings, the nwell tub of a PMOS and the NBL-isolated pwell of an NMOS.
# A ring is drawn around an inner box (its inner edge); each returns its outer box and the
# Metal1 ring that carries its net, so a cell labels the port there.

namespace eval impkit {
    variable taptypes {p {diff hvpsd c hvpsc} n {diff hvnsd c hvnsc}}
}

# Width of a contacted tap: one contact and Cnt.c of diffusion on each side.
proc impkit::tap_width {} {
    return [expr {[rule Cnt.a] + 2*[rule Cnt.c]}]
}

# A closed tap ring whose inner edge is the box x1 y1 x2 y2: p+ (type p) or n+ (type n)
# diffusion, a contact ring down its middle, Metal1 over the contacts. Returns
# {outer {x1 y1 x2 y2} m1 {inner and outer edges of the Metal1 ring}}. A ring wider than
# tap_width (w) keeps its contacts on the ring's centre line.
proc impkit::tap_ring {type x1 y1 x2 y2 {w {}}} {
    variable taptypes
    if {![dict exists $taptypes $type]} {
        error "impkit::tap_ring: type '$type' is not p or n"
    }
    set t [dict get $taptypes $type]
    if {$w eq {}} { set w [tap_width] }
    set ca [rule Cnt.a]; set e1 [rule M1.c1]
    set cc [snap [expr {($w - $ca) / 2.0}]]
    set X1 [expr {$x1 - $w}]; set Y1 [expr {$y1 - $w}]
    set X2 [expr {$x2 + $w}]; set Y2 [expr {$y2 + $w}]
    ring_paint [dict get $t diff] $X1 $Y1 $X2 $Y2 $w
    # contact ring: Cnt.c inside the diffusion on both edges
    ring_paint [dict get $t c] [expr {$X1 + $cc}] [expr {$Y1 + $cc}] [expr {$X2 - $cc}] [expr {$Y2 - $cc}] $ca
    # Metal1: the contact ring with M1.c1 on both edges
    set m [expr {$cc - $e1}]
    ring_paint m1 [expr {$X1 + $m}] [expr {$Y1 + $m}] [expr {$X2 - $m}] [expr {$Y2 - $m}] [expr {$ca + 2*$e1}]
    return [dict create outer [list $X1 $Y1 $X2 $Y2] \
                m1 [list [expr {$X1 + $m}] [expr {$Y1 + $m}] [expr {$X2 - $m}] [expr {$Y2 - $m}] [expr {$ca + 2*$e1}]]]
}

# Four rectangles of width w inside the outer box X1 Y1 X2 Y2.
proc impkit::ring_paint {layer X1 Y1 X2 Y2 w} {
    paint $layer $X1 $Y1 $X2 [expr {$Y1 + $w}]
    paint $layer $X1 [expr {$Y2 - $w}] $X2 $Y2
    paint $layer $X1 $Y1 [expr {$X1 + $w}] $Y2
    paint $layer [expr {$X2 - $w}] $Y1 $X2 $Y2
}

# The nwell tub of a PMOS row whose drawing fills the box: an n+ tap ring (the body) at gap
# from the box, and the nwell NW.e1 beyond the ring (which also gives NW.c1 to the p+ inside).
proc impkit::nwell_tub {box gap} {
    lassign $box x1 y1 x2 y2
    set b [tap_ring n [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
    lassign [dict get $b outer] X1 Y1 X2 Y2
    set e [rule NW.e1]
    paint nwell [expr {$X1 - $e}] [expr {$Y1 - $e}] [expr {$X2 + $e}] [expr {$Y2 + $e}]
    dict set b well [list [expr {$X1 - $e}] [expr {$Y1 - $e}] [expr {$X2 + $e}] [expr {$Y2 + $e}]]
    return [dict create body $b outer [dict get $b well]]
}

# The NBL-isolated pwell of an NMOS row whose drawing fills the box: a p+ tap ring (the body)
# at gap from the box; NW.f1 further out the nwell ring, NW.e1 of nwell on each side of its n+
# tap ring (the ISO port); the NBL under the whole tub to the ring's outer edge, so that the
# NWell-nBuLay ring is the nwell ring's width (nmosi.d) and the NBL encloses the p+ ring by
# NW.f1 plus that width (nmosi.b). A p+ ring on the substrate (port VSS) closes the tub.
proc impkit::iso_tub {box gap} {
    lassign $box x1 y1 x2 y2
    set b [tap_ring p [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
    lassign [dict get $b outer] X1 Y1 X2 Y2
    set f [rule NW.f1]; set e [rule NW.e1]
    # the isolated pwell reaches the nwell ring's inner edge
    set W1 [expr {$X1 - $f}]; set V1 [expr {$Y1 - $f}]; set W2 [expr {$X2 + $f}]; set V2 [expr {$Y2 + $f}]
    paint pwell $W1 $V1 $W2 $V2
    set i [tap_ring n [expr {$W1 - $e}] [expr {$V1 - $e}] [expr {$W2 + $e}] [expr {$V2 + $e}]]
    lassign [dict get $i outer] U1 T1 U2 T2
    set O1 [expr {$U1 - $e}]; set P1 [expr {$T1 - $e}]; set O2 [expr {$U2 + $e}]; set P2 [expr {$T2 + $e}]
    ring_paint nwell $O1 $P1 $O2 $P2 [expr {$W1 - $O1}]
    set nbl [expr {$O2 - $W2}]
    if {$nbl < [rule nmosi.d] - 1e-9 || $X1 - $O1 < [rule nmosi.b] - 1e-9} {
        error "impkit::iso_tub: nwell ring under nmosi.d or NBL enclosure under nmosi.b"
    }
    paint dnwell $O1 $P1 $O2 $P2
    # the tub's own substrate tie, NW.f1 outside the nwell ring: it collects what the ISO
    # junction and its neighbours inject, and gives the substrate (VSS) a net of the cell's
    # own, apart from the body B as long as the NBL stands between them
    set s [tap_ring p [expr {$O1 - $f}] [expr {$P1 - $f}] [expr {$O2 + $f}] [expr {$P2 + $f}]]
    return [dict create body $b iso $i sub $s outer [dict get $s outer]]
}

# A guard ring cell's drawing: p+ on the substrate (type p) or n+ in an nwell ring (type n),
# around an open inner box of w by h with its lower left corner at the origin.
proc impkit::guard_ring {p} {
    set who impkit::guard_ring
    set p [params $who {type p w 20.0 h 20.0} $p]
    set type [dict get $p type]
    if {$type ni {n p}} {
        error "$who: parameter type = '$type' is not n or p"
    }
    # the open inside must hold at least a contacted tap's width (Act.b keeps it a ring)
    set w [need_len $who $p w Act.b]
    set h [need_len $who $p h Act.b]
    if {$type eq "n"} {
        # the ring's nwell reaches NW.e1 into the open on each side: what is left between must
        # be NW.b wide
        set m [expr {2*[rule NW.e1] + [rule NW.b]}]
        need_len $who $p w NW.b $m
        need_len $who $p h NW.b $m
    }
    # a lone ring's thick-oxide marker grows TGO.a over its hv tap on each side and must
    # still be TGO.f wide
    set tw [expr {max([tap_width], [rule TGO.f] - 2*[rule TGO.a])}]
    set r [tap_ring $type 0 0 $w $h $tw]
    if {$type eq "n"} {
        lassign [dict get $r outer] X1 Y1 X2 Y2
        set e [rule NW.e1]
        ring_paint nwell [expr {$X1 - $e}] [expr {$Y1 - $e}] [expr {$X2 + $e}] [expr {$Y2 + $e}] \
            [expr {$tw + 2*$e}]
    }
    return $r
}
