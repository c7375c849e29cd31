# Rectifier block build
# Draws one rectifier from the primitives: the cells whose C_c stands over 3.3 V at +10 dBm
# (rectifier/cc_volts.tcl) take a stack of two cmim_ccs. lim_rail stands right of the outer
# ring, fed from the C_S halves.
source [file join [pwd] rectifier cc_volts.tcl]

proc rect_block {name body} {
    global cc_volts
    set stack {}
    dict for {c v} $cc_volts {
        lassign [impkit::cc_stack [lindex [dict get $v x] 0] [lindex [dict get $v y] 0] 3.3] - st
        if {$st} { lappend stack $c }
    }
    impkit::cell_begin $name
    set r [impkit::ddcc_block [list body $body stack $stack]]
    set pins [impkit::ddcc_route $r]
    rect_limiter $r $pins
    foreach {port idx} {RFP 1 RFN 2 VDD 3 VMID 4 VSS 5} {
        lassign [dict get $pins $port] layer rect
        impkit::label $port $layer {*}$rect $idx
    }
    impkit::cell_end $name build/mag
}

# lim_rail, instance LIM, right of the block's outer ring at a gap, with its VDD landing (TopMetal1)
# at the height of the upper C_S half's top plate and 5 um under its top. VDD: a TopMetal1 strap
# from that plate to the landing. VSS: a Metal5 strap from the lower half's bottom plate to a
# Metal5 spine in the gap, and the spine up to the landing. r is ddcc_block's placement, pins
# ddcc_route's port rectangles.
proc rect_limiter {r pins} {
    set fp [dict get $r fp]
    set ports [dict get $r ports]
    set lp [impkit::cell_ports lim_rail]
    lassign [dict get $lp _bbox] lx1 ly1 lx2 ly2
    lassign [dict get $lp VDD] vx1 vy1 vx2 vy2
    lassign [dict get $lp VSS] sx1 sy1 sx2 sy2
    lassign [lindex [dict get $pins VSS] 1] - - ring_x2 -
    lassign [impkit::at $fp $ports CS_top PLUS] px1 py1 px2 py2
    lassign [impkit::at $fp $ports CS_bot MINUS] qx1 qy1 qx2 qy2

    set gap 8.0
    set x [impkit::snap [expr {$ring_x2 + $gap - $lx1}]]
    set y [impkit::snap [expr {$py2 - 5.0 - ($vy1 + $vy2) / 2.0}]]
    if {$y + $vy1 < $py1 + 1.0} { error "rect_limiter: lim_rail's VDD landing lies under the C_S plate" }
    set lim [dict create LIM [dict create cell lim_rail x $x y $y box \
                 [list [expr {$x + $lx1}] [expr {$y + $ly1}] [expr {$x + $lx2}] [expr {$y + $ly2}]]]]
    impkit::place $lim

    # VDD on TopMetal1, from inside the plate's edge to the landing
    impkit::wire m6 [expr {$px2 - 2.0}] [expr {$y + $vy1}] [expr {$x + $vx2}] [expr {$y + $vy2}]

    # VSS on Metal5: the spine in the gap's middle, 4 um wide
    set gx1 [expr {$ring_x2 + $gap / 2.0 - 2.0}]
    set gx2 [expr {$gx1 + 4.0}]
    set yq [expr {($qy1 + $qy2) / 2.0}]
    if {$y + $sy1 < $yq + 5.0} { error "rect_limiter: lim_rail's VSS landing lies under the strap from C_S" }
    impkit::wire m5 [expr {$qx2 - 2.0}] [expr {$yq - 5.0}] $gx2 [expr {$yq + 5.0}]
    impkit::wire m5 $gx1 [expr {$yq - 5.0}] $gx2 [expr {$y + $sy2}]
    impkit::wire m5 $gx1 [expr {$y + $sy1}] [expr {$x + $sx2}] [expr {$y + $sy2}]
}
