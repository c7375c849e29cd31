# Rail limiter layout

namespace eval lim {
    # Channel tracks, bottom up. VSSH and VDDH are tracks of VSS and VDD that carry the shunt's
    # current alone: each meets the rest of its net only at the cell's port, so no other device
    # of the limiter stands on wiring that carries the shunt's current (Kelvin connection).
    variable nets {MID VSSH VSS SG REF SHC VDD VDDH NC PC CA CB TAIL EB DA DB PA2 PB2 ND}
    variable pitch 1.2
    variable track_w 0.5
    variable stub_w 0.3
    variable stubs {}
    variable reach [dict create]
    variable dry 0
}

# Paint only outside a trial routing
proc lim::draw {what args} {
    variable dry
    if {!$dry} { impkit::$what {*}$args }
}

# Return a net's track, its lower and upper edge
proc lim::track {net} {
    variable nets; variable pitch; variable track_w
    set i [lsearch -exact $nets $net]
    if {$i < 0} { error "lim_rail: no channel track for net $net" }
    set y [expr {1.0 + $i * $pitch}]
    return [list $y [expr {$y + $track_w}]]
}

# Return the channel's height
proc lim::channel_h {} {
    variable nets; variable pitch; variable track_w
    return [expr {1.0 + ([llength $nets] - 1) * $pitch + $track_w + 1.0}]
}

# Run a vertical stub on m2 or m4 from y to the net's track
proc lim::drop {net layer x y} {
    variable stubs; variable stub_w; variable reach
    lassign [track $net] t1 t2
    set tc [expr {($t1 + $t2) / 2.0}]
    set h [expr {$stub_w / 2.0}]
    set y1 [expr {min($y, $tc) - $h}]
    set y2 [expr {max($y, $tc) + $h}]
    lim::draw wire $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    lim::draw via [dict get {m2 2 m4 3} $layer] [expr {$x - 0.1}] [expr {$tc - 0.1}] [expr {$x + 0.1}] [expr {$tc + 0.1}]
    lappend stubs [list $layer [expr {$x - $h - 0.05}] $y1 [expr {$x + $h + 0.05}] $y2 $net]
    dict lappend reach $net $x
}

# Put a via1 on a Metal1 bar 0.26 um tall
# impkit::via would grow its pad 0.02 um past the bar, which breaks M1.b to the finger stripes
# beside a gate or drain bar. The Metal1 pad keeps to the bar and takes V1.c1 along it only.
proc lim::bar_via {x y1 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    draw paint via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    draw paint m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    draw paint m2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
}

# Take a port of an instance to its net's track, up or down (dir)
# The stub is m2 or m4 (how); ring takes the side of a ring that faces the channel. The stub
# stands at x offset at from the port's left end, or at its centre (c). A ring's port labels
# its lower side only; its upper side is that side mirrored about the cell's box, since every
# ring of a MOS cell is centred in it.
proc lim::pin {inst port net how at dir} {
    upvar #0 lim_fp fp lim_ports ports
    set cell [dict get $fp $inst cell]
    lassign [impkit::at $fp $ports $inst $port] x1 y1 x2 y2
    if {$how eq "ring"} {
        if {$dir eq "up"} {
            lassign [dict get $fp $inst box] - by1 - by2
            set a [expr {$by1 + $by2 - $y2}]
            set y2 [expr {$by1 + $by2 - $y1}]
            set y1 $a
        }
        set how m2
    }
    set x [expr {$at eq "c" ? ($x1 + $x2) / 2.0 : $x1 + $at}]
    set x [impkit::snap $x]
    set yc [expr {($y1 + $y2) / 2.0}]
    set layer [dict get $ports $cell _layer_$port]
    switch -- $how {
        m2 {
            if {$layer eq "m1"} {
                bar_via $x $y1 $y2
                drop $net m2 $x $yc
            } else {
                drop $net m2 $x [expr {$dir eq "up" ? $y2 - 0.2 : $y1 + 0.2}]
            }
        }
        m4 {
            if {$layer eq "m1"} { bar_via $x $y1 $y2 }
            lim::draw stack 2 4 [expr {$x - 0.1}] [expr {$yc - 0.2}] [expr {$x + 0.1}] [expr {$yc + 0.2}]
            drop $net m4 $x $yc
        }
        default { error "lim_rail: pin $inst $port: unknown route '$how'" }
    }
}

# Find two stubs of different nets closer than their metal's spacing, or two of one net side by
# side with a notch under it
proc lim::check {} {
    variable stubs
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] la ax1 ay1 ax2 ay2 na
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] lb bx1 by1 bx2 by2 nb
            if {$la ne $lb} continue
            if {$na eq $nb} {
                # two stubs of one net side by side leave a notch under the metal's spacing
                # (the boxes hold 0.05 um of margin each side)
                set gx [expr {max($bx1 - $ax2, $ax1 - $bx2) + 0.1}]
                if {$gx > 1e-9 && $gx < 0.22 && $ay1 < $by2 && $by1 < $ay2} {
                    return "$la stubs of $na leave a notch near x [impkit::fmt $ax1]"
                }
                continue
            }
            if {$ax1 < $bx2 + 0.22 && $bx1 < $ax2 + 0.22 && $ay1 < $by2 + 0.22 && $by1 < $ay2 + 0.22} {
                return "$la stubs of $na and $nb collide near x [impkit::fmt $ax1]"
            }
        }
    }
    return ""
}

impkit::cell_begin lim_rail

# Read the primitive views and their ports' layers
set lim_ports [dict create]
set boxes [dict create]
foreach c {npn18_n1 niso_casc niso_shunt rdiv_rhigh_lim rdiv_rppd_lim rdiv_rhigh_pd cmim_cc cmim_ccs
           pmos_lim_mirror pmos_lim_casc nmos_lim_mirror nmos_lim_shunt} {
    set pr [impkit::cell_ports $c]
    dict set boxes $c [dict get $pr _bbox]
    dict set lim_ports $c $pr
}
foreach {c layers} {
    npn18_n1 {CA m2 CB m2 B m2 EA m2 EB m2 VSS m1}
    niso_casc {D m1 G m1 S m2 B m1 ISO m1 VSS m1}
    niso_shunt {D m1 G m1 S m2 B m1 ISO m1 VSS m1}
    nmos_lim_mirror {D m1 G m1 S m2 B m1 ISO m1 VSS m1}
    nmos_lim_shunt {D m1 G m1 S m2 B m1 ISO m1 VSS m1}
    pmos_lim_mirror {D m1 G m1 S m2 B m1}
    pmos_lim_casc {D m1 G m1 S m2 B m1}
    rdiv_rhigh_lim {TOP m1 SHC m1 NC m1 PC m1 REF m1 BOT m1}
    rdiv_rppd_lim {A m1 M m1 B m1}
    rdiv_rhigh_pd {A m1 B m1}
} {
    dict for {p l} $layers { dict set lim_ports $c _layer_$p $l }
}

# Set the rows
set hc [lim::channel_h]
set gap 4.0
set g_stack 4.2
set lower {XQ npn18_n1 XRE rdiv_rppd_lim XDIV rdiv_rhigh_lim XMS1 nmos_lim_shunt XMS2 niso_shunt}
set caps {XCX1 cmim_ccs XCX2 cmim_ccs XCSG cmim_ccs XCF1 cmim_cc XCF2 cmim_cc XCRB cmim_cc}
set upper {
    XNA niso_casc XNB niso_casc XPA pmos_lim_mirror XPA2 pmos_lim_mirror XPB pmos_lim_mirror
    XPB2 pmos_lim_mirror XPCA pmos_lim_casc XPCB pmos_lim_casc
    XND nmos_lim_mirror XNM nmos_lim_mirror
}

# Bring a cap's MINUS plate out on m5 above the cap
proc lim::cap_minus {inst net} {
    upvar #0 lim_fp fp
    lassign [dict get $fp $inst box] x1 y1 x2 y2
    set xm [expr {$x1 + 2.5}]
    lim::draw wire m5 [expr {$x1 + 1.0}] [expr {$y2 - 0.5}] [expr {$x1 + 4.0}] [expr {$y2 + 3.0}]
    lim::draw via 4 [expr {$xm - 0.1}] [expr {$y2 + 2.4}] [expr {$xm + 0.1}] [expr {$y2 + 2.6}]
    drop $net m4 $xm [expr {$y2 + 2.5}]
}

# Bring a cap's PLUS plate out on a TopMetal1 tongue above the cap
proc lim::cap_plus {inst net} {
    upvar #0 lim_fp fp
    lassign [dict get $fp $inst box] x1 y1 x2 y2
    set xp [expr {$x2 - 5.0}]
    lim::draw wire m6 [expr {$xp - 0.92}] [expr {$y2 - 2.0}] [expr {$xp + 0.92}] [expr {$y2 + 2.8}]
    lim::draw via 5 [expr {$xp - 0.6}] [expr {$y2 + 1.2}] [expr {$xp + 0.6}] [expr {$y2 + 2.4}]
    lim::draw via 4 [expr {$xp - 0.1}] [expr {$y2 + 1.7}] [expr {$xp + 0.1}] [expr {$y2 + 1.9}]
    drop $net m4 $xp [expr {$y2 + 1.8}]
}

# Join a stack's midpoint, the outer unit's Metal5 onto the inner unit's TopMetal1
proc lim::cap_link {a b} {
    upvar #0 lim_fp fp
    lassign [dict get $fp $a box] ax1 ay1 ax2 ay2
    lassign [dict get $fp $b box] bx1 - - -
    lim::draw wire m5 $ax2 [expr {$ay1 + 2.0}] [expr {$ax2 + 3.4}] [expr {$ay2 - 2.0}]
    lim::draw wire m6 [expr {$ax2 + 1.05}] [expr {$ay1 + 2.0}] [expr {$bx1 + 1.1}] [expr {$ay2 - 2.0}]
    lim::draw via 5 [expr {$ax2 + 1.37}] [expr {$ay1 + 2.32}] [expr {$ax2 + 3.3}] [expr {$ay2 - 2.32}]
}

# Place a row of cells from x, each cell's top (or bottom) at y
proc lim::row {names x y edge} {
    upvar #0 boxes boxes gap gap g_stack g_stack
    set plan {}
    foreach {name cell} $names {
        lassign [dict get $boxes $cell] x1 y1 x2 y2
        set yo [expr {$edge eq "top" ? $y - $y2 : $y - $y1}]
        lappend plan [list $name $cell [impkit::snap [expr {$x - $x1}]] [impkit::snap $yo]]
        set x [expr {$x + ($x2 - $x1) + ($name in {XCX1 XCF1} ? $g_stack : $gap)}]
    }
    return $plan
}

# Plan the pull-down, the reference and the shunt over the caps below the channel, and the
# cascodes and mirrors above it
proc lim::floorplan {shift_caps shift_upper} {
    upvar #0 boxes boxes hc hc gap gap lower lower caps caps upper upper
    lassign [dict get $boxes rdiv_rhigh_pd] x1 y1 x2 y2
    set plan [list [list XRPD rdiv_rhigh_pd [expr {-$x1}] [expr {-3.0 - $y2}]]]
    set x0 [expr {$x2 - $x1 + $gap}]
    set ylow 0.0
    foreach {name cell} $lower {
        set ylow [expr {min($ylow, -3.0 - ([lindex [dict get $boxes $cell] 3] - [lindex [dict get $boxes $cell] 1]))}]
    }
    set plan [concat $plan [row $lower $x0 -3.0 top] \
                  [row $caps [expr {$x0 + $shift_caps}] [expr {$ylow - 5.0}] top] \
                  [row $upper $shift_upper [expr {$hc + $gap}] bottom]]
    return [impkit::floorplan $plan $boxes]
}

# Route every port to the channel
proc lim::route {} {
    upvar #0 lim_fp fp lim_ports lim_ports

    # Take the reference and the dividers up
    foreach {port net how at} {A SG m4 c B VSS m4 c} { lim::pin XRPD $port $net $how $at up }
    foreach {port net} {CB CB CA CA EB EB EA TAIL B REF} { lim::pin XQ $port $net m2 c up }
    foreach {port net how at} {A EB m2 c M TAIL m2 c B VSS m4 c} { lim::pin XRE $port $net $how $at up }
    foreach {port net how at} {NC NC m2 c TOP VDD m2 c BOT VSS m4 c REF REF m4 c PC PC m4 c SHC SHC m4 c} {
        lim::pin XDIV $port $net $how $at up
    }

    # Bring the npn's substrate strip out above the cell
    lassign [impkit::at $fp $lim_ports XQ VSS] qx1 qy1 qx2 qy2
    lassign [dict get $fp XQ box] - - - qby2
    lim::draw wire m1 $qx1 [expr {$qy2 - 0.3}] $qx2 [expr {$qby2 + 1.2}]
    set qx [impkit::snap [expr {($qx1 + $qx2) / 2.0}]]
    lim::draw via 1 [expr {$qx - 0.1}] [expr {$qby2 + 0.8}] [expr {$qx + 0.1}] [expr {$qby2 + 1.0}]
    lim::drop VSS m2 $qx [expr {$qby2 + 0.9}]

    # Take the cascodes and the PMOS mirrors down
    foreach {inst d g s b iso} {XNA DA NC CA CA DA XNB DB NC CB CB DB} {
        lim::pin $inst D $d m2 c dn
        lim::pin $inst G $g m4 0.9 dn
        lim::pin $inst S $s m2 0.3 dn
        lim::pin $inst B $b ring 4.0 dn
        lim::pin $inst ISO $iso ring 7.1 dn
        lim::pin $inst VSS VSS ring 10.4 dn
    }
    foreach {inst d g s} {XPA DA DA VDD XPB DB DB VDD XPA2 PA2 DA VDD XPB2 PB2 DB VDD XPCA SG PC PA2 XPCB ND PC PB2} {
        set cell [dict get $fp $inst cell]
        lassign [dict get $lim_ports $cell B] bx1 - bx2 -
        lim::pin $inst D $d m2 c dn
        lim::pin $inst G $g m4 [expr {$cell eq "pmos_lim_casc" ? 0.52 : 2.2}] dn
        lim::pin $inst S $s m2 0.3 dn
        lim::pin $inst B $s ring [expr {$bx2 - $bx1 - 0.5}] dn
    }

    # Take the NMOS mirror down and the shunt up
    # The ISO rings of XND, XNM and XMS1 have no net in the schematic. They are tied to VSS
    # with the tub's body, so neither junction of the NBL is biased.
    # The shunt's drains and sources carry up to milliamps: each goes to its track by a stub
    # every 0.7 um (D, on Metal4 from the drain bar) or 1.0 um (S, on Metal2 from the source
    # strap), each with its own via cuts, where the other devices have one.
    foreach {inst d g s b iso} {XND ND ND VSS VSS VSS XNM SG ND VSS VSS VSS XMS1 MID SG VSSH VSS VSS XMS2 VDDH SHC MID MID VDD} {
        set cell [dict get $fp $inst cell]
        lassign [dict get $lim_ports $cell B] bx1 - bx2 -
        lassign [dict get $lim_ports $cell ISO] ix1 - ix2 -
        lassign [dict get $lim_ports $cell VSS] vx1 - vx2 -
        lassign [dict get $lim_ports $cell G] gx1 - gx2 -
        if {$inst in {XMS1 XMS2}} {
            lassign {up m4 m2} dir dhow ghow
            lassign [dict get $lim_ports $cell D] dx1 - dx2 -
            set d_at {}
            for {set a 0.4} {$a < $dx2 - $dx1 - 0.3} {set a [expr {$a + 0.7}]} { lappend d_at $a }
            # every 1.0 um along the source strap, 0.75 um clear of the gate's stub
            lassign [impkit::at $fp $lim_ports $inst S] sx1 - sx2 -
            lassign [impkit::at $fp $lim_ports $inst G] ax1 - ax2 -
            set xg [impkit::snap [expr {$ax1 + ($gx2 - $gx1 - 0.4)}]]
            set s_at {}
            for {set a 0.3} {$a < $sx2 - $sx1 - 0.25} {set a [expr {$a + 1.0}]} {
                if {abs($sx1 + $a - $xg) >= 0.75} { lappend s_at $a }
            }
        } else {
            lassign {dn m2 m4} dir dhow ghow
            set d_at c
            set s_at 0.3
        }
        foreach at $d_at { lim::pin $inst D $d $dhow $at $dir }
        lim::pin $inst G $g $ghow [expr {$gx2 - $gx1 - 0.4}] $dir
        foreach at $s_at { lim::pin $inst S $s m2 $at $dir }
        lim::pin $inst B $b ring [expr {$bx2 - $bx1 - 0.4}] $dir
        lim::pin $inst ISO $iso ring [expr {$ix2 - $ix1 - 0.6}] $dir
        lim::pin $inst VSS VSS ring [expr {$vx2 - $vx1 - 0.5}] $dir
    }

    # Take the caps up
    lim::cap_plus XCX1 VDD
    lim::cap_link XCX1 XCX2
    lim::cap_minus XCX2 SG
    lim::cap_plus XCSG SG
    lim::cap_minus XCSG VSS
    lim::cap_plus XCF1 VDD
    lim::cap_link XCF1 XCF2
    lim::cap_minus XCF2 REF
    lim::cap_plus XCRB REF
    lim::cap_minus XCRB VSS
}

# Shift the caps and the upper row until no stub meets a stub of another net
set found 0
foreach shift_caps {0.0 0.45 0.9 1.35 1.8 2.25 2.7 3.15 3.6 4.05 4.5 4.95 5.4 5.85 6.3} {
    for {set k 0} {$k < 200} {incr k} {
        set shift_upper [expr {0.45 * $k}]
        set lim_fp [lim::floorplan $shift_caps $shift_upper]
        set lim::stubs {}
        set lim::reach [dict create]
        set lim::dry 1
        lim::route
        set why [lim::check]
        if {$why eq ""} { set found 1; break }
    }
    if {$found} break
    puts "lim_rail: caps shifted by $shift_caps um: $why"
}
if {!$found} { error "lim_rail: no shift of the caps and the upper row clears the stubs" }
puts "lim_rail: caps shifted by $shift_caps um, upper row by [impkit::fmt $shift_upper] um"
set lim::stubs {}
set lim::reach [dict create]
set lim::dry 0
impkit::place $lim_fp
set fp $lim_fp
lim::route

# Draw the outer p+ ring at VSS around both rows
set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
dict for {name i} $fp {
    lassign [dict get $i box] a b c d
    set bx1 [expr {min($bx1, $a)}]; set by1 [expr {min($by1, $b)}]
    set bx2 [expr {max($bx2, $c)}]; set by2 [expr {max($by2, $d)}]
}
set ring [impkit::tap_ring p [expr {$bx1 - 3.0}] [expr {$by1 - 3.0}] [expr {$bx2 + 3.0}] [expr {$by2 + 3.0}] \
              [expr {max([impkit::tap_width], [impkit::rule TGO.f] - 2 * [impkit::rule TGO.a])}]]
lassign [dict get $ring m1] mx1 my1 mx2 my2 mw

# Draw the channel tracks, VSS out to the ring's left side
dict set lim::reach VSS [concat [dict get $lim::reach VSS] [expr {$mx1 + $mw / 2.0}]]
lassign [lim::track VSS] t1 t2
impkit::stack 1 3 [expr {$mx1 + 0.03}] [expr {$t1 + 0.05}] [expr {$mx1 + $mw - 0.03}] [expr {$t2 - 0.05}]
set pins [dict create]
foreach net $lim::nets {
    if {![dict exists $lim::reach $net]} { error "lim_rail: net $net reaches no port" }
    set xs [dict get $lim::reach $net]
    lassign [lim::track $net] t1 t2
    set r [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $t1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $t2]
    impkit::wire m3 {*}$r
    dict set pins $net $r
}

# Bring VDD and VSS out to the cell's left edge for the rectifier that places it: a via stack
# on each net's track, at the first place from the track's left end that keeps 0.5 um from every
# Metal4 stub, and a landing from there to the edge, VSS on Metal5 and VDD on TopMetal1. The
# ports are these landings, so the current of the shunt enters and leaves where the block feeds it.
# Put a via stack from Metal3 up to layer hi on a net's track at the first x of xs where its
# 1 um pad keeps 0.5 um from every Metal4 stub (of another net only, with others_only); returns
# that x, or "" where none does.
proc lim::clear_stack {net hi xs others_only} {
    variable stubs
    lassign [track $net] t1 t2
    set tc [expr {($t1 + $t2) / 2.0}]
    foreach x $xs {
        set pad [list [expr {$x - 0.5}] [expr {$tc - 0.5}] [expr {$x + 0.5}] [expr {$tc + 0.5}]]
        set clear 1
        foreach s $stubs {
            lassign $s layer sx1 sy1 sx2 sy2 snet
            if {$layer ne "m4" || ($others_only && $snet eq $net)} continue
            if {[impkit::overlaps [impkit::grow $pad 0.5] [list $sx1 $sy1 $sx2 $sy2]]} { set clear 0; break }
        }
        if {$clear} {
            impkit::stack 3 $hi {*}$pad
            return $x
        }
    }
    return ""
}
proc lim::landing {net hi track_x1 track_x2 h} {
    set xs {}
    for {set x [expr {$track_x1 + 0.6}]} {$x + 0.6 <= $track_x2} {set x [expr {$x + 0.1}]} { lappend xs $x }
    set x [clear_stack $net $hi $xs 0]
    if {$x eq ""} { error "lim_rail: no place on the $net track clears the Metal4 stubs" }
    lassign [track $net] t1 t2
    set tc [expr {($t1 + $t2) / 2.0}]
    return [list [expr {$x + 0.5}] [expr {$tc - $h / 2.0}] [expr {$tc + $h / 2.0}]]
}
magic::select top cell
set lim_x1 [lindex [magic::box values] 0]
magic::select clear
set lands [dict create]
foreach {net hi layer h} {VSS 5 m5 3.0 VDD 6 m6 2.4} {
    lassign [dict get $pins $net] tx1 - tx2 -
    lassign [lim::landing $net $hi [expr {max($tx1, $mx1 + $mw + 0.5)}] $tx2 $h] x2 y1 y2
    dict set lands $net [list $layer $lim_x1 $y1 $x2 $y2]
    impkit::wire $layer $lim_x1 $y1 $x2 $y2
}
if {[lindex [dict get $lands VSS] 3] + 1.0 > [lindex [dict get $lands VDD] 3] - 1.0} {
    error "lim_rail: the VSS landing reaches the VDD stack"
}

# Take the shunt's current on the landings' layers to the shunt: a via stack on the shunt's own
# track (VDDH, VSSH) near the shunt's terminal (XMS2's drain for VDD, XMS1's source for VSS), kept
# 0.5 um from every Metal4 stub of another net, and the landing carried on to it. Before the
# shunt had tracks of its own, its current ran along the channel's 0.5 um Metal3 tracks, 73 to 80
# Ohm from the VDD port to the upper shunt device's drains in the extracted cell.
proc lim::shunt_tap {net hi x0} {
    set xs {}
    for {set k 0} {$k < 200} {incr k} { lappend xs [expr {$x0 + ($k % 2 ? 1 : -1) * ($k / 2) * 0.1}] }
    set x [clear_stack $net $hi $xs 1]
    if {$x eq ""} { error "lim_rail: no place on the $net track near the shunt clears the Metal4 stubs" }
    return [expr {$x + 0.5}]
}
# The searches start at the middle of XMS2's drain bar and among XMS1's source stubs.
lassign [impkit::at $fp $lim_ports XMS2 D] dx1 - dx2 -
lassign [impkit::at $fp $lim_ports XMS1 S] sx1 - - -
foreach {net hi x0} [list VDD 6 [impkit::snap [expr {($dx1 + $dx2) / 2.0}]] VSS 5 [impkit::snap [expr {$sx1 + 2.8}]]] {
    lassign [dict get $pins ${net}H] - - tx2 -
    set xe [lim::shunt_tap ${net}H $hi [expr {min($x0, $tx2 - 0.6)}]]
    lassign [dict get $lands $net] layer lx1 ly1 lx2 ly2
    lassign [lim::track ${net}H] t1 t2
    set tc [expr {($t1 + $t2) / 2.0}]
    impkit::wire $layer $lx2 [expr {min($ly1, $tc - 0.5)}] [expr {max($xe, $lx2)}] [expr {max($ly2, $tc + 0.5)}]
    puts "lim_rail: $net carried on [string toupper $layer] from x [impkit::fmt $lx2] to [impkit::fmt $xe] um, onto the ${net}H track"
}

# Label the top-level ports
impkit::label VDD {*}[dict get $lands VDD] 1
impkit::label SG m3 {*}[dict get $pins SG] 2
impkit::label VSS {*}[dict get $lands VSS] 3
impkit::cell_end lim_rail build/mag
