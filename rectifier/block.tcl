# Rectifier block build
# Draws one rectifier from the primitives: the cells whose C_c stands over 3.3 V at +10 dBm
# (rectifier/cc_volts.tcl) take a stack of two cmim_ccs.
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
    foreach {port idx} {RFP 1 RFN 2 VDD 3 VMID 4 VSS 5} {
        lassign [dict get $pins $port] layer rect
        impkit::label $port $layer {*}$rect $idx
    }
    impkit::cell_end $name build/mag
}
