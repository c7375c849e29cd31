# impkit: sg13_hv MOS finger rows and the cross-coupled, interdigitated pair.
#
# A row lies along x: nf+1 diffusion stripes with a gate between each two. Each stripe carries
# a contact column and a Metal1 stripe; a gate with a contact takes it above the row ("top")
# or below it ("bot"), and a Metal1 bar along the row joins the contacts of one side. A stripe
# that must reach a bar runs its Metal1 into it; every other stripe stops M1.b short of it.

namespace eval impkit {
    # Kit Magic types of each hv device kind.
    variable mostypes {
        n {diff hvndiff dc hvndc fet hvnmos tapdiff hvpsd tapc hvpsc}
        p {diff hvpdiff dc hvpdc fet hvpmos tapdiff hvnsd tapc hvnsc}
    }
}

# Geometry of a row, from rules alone: widths of inner and end stripes, the pitch of gates,
# and where a gate contact sits above the diffusion.
proc impkit::row_geom {l} {
    set ca [rule Cnt.a]; set cf [rule Cnt.f]; set cc [rule Cnt.c]
    set inner [expr {$ca + 2*$cf}]
    set end   [expr {$cc + $ca + $cf}]
    # M1 stripe: the contact column with M1.c1 at its ends and 0.07 at its sides, wide
    # enough for a Via1 landing with V1.c1 all round.
    set m1w   [expr {$ca + 2*$cc}]
    set m1end [expr {$cc - [rule M1.c1]}]
    # Gate contact: its M1 bar must clear a stopped stripe by M1.b, and the contact must
    # clear the diffusion by Cnt.e.
    set pcoff [expr {max([rule Cnt.e], -$m1end + [rule M1.b] + [rule M1.c1])}]
    return [dict create inner $inner end $end pitch [expr {$l + $inner}] \
                m1w $m1w m1end $m1end pcoff [snap $pcoff 1] \
                pcpad [expr {$ca + 2*[rule Cnt.d]}] barh [expr {$ca + 2*[rule M1.c1]}]]
}

# Draw one row. p: type (n|p), w, l, x0, y0 (lower left of the diffusion), gates (one entry a
# gate: top, bot or none, where its contact goes), reach (one entry a stripe: top, bot or
# none, the bar its Metal1 runs into). Returns a dict of what the caller routes to: stripe
# centres sx, gate centres gx, the y of each bar, and the x extent of each bar.
proc impkit::row {p} {
    variable mostypes
    set t [dict get $mostypes [dict get $p type]]
    set w [dict get $p w]; set l [dict get $p l]
    set x0 [dict get $p x0]; set y0 [dict get $p y0]
    set gates [dict get $p gates]; set reach [dict get $p reach]
    set nf [llength $gates]
    if {[llength $reach] != $nf + 1} {
        error "impkit::row: $nf gates need [expr {$nf+1}] stripe entries in reach, got [llength $reach]"
    }
    set g [row_geom $l]
    dict with g {}
    set ca [rule Cnt.a]; set cc [rule Cnt.c]

    # Stripe and gate centres along x: end stripe, then gate and stripe in turn.
    set cf [rule Cnt.f]
    set sx [list [expr {$x0 + $cc + $ca/2.0}]]
    set gx {}
    set x [expr {$x0 + $end}]
    for {set i 0} {$i < $nf} {incr i} {
        lappend gx [expr {$x + $l/2.0}]
        set x [expr {$x + $l}]
        if {$i < $nf - 1} {
            lappend sx [expr {$x + $inner/2.0}]
            set x [expr {$x + $inner}]
        }
    }
    lappend sx [expr {$x + $cf + $ca/2.0}]
    set x1 [expr {$x + $end}]

    paint [dict get $t diff] $x0 $y0 $x1 [expr {$y0 + $w}]

    # Gates: poly from end cap to end cap (or to a contact pad), the channel as the device type.
    set ytop [expr {$y0 + $w + $pcoff}]             ;# bottom of a top contact
    set ybot [expr {$y0 - $pcoff - $ca}]            ;# bottom of a bottom contact
    set gc [rule Gat.c]; set cd [rule Cnt.d]; set e1 [rule M1.c1]
    set bars [dict create top {} bot {}]
    foreach c $gx side $gates {
        set pt [expr {$y0 + $w + $gc}]
        set pb [expr {$y0 - $gc}]
        switch -- $side {
            top {
                set pt [expr {$ytop + $ca + $cd}]
                paint pc [expr {$c - $ca/2.0}] $ytop [expr {$c + $ca/2.0}] [expr {$ytop + $ca}]
                dict lappend bars top [expr {$c - $ca/2.0 - $e1}] [expr {$c + $ca/2.0 + $e1}]
            }
            bot {
                set pb [expr {$ybot - $cd}]
                paint pc [expr {$c - $ca/2.0}] $ybot [expr {$c + $ca/2.0}] [expr {$ybot + $ca}]
                dict lappend bars bot [expr {$c - $ca/2.0 - $e1}] [expr {$c + $ca/2.0 + $e1}]
            }
            none {}
            default { error "impkit::row: gate contact side '$side' is not top, bot or none" }
        }
        paint poly [expr {$c - $l/2.0}] $pb [expr {$c + $l/2.0}] $pt
        paint [dict get $t fet] [expr {$c - $l/2.0}] $y0 [expr {$c + $l/2.0}] [expr {$y0 + $w}]
    }

    # Contacts and Metal1 of each stripe.
    set bt_top [expr {$ytop - $e1}]; set bt_top2 [expr {$ytop + $ca + $e1}]
    set bb_bot [expr {$ybot - $e1}]; set bb_bot2 [expr {$ybot + $ca + $e1}]
    foreach c $sx r $reach {
        paint [dict get $t dc] [expr {$c - $ca/2.0}] [expr {$y0 + $cc}] [expr {$c + $ca/2.0}] [expr {$y0 + $w - $cc}]
        set ya [expr {$y0 + $m1end}]
        set yb [expr {$y0 + $w - $m1end}]
        if {$r eq "top"} { set yb $bt_top2; dict lappend bars top [expr {$c - $m1w/2.0}] [expr {$c + $m1w/2.0}] }
        if {$r eq "bot"} { set ya $bb_bot;  dict lappend bars bot [expr {$c - $m1w/2.0}] [expr {$c + $m1w/2.0}] }
        paint m1 [expr {$c - $m1w/2.0}] $ya [expr {$c + $m1w/2.0}] $yb
    }

    # The bars, over the span of everything that joins them.
    set out [dict create sx $sx gx $gx x0 $x0 x1 $x1 y0 $y0 y1 [expr {$y0 + $w}] \
                 ybar_top [list $bt_top $bt_top2] ybar_bot [list $bb_bot $bb_bot2]]
    foreach side {top bot} ys [list [list $bt_top $bt_top2] [list $bb_bot $bb_bot2]] {
        set xs [dict get $bars $side]
        if {[llength $xs]} {
            set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
            paint m1 $xa [lindex $ys 0] $xb [lindex $ys 1]
            dict set out bar_$side [list $xa [lindex $ys 0] $xb [lindex $ys 1]]
        }
    }
    # Outer extent of the row's drawing (poly pads and bars included).
    dict set out ylo [expr {min($ybot - $cd, $bb_bot)}]
    dict set out yhi [expr {max($ytop + $ca + $cd, $bt_top2)}]
    return $out
}

# Common checks of a row's parameters. Returns the checked dict.
proc impkit::mos_check {who p} {
    set type [dict get $p type]
    if {$type ni {n p}} {
        error "$who: parameter type = '$type' is not n or p"
    }
    # a contacted stripe needs Cnt.a with Cnt.c of diffusion at both ends, and its Metal1
    # stripe (m1w wide, m1end short of each end) needs the M1.d area
    set g [row_geom [dict get $p l]]
    set wc [expr {[rule Cnt.a] + 2*[rule Cnt.c]}]
    set wa [snap [expr {[rule M1.d] / [dict get $g m1w] + 2*[dict get $g m1end]}] 1]
    if {$wa > $wc} {
        need_len $who $p w M1.d $wa
    } else {
        need_len $who $p w Cnt.c $wc
    }
    # every device here is sg13_hv: its finger must lie inside the models' valid width
    # (model_bound hv_finger_w_max, "Valid range for model: W" in the kit's hv MOS parameter
    # file); the lower end (0.30 um) is under the M1.d width above, so only the upper binds
    set wmax [model_bound hv_finger_w_max]
    if {[dict get $p w] > $wmax + 1e-9} {
        error "$who: parameter w = [dict get $p w] is over the hv models' valid finger width\
               ([format %.2f [model_bound hv_finger_w_min]] to [format %g $wmax] um, the kit's hv MOS parameter file)"
    }
    need_len $who $p l [dict get {n Gat.a3 p Gat.a4} $type]
    need_len $who $p ring_gap Act.b
    return $p
}

# The cross-coupled, interdigitated pair: device A (drain XA, gate XB) and device B (drain XB,
# gate XA), nf fingers each, sources S shared, laid in units of two fingers about a drain in
# the order A B B A (common centroid when nf is a multiple of 4), with a dummy finger at each
# end whose gate and outer diffusion tie to S, so it is off in either polarity. XA is the
# Metal1 bar below the row (it joins B's gate contacts and A's drains), XB the bar above; S is
# a Metal2 strap across the row. The n pair sits in an NBL-isolated pwell (ports B, ISO, VSS),
# the p pair in its own nwell (port B). Returns the port rectangles and the outer box.
proc impkit::xpair {p} {
    set who impkit::xpair
    set p [params $who {type n w 8.0 l 0.45 nf 8 s_strap 1.0 ring_gap 0.4} $p]
    mos_check $who $p
    set nf [need_count $who $p nf 2]
    if {$nf % 2} {
        error "$who: parameter nf = $nf must be even (fingers come in pairs about a drain)"
    }
    set w [dict get $p w]
    set ss [need_len $who $p s_strap V1.c1 [expr {[rule V1.a] + 2*[rule V1.c1]}]]
    if {$ss > $w} {
        error "$who: parameter s_strap = $ss is wider than the finger (w = $w)"
    }
    # unit k of 2*nf/2 units: A for k mod 4 in {0, 3}, else B
    set gates {none}; set reach {none none}
    for {set k 0} {$k < $nf} {incr k} {
        set dev [expr {($k % 4) in {0 3} ? "A" : "B"}]
        set side [expr {$dev eq "A" ? "top" : "bot"}]
        set r [expr {$dev eq "A" ? "bot" : "top"}]
        lappend gates $side $side
        lappend reach $r none
    }
    lappend gates none
    lappend reach none
    set row [row [dict create type [dict get $p type] w $w l [dict get $p l] x0 0 y0 0 \
                      gates $gates reach $reach]]
    set sx [dict get $row sx]; set gx [dict get $row gx]
    set g [row_geom [dict get $p l]]
    dummy_ties $p $row $g

    set out [dict create XA [dict get $row bar_bot] XB [dict get $row bar_top] \
                 S [source_strap $row $g $reach $ss]]
    return [dict merge $out [tub $p $row]]
}

# S: a Metal2 strap across the middle of the row, Via1 on every stripe that reaches no bar
# (the sources and the dummies' outer stripes). Returns the strap's rectangle.
proc impkit::source_strap {row g reach ss} {
    set sx [dict get $row sx]
    set m1w [dict get $g m1w]
    set ym [snap [expr {([dict get $row y0] + [dict get $row y1])/2.0 - $ss/2.0}]]
    set r [list [expr {[lindex $sx 0] - $m1w/2.0}] $ym [expr {[lindex $sx end] + $m1w/2.0}] [expr {$ym + $ss}]]
    paint m2 {*}$r
    foreach c $sx t $reach {
        if {$t ne "none"} continue
        via1_fill [expr {$c - $m1w/2.0}] $ym [expr {$c + $m1w/2.0}] [expr {$ym + $ss}]
    }
    return $r
}

# The well of a row: NBL-isolated pwell for n, nwell tub for p. Returns B (and ISO, VSS) rings and
# the outer box.
proc impkit::tub {p row} {
    set box [list [dict get $row x0] [dict get $row ylo] [dict get $row x1] [dict get $row yhi]]
    set out {}
    if {[dict get $p type] eq "n"} {
        set t [iso_tub $box [dict get $p ring_gap]]
        dict set out ISO [dict get $t iso m1]
        dict set out VSS [dict get $t sub m1]
    } else {
        set t [nwell_tub $box [dict get $p ring_gap]]
    }
    dict set out B [dict get $t body m1]
    dict set out outer [dict get $t outer]
    return $out
}

# One sg13_hv MOS of nf fingers with a dummy finger at each end: drains D on the Metal1 bar
# below the row, gates G on the bar above, sources S on a Metal2 strap; NBL-isolated pwell
# (n, ports B, ISO and VSS) or nwell tub (p, port B), the body apart from the source.
proc impkit::mos {p} {
    set who impkit::mos
    set p [params $who {type p w 8.0 l 0.40 nf 8 s_strap 1.0 ring_gap 0.4} $p]
    mos_check $who $p
    set nf [need_count $who $p nf 2]
    if {$nf % 2} {
        error "$who: parameter nf = $nf must be even (a dummy ties to S at both ends)"
    }
    set w [dict get $p w]
    set ss [need_len $who $p s_strap V1.c1 [expr {[rule V1.a] + 2*[rule V1.c1]}]]
    if {$ss > $w} {
        error "$who: parameter s_strap = $ss is wider than the finger (w = $w)"
    }
    # stripes alternate S D S D ..., so every second one is a drain
    set gates {none}; set reach {none none}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates top
        lappend reach [expr {$k % 2 ? "none" : "bot"}]
    }
    lappend gates none
    lappend reach none
    set row [row [dict create type [dict get $p type] w $w l [dict get $p l] x0 0 y0 0 \
                      gates $gates reach $reach]]
    set g [row_geom [dict get $p l]]
    dummy_ties $p $row $g
    set out [dict create D [dict get $row bar_bot] G [dict get $row bar_top] \
                 S [source_strap $row $g $reach $ss]]
    return [dict merge $out [tub $p $row]]
}

# Tie each dummy gate to its row's outer stripe: a gate contact above the row and a Metal1
# stub to the outer stripe, which itself carries S. The stub ends at the dummy's pad, so it
# keeps M1.b from the XB bar, which starts at the first real gate a pitch further in.
proc impkit::dummy_ties {p row g} {
    set sx [dict get $row sx]; set gx [dict get $row gx]
    set l [dict get $p l]
    set ca [rule Cnt.a]; set cd [rule Cnt.d]; set e1 [rule M1.c1]
    set ytop [expr {[dict get $row y1] + [dict get $g pcoff]}]
    set m1w [dict get $g m1w]
    foreach gi {0 end} si {0 end} {
        set c [lindex $gx $gi]; set s [lindex $sx $si]
        paint poly [expr {$c - $l/2.0}] [dict get $row y1] [expr {$c + $l/2.0}] [expr {$ytop + $ca + $cd}]
        paint pc [expr {$c - $ca/2.0}] $ytop [expr {$c + $ca/2.0}] [expr {$ytop + $ca}]
        set xa [expr {min($s - $m1w/2.0, $c - $ca/2.0 - $e1)}]
        set xb [expr {max($s + $m1w/2.0, $c + $ca/2.0 + $e1)}]
        paint m1 $xa [expr {$ytop - $e1}] $xb [expr {$ytop + $ca + $e1}]
        paint m1 [expr {$s - $m1w/2.0}] [expr {[dict get $row y1] - [dict get $g m1end]}] \
            [expr {$s + $m1w/2.0}] [expr {$ytop + $ca + $e1}]
    }
}
