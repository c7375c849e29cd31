# impkit: blocks of placed cells, vias and straps

# Port rectangles of a drawn cell in its own coordinates: a dict port -> {x1 y1 x2 y2}.
# The cell is read from the search path; a cell that is not there is an error naming it.
proc impkit::cell_ports {cell} {
    set path [cell_path $cell]
    set here [magic::cellname list self]
    magic::load $path
    # ports answer only once the cell is selected
    magic::select top cell
    set out [dict create]
    set i [magic::port first]
    while {$i >= 0} {
        set name [magic::port $i name]
        magic::select clear
        magic::findlabel $name
        dict set out $name [magic::box values]
        set i [magic::port $i next]
    }
    magic::select top cell
    dict set out _bbox [magic::box values]
    magic::select clear
    if {$here ne ""} { magic::load $here }
    return $out
}

# The .mag file of a cell on impkit's search path (build/mag by default).
proc impkit::cell_path {cell} {
    variable mag_dirs
    if {![info exists mag_dirs]} { set mag_dirs [list build/mag] }
    foreach d $mag_dirs {
        set f [file join $d $cell.mag]
        if {[file isfile $f]} { return [file rootname $f] }
    }
    error "impkit: the primitive cell $cell is not drawn (no $cell.mag in [join $mag_dirs {, }])"
}

# Do two boxes {x1 y1 x2 y2} overlap (touching edges do not)?
proc impkit::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 - 1e-9 && $bx1 < $ax2 - 1e-9 && $ay1 < $by2 - 1e-9 && $by1 < $ay2 - 1e-9}]
}

# Check a floorplan before anything is drawn: plan is a list of {name cell x y}, boxes a dict
# cell -> its bounding box in its own coordinates. A cell without a box is an error naming it,
# and so is a pair of instances whose boxes overlap. Returns a dict name -> {cell x y box}, the
# box in the parent's coordinates.
proc impkit::floorplan {plan boxes} {
    set out [dict create]
    foreach item $plan {
        lassign $item name cell x y
        if {![dict exists $boxes $cell]} { error "impkit::floorplan: $name names the cell $cell, which is not drawn" }
        if {[dict exists $out $name]} { error "impkit::floorplan: the instance $name is placed twice" }
        lassign [dict get $boxes $cell] x1 y1 x2 y2
        set box [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        dict for {other o} $out {
            if {[overlaps $box [dict get $o box]]} {
                error "impkit::floorplan: $name ([dict get $o cell] $other's neighbour) overlaps $other"
            }
        }
        dict set out $name [dict create cell $cell x $x y $y box $box]
    }
    return $out
}

# Place the instances of a checked floorplan in the edit cell, each cell's origin at its x y.
proc impkit::place {fp} {
    dict for {name i} $fp {
        magic::box values [fmt [dict get $i x]] [fmt [dict get $i y]] [fmt [dict get $i x]] [fmt [dict get $i y]]
        magic::getcell [cell_path [dict get $i cell]] child 0 0 parent [fmt [dict get $i x]] [fmt [dict get $i y]]
        magic::identify $name
    }
}

# A port rectangle of an instance, moved to the parent's coordinates.
proc impkit::at {fp ports inst port} {
    set i [dict get $fp $inst]
    lassign [dict get $ports [dict get $i cell] $port] x1 y1 x2 y2
    set x [dict get $i x]; set y [dict get $i y]
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# The larger of a cell's two C_c voltages, and whether it passes limit: {volts stacked}.
proc impkit::cc_stack {vx vy limit} {
    foreach v [list $vx $vy $limit] {
        if {![string is double -strict $v]} { error "impkit::cc_stack: '$v' is not a voltage" }
    }
    set v [expr {max($vx, $vy)}]
    return [list $v [expr {$v > $limit}]]
}

# The double-rail DDCC rectifier (rect_ldcf, rect_sb) from its primitive cells. Cells n1 n2 n3
# p1 p2 p3 stand in columns from left to right, the DC chain VSS -> C -> D -> VMID -> A -> B ->
# VDD running along them: in each column the NMOS pair (xpair_n_rect) and the PMOS pair
# (xpair_p_rect) side by side in the middle row, the C_c of X in the row below and that of Y in
# the row above, a cell in p's stack list taking two cmim_ccs in series for each C_c, the rest
# one cmim_cc. The C_S halves (cmim_cs) stand right of the columns, VDD-VMID above VMID-VSS.
# RFP and RFN come in on TopMetal2 buses under the lower row and over the upper one. p: body
# (ldcf: each PMOS body at its cell's L; sb: at its source), stack (cells whose C_c are
# stacked). Returns the floorplan and the top-level port rectangles.
proc impkit::ddcc_block {p} {
    set who impkit::ddcc_block
    set p [params $who {body ldcf stack {}} $p]
    set body [dict get $p body]
    if {$body ni {ldcf sb}} { error "$who: parameter body = '$body' is not ldcf or sb" }
    set cells {n1 n2 n3 p1 p2 p3}
    foreach c [dict get $p stack] {
        if {$c ni $cells} { error "$who: stack names $c, which is not a cell of the rectifier" }
    }

    # the primitives' ports and boxes
    set ports [dict create]
    set boxes [dict create]
    foreach c {xpair_n_rect xpair_p_rect cmim_cc cmim_ccs cmim_cs} {
        set pr [cell_ports $c]
        dict set boxes $c [dict get $pr _bbox]
        dict set ports $c $pr
    }
    lassign [dict get $boxes xpair_n_rect] nx1 ny1 nx2 ny2
    lassign [dict get $boxes xpair_p_rect] px1 py1 px2 py2
    lassign [dict get $boxes cmim_cc] - - ccw cch
    lassign [dict get $boxes cmim_ccs] - - csw csh
    lassign [dict get $boxes cmim_cs] - - Sw Sh

    # spacings: between the pairs of a cell, between columns, the channel on either side of
    # the pairs' row, the gap of a stack (its midpoint's link), before the C_S halves
    set g_np 2.0; set g_col 6.0; set chan 4.0; set g_stack 4.2; set g_cs 10.0
    set pairs_w [expr {($nx2 - $nx1) + $g_np + ($px2 - $px1)}]

    # rows: y0 the lower caps' top, yB the pairs' origin, y1 the upper caps' bottom
    set y0 0.0
    set yB [expr {$y0 + $chan - $ny1}]
    set y1 [expr {$yB + $ny2 + $chan}]
    set yb [expr {$y0 - $csh}]
    set yt [expr {$y1 + $csh}]

    # columns
    set plan {}
    set col [dict create]
    set x 0.0
    foreach c $cells {
        set st [expr {$c in [dict get $p stack]}]
        set capw [expr {$st ? 2 * $csw + $g_stack : $ccw}]
        set w [expr {max($pairs_w, $capw)}]
        set xn [snap [expr {$x + ($w - $pairs_w) / 2.0 - $nx1}]]
        set xp [snap [expr {$xn + $nx2 + $g_np - $px1}]]
        set xa [snap [expr {$x + ($w - $capw) / 2.0}]]
        lappend plan [list MN_$c xpair_n_rect $xn $yB] [list MP_$c xpair_p_rect $xp $yB]
        if {$st} {
            set xb [expr {$xa + $csw + $g_stack}]
            lappend plan [list CXA_$c cmim_ccs $xa [expr {$y0 - $csh}]] [list CXB_$c cmim_ccs $xb [expr {$y0 - $csh}]] \
                [list CYA_$c cmim_ccs $xa $y1] [list CYB_$c cmim_ccs $xb $y1]
        } else {
            lappend plan [list CX_$c cmim_cc $xa [expr {$y0 - $cch}]] [list CY_$c cmim_cc $xa $y1]
        }
        dict set col $c [dict create x $x w $w xn $xn xp $xp xa $xa st $st]
        set x [expr {$x + $w + $g_col}]
    }
    set xs [snap [expr {$x - $g_col + $g_cs}]]
    set ycb [expr {$y0 - $Sh}]
    set yct [expr {$y0 + $g_stack}]
    lappend plan [list CS_bot cmim_cs $xs $ycb] [list CS_top cmim_cs $xs $yct]
    set fp [floorplan $plan $boxes]
    place $fp
    set r [dict create fp $fp]
    foreach {k v} [list ports $ports col $col yB $yB y0 $y0 y1 $y1 yb $yb yt $yt xs $xs ycb $ycb yct $yct \
                       body $body cells $cells] { dict set r $k $v }
    return $r
}

# The wiring of ddcc_block's placement r: the two RF buses and the C_c feeds, the X and Y
# trunks, the DC chain along the pairs' sources, the bodies, the C_S halves, the outer p+ ring
# at VSS. Returns the port rectangles {name {layer rect}} for the top cell's labels.
proc impkit::ddcc_route {r} {
    dict with r {}
    set at [list apply {{fp ports inst port} { impkit::at $fp $ports $inst $port }} $fp $ports]
    set box [list apply {{fp inst} { dict get $fp $inst box }} $fp]
    set ny [lindex [dict get $ports xpair_n_rect S] 1]
    set ys1 [expr {$yB + $ny}]
    set ys2 [expr {$ys1 + ([lindex [dict get $ports xpair_n_rect S] 3] - $ny)}]
    set yL [expr {$yB + 1.0}]
    set yV [expr {$yB + 7.0}]
    set yM [expr {$yB + 9.5}]
    set xlast [expr {[dict get $col p3 x] + [dict get $col p3 w]}]
    set xfirst [dict get $col n1 x]

    # C_c feeds: X and Y trunks on Metal3 beside the pairs, each cap's TopMetal1 brought to them
    foreach c $cells {
        set st [dict get $col $c st]
        foreach side {X Y} {
            set cap [expr {$st ? "C${side}A_$c" : "C${side}_$c"}]
            lassign [{*}$at $cap PLUS] hx1 hy1 hx2 hy2
            set xc [snap [expr {($hx1 + $hx2) / 2.0}]]
            if {$side eq "X"} {
                set t1 [expr {$y0 + 1.0}]; set t2 [expr {$y0 + 2.2}]
                wire m6 [expr {$xc - 0.92}] [expr {$hy2 - 0.5}] [expr {$xc + 0.92}] [expr {$t2 + 0.32}]
            } else {
                set t1 [expr {$y1 - 2.2}]; set t2 [expr {$y1 - 1.0}]
                wire m6 [expr {$xc - 0.92}] [expr {$t1 - 0.32}] [expr {$xc + 0.92}] [expr {$hy1 + 0.5}]
            }
            stack 3 6 [expr {$xc - 0.6}] $t1 [expr {$xc + 0.6}] $t2
            set xs_all [list [expr {$xc - 0.65}] [expr {$xc + 0.65}]]
            foreach inst [list MN_$c MP_$c] {
                lassign [{*}$at $inst [expr {$side eq "X" ? "XA" : "XB"}]] bx1 by1 bx2 by2
                foreach xe [list [expr {$bx1 + 0.4}] [expr {($bx1 + $bx2) / 2.0}] [expr {$bx2 - 0.4}]] {
                    set xe [snap $xe]
                    if {$side eq "X"} {
                        via 1 [expr {$xe - 0.15}] [expr {$by1 - 0.16}] [expr {$xe + 0.15}] [expr {$by2 - 0.05}]
                        wire m2 [expr {$xe - 0.2}] [expr {$t1 + 0.15}] [expr {$xe + 0.2}] [expr {$by2 - 0.05}]
                    } else {
                        via 1 [expr {$xe - 0.15}] [expr {$by1 + 0.05}] [expr {$xe + 0.15}] [expr {$by2 + 0.16}]
                        wire m2 [expr {$xe - 0.2}] [expr {$by1 + 0.05}] [expr {$xe + 0.2}] [expr {$t2 - 0.15}]
                    }
                    via 2 [expr {$xe - 0.2}] [expr {$t1 + 0.2}] [expr {$xe + 0.2}] [expr {$t2 - 0.2}]
                    lappend xs_all [expr {$xe - 0.25}] [expr {$xe + 0.25}]
                }
            }
            wire m3 [tcl::mathfunc::min {*}$xs_all] $t1 [tcl::mathfunc::max {*}$xs_all] $t2
            # the trunk's net named as in the schematic, so that a fault's extraction keeps it
            label ${side}_$c m3 [expr {$xc - 0.3}] $t1 [expr {$xc + 0.3}] $t2
        }

        # a stack's midpoint: the outer unit's TopMetal1 onto the inner unit's Metal5
        if {$st} {
            foreach side {X Y} {
                lassign [{*}$box C${side}A_$c] ax1 ay1 ax2 ay2
                lassign [{*}$box C${side}B_$c] bx1 - - -
                wire m5 $ax2 [expr {$ay1 + 2.0}] [expr {$ax2 + 3.4}] [expr {$ay2 - 2.0}]
                wire m6 [expr {$ax2 + 1.05}] [expr {$ay1 + 2.0}] [expr {$bx1 + 1.1}] [expr {$ay2 - 2.0}]
                via 5 [expr {$ax2 + 1.37}] [expr {$ay1 + 2.32}] [expr {$ax2 + 3.3}] [expr {$ay2 - 2.32}]
            }
        }

        # RF landings: each driven unit's Metal5 down (up) to its bus
        set cx [expr {$st ? "CXB_$c" : "CX_$c"}]
        set cy [expr {$st ? "CYB_$c" : "CY_$c"}]
        lassign [{*}$box $cx] x1 ly1 x2 ly2
        wire m5 $x1 [expr {$yb - 5.0}] $x2 [expr {$ly1 + 0.5}]
        via 5 [expr {$x1 + 1.32}] [expr {$yb - 4.68}] [expr {$x2 - 1.32}] [expr {$yb - 2.32}]
        via 6 [expr {$x1 + 1.0}] [expr {$yb - 5.0}] [expr {$x2 - 1.0}] [expr {$yb - 2.0}]
        lassign [{*}$box $cy] x1 ly1 x2 ly2
        wire m5 $x1 [expr {$ly2 - 0.5}] $x2 [expr {$yt + 5.0}]
        via 5 [expr {$x1 + 1.32}] [expr {$yt + 2.32}] [expr {$x2 - 1.32}] [expr {$yt + 4.68}]
        via 6 [expr {$x1 + 1.0}] [expr {$yt + 2.0}] [expr {$x2 - 1.0}] [expr {$yt + 5.0}]
    }
    set rfp [list $xfirst [expr {$yb - 8.0}] $xlast [expr {$yb - 2.0}]]
    set rfn [list $xfirst [expr {$yt + 2.0}] $xlast [expr {$yt + 8.0}]]
    wire m7 {*}$rfp
    wire m7 {*}$rfn

    # the outer p+ ring at VSS, around everything
    set gx1 [expr {$xfirst - 3.0}]; set gy1 [expr {$yb - 10.0}]
    set gx2 [expr {$xs + [lindex [dict get $ports cmim_cs _bbox] 2] + 3.0}]; set gy2 [expr {$yt + 10.0}]
    set ring [tap_ring p $gx1 $gy1 $gx2 $gy2 [expr {max([tap_width], [rule TGO.f] - 2 * [rule TGO.a])}]]
    lassign [dict get $ring m1] mx1 my1 mx2 my2 mw

    # DC chain along the sources: VSS ring -> n1 ... p3 -> VDD, bodies and tubs on the way
    set xprev [expr {$mx1 + $mw}]
    via 1 [expr {$mx1 - 0.25}] [expr {$ys1 + 0.2}] [expr {$mx1 + $mw - 0.05}] [expr {$ys2 - 0.2}]
    foreach c $cells {
        lassign [{*}$at MN_$c S] sx1 - sx2 -
        wire m2 [expr {$xprev - 0.1}] $ys1 [expr {$sx1 + 0.1}] $ys2
        set inner [dict get {n1 "" n2 C n3 D p1 "" p2 A p3 B} $c]
        if {$inner ne ""} { label $inner m2 [expr {$sx1 - 1.0}] $ys1 [expr {$sx1 - 0.5}] $ys2 }
        lassign [{*}$at MN_$c B] bx1 by1 bx2 by2
        set w [expr {$by2 - $by1}]
        via 1 [expr {$bx1 - 0.25}] [expr {$ys1 + 0.2}] [expr {$bx1 + $w - 0.05}] [expr {$ys2 - 0.2}]
        lassign [{*}$at MN_$c ISO] ix1 - ix2 -
        lassign [{*}$at MP_$c S] qx1 - qx2 -
        via 1 [expr {$ix2 - $w + 0.05}] [expr {$ys1 + 0.2}] [expr {$ix2 + 0.25}] [expr {$ys2 - 0.2}]
        wire m2 [expr {$ix2 - $w}] $ys1 [expr {$qx1 + 0.1}] $ys2
        lassign [{*}$at MP_$c B] px1 - px2 -
        if {$body eq "sb"} {
            via 1 [expr {$px1 - 0.25}] [expr {$ys1 + 0.2}] [expr {$px1 + $w - 0.05}] [expr {$ys2 - 0.2}]
        } else {
            stack 1 3 [expr {$bx2 - $w + 0.05}] [expr {$yL - 0.3}] [expr {$bx2 + 0.25}] [expr {$yL + 0.3}]
            stack 1 3 [expr {$px1 - 0.25}] [expr {$yL - 0.3}] [expr {$px1 + $w - 0.05}] [expr {$yL + 0.3}]
            wire m3 [expr {$bx2 - $w}] [expr {$yL - 0.35}] [expr {$px1 + $w}] [expr {$yL + 0.35}]
        }
        lassign [{*}$at MN_$c VSS] vx1 - - -
        stack 1 3 [expr {$vx1 - 0.25}] [expr {$yV - 0.3}] [expr {$vx1 + $w - 0.05}] [expr {$yV + 0.3}]
        set xprev $qx2

        # VMID leaves the chain between n3 and p1 for C_S
        if {$c eq "n3"} {
            set xj [snap [expr {($qx2 + [lindex [{*}$box MN_p1] 0]) / 2.0 + 1.5}]]
            wire m2 [expr {$xj - 0.3}] $ys1 [expr {$xj + 0.3}] [expr {$yM + 0.35}]
            stack 2 4 [expr {$xj - 0.3}] [expr {$yM - 0.3}] [expr {$xj + 0.3}] [expr {$yM + 0.3}]
            set vmid [list [expr {$xj - 0.35}] [expr {$yM - 0.35}] [expr {$xs - 1.7}] [expr {$yM + 0.35}]]
            wire m4 {*}$vmid
        }
    }

    # VDD: the chain's end up to the upper C_S half's TopMetal1
    wire m2 [expr {$xprev - 0.1}] $ys1 [expr {$xs - 3.6}] $ys2
    set vdd [list [expr {$xprev + 0.5}] $ys1 [expr {$xs - 6.5}] $ys2]
    wire m6 [expr {$xs - 6.3}] [expr {$ys1 - 1.2}] [expr {$xs + 1.2}] [expr {$ys2 + 1.2}]
    stack 2 6 [expr {$xs - 5.98}] [expr {$ys1 - 0.5}] [expr {$xs - 3.6}] [expr {$ys2 + 0.5}]

    # VMID: the upper half's Metal5 out to the Metal4 line; the lower half's TopMetal1 onto it
    wire m5 [expr {$xs - 2.6}] [expr {$yM - 0.9}] [expr {$xs + 0.5}] [expr {$yM + 0.9}]
    via 4 [expr {$xs - 2.3}] [expr {$yM - 0.3}] [expr {$xs - 1.5}] [expr {$yM + 0.3}]
    lassign [dict get $ports cmim_cs _bbox] - - Sw Sh
    wire m5 [expr {$xs + 2.0}] [expr {$y0 + 0.8}] [expr {$xs + $Sw - 2.0}] [expr {$yct + 0.5}]
    wire m6 [expr {$xs + 2.0}] [expr {$y0 - 1.1}] [expr {$xs + $Sw - 2.0}] [expr {$y0 + 3.12}]
    via 5 [expr {$xs + 2.32}] [expr {$y0 + 0.85}] [expr {$xs + $Sw - 2.32}] [expr {$y0 + 2.8}]

    # VSS: a Metal3 line over the pairs, every NMOS tub's substrate ring onto it, the outer
    # ring at its left end and the lower half's Metal5 down a spine at its right end
    wire m3 [expr {$mx1}] [expr {$yV - 0.4}] [expr {$xs - 0.6}] [expr {$yV + 0.4}]
    stack 1 3 [expr {$mx1 - 0.25}] [expr {$yV - 0.3}] [expr {$mx1 + $mw - 0.05}] [expr {$yV + 0.3}]
    wire m3 [expr {$xs - 1.6}] [expr {$ycb + 18.0}] [expr {$xs - 0.6}] [expr {$yV + 0.4}]
    wire m5 [expr {$xs - 3.0}] [expr {$ycb + 15.0}] [expr {$xs + 0.5}] [expr {$ycb + 25.0}]
    stack 3 5 [expr {$xs - 1.6}] [expr {$ycb + 18.5}] [expr {$xs - 0.6}] [expr {$ycb + 21.5}]

    return [dict create RFP [list m7 $rfp] RFN [list m7 $rfn] VDD [list m2 $vdd] VMID [list m4 $vmid] \
                VSS [list m1 [list $mx1 $my1 $mx2 [expr {$my1 + $mw}]]]]
}
