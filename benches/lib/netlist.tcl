# SPICE netlists as signoff hands them to a command bench ($SIGNOFF_NETLIST): the schematic
# (hierarchical: the block's subcircuit and those of its primitive cells) or Magic's R-C
# extraction (one flat subcircuit with wiring R and C). The benches read it to list every
# device's terminals (stress) and to add the substrate PNP of each PMOS p+ terminal
# (architecture, section 1, Parasitic PNP). A line this reader can't place is an error, never
# skipped: a device it dropped would be a terminal no figure covers.

namespace eval netlist {
    # Kit devices by subcircuit name, in lower case as the reader keeps every name (SPICE
    # knows no case): kind and terminal names, as the kit's model files define them (sg13g2_moshv_mod.lib, capacitors_mod.lib, resistors_mod.lib, sg13g2_hbt_mod.lib).
    variable kit {
        sg13_hv_pmos {mos {d g s b}}   sg13_hv_nmos {mos {d g s b}}
        sg13_lv_pmos {mos {d g s b}}   sg13_lv_nmos {mos {d g s b}}
        cap_cmim     {mim {PLUS MINUS}} cap_rfcmim {mim {PLUS MINUS bn}}
        rhigh        {res {1 2 bn}}    rppd {res {1 2 bn}}    rsil {res {1 2 bn}}
        npn13g2      {hbt {c b e bn}}  npn13g2_5t {hbt {c b e bn t}}
        pnpmpa       {pnp {c b e}}
    }
}

# Read a netlist file: a dict of subcircuits, name -> {ports {...} devices {...}}, each device
# a dict {name kind model nodes params}. kind is a kit kind (mos mim res hbt pnp), R or C for
# an element, or inst for a call of a subcircuit of the same file.
proc netlist::read {path} {
    if {![file isfile $path]} { error "netlist: there is no file $path" }
    set f [open $path]
    set text [::read $f]
    close $f
    # join continuation lines; keep each line's number for the messages
    set lines {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trim $raw]
        if {[string index $l 0] eq "+"} {
            if {![llength $lines]} { error "netlist: $path:$n: a continuation with no line before it" }
            lset lines end 1 "[lindex $lines end 1] [string range $l 1 end]"
            continue
        }
        lappend lines [list $n $l]
    }
    set subs [dict create]
    set cur ""
    foreach nl $lines {
        lassign $nl n l
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $l]]
        set key [lindex $words 0]
        switch -glob -- $key {
            .subckt {
                if {$cur ne ""} { error "netlist: $path:$n: .subckt inside .subckt $cur" }
                set cur [lindex $words 1]
                if {$cur eq ""} { error "netlist: $path:$n: .subckt with no name" }
                set ports {}
                foreach w [lrange $words 2 end] {
                    if {[string first = $w] >= 0} break
                    lappend ports $w
                }
                dict set subs $cur [dict create ports $ports devices {}]
            }
            .ends {
                if {$cur eq ""} { error "netlist: $path:$n: .ends with no .subckt" }
                set cur ""
            }
            .end {}
            .* { error "netlist: $path:$n: a control line this reader does not take: $l" }
            default {
                if {$cur eq ""} { error "netlist: $path:$n: a device outside any .subckt: $l" }
                set d [device $words]
                if {[dict get $d nodes] eq "" } { error "netlist: $path:$n: a device with no nodes: $l" }
                set devs [dict get $subs $cur devices]
                lappend devs $d
                dict set subs $cur devices $devs
            }
        }
    }
    if {$cur ne ""} { error "netlist: $path: .subckt $cur has no .ends (cut short)" }
    if {![dict size $subs]} { error "netlist: $path: no .subckt in it" }
    # resolve each call: a subcircuit of this file, or a kit device with its terminal count
    variable kit
    dict for {s def} $subs {
        set out {}
        foreach d [dict get $def devices] {
            if {[dict get $d kind] eq "x"} {
                set m [dict get $d model]
                if {[dict exists $subs $m]} {
                    set want [llength [dict get $subs $m ports]]
                    dict set d kind inst
                } elseif {[dict exists $kit $m]} {
                    lassign [dict get $kit $m] k terms
                    set want [llength $terms]
                    dict set d kind $k
                } else {
                    error "netlist: $path: [dict get $d name] in $s calls $m, which is neither in this file nor a kit device known here"
                }
                if {[llength [dict get $d nodes]] != $want} {
                    error "netlist: $path: [dict get $d name] in $s gives [llength [dict get $d nodes]] nodes to $m, which has $want"
                }
            }
            lappend out $d
        }
        dict set subs $s devices $out
    }
    return $subs
}

# One device line, lower case, as words: {name kind model nodes params}.
proc netlist::device {words} {
    set name [lindex $words 0]
    set params [dict create]
    set pos {}
    foreach w [lrange $words 1 end] {
        if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $w -> k v]} {
            dict set params $k $v
        } elseif {[string first = $w] >= 0} {
            error "netlist: a parameter this reader can't split: $w in [join $words]"
        } else {
            if {[dict size $params]} { error "netlist: a node or model after the parameters: [join $words]" }
            lappend pos $w
        }
    }
    switch -- [string index $name 0] {
        x {
            if {[llength $pos] < 2} { error "netlist: a call with no model: [join $words]" }
            return [dict create name $name kind x model [lindex $pos end] nodes [lrange $pos 0 end-1] params $params]
        }
        r - c {
            if {[llength $pos] != 3} { error "netlist: an element that isn't two nodes and a value: [join $words]" }
            set v [value [lindex $pos 2]]
            return [dict create name $name kind [string toupper [string index $name 0]] model "" \
                        nodes [lrange $pos 0 1] params [dict create value $v]]
        }
        default { error "netlist: a device of a kind this reader does not take: [join $words]" }
    }
}

# A SPICE number with its scale suffix, as a double; anything else is an error.
proc netlist::value {s} {
    set s [string tolower $s]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $s -> num suf]} {
        error "netlist: '$s' is not a number"
    }
    set mult [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suf]
    return [expr {$num * $mult}]
}

# Every leaf device under subcircuit top, with its nodes mapped onto the caller's names: the
# ports onto ports (a list as long as top's ports), every inner node onto prefix.NAME, as
# ngspice names the nodes of an instance. Returns a list of dicts {path kind model nodes params}.
proc netlist::flatten {subs top ports prefix} {
    if {![dict exists $subs $top]} { error "netlist: no .subckt $top" }
    set def [dict get $subs $top]
    if {[llength $ports] != [llength [dict get $def ports]]} {
        error "netlist: $top has [llength [dict get $def ports]] ports, [llength $ports] given"
    }
    set map [dict create 0 0]
    foreach p [dict get $def ports] q $ports { dict set map $p $q }
    set out {}
    foreach d [dict get $def devices] {
        set nodes {}
        foreach n [dict get $d nodes] {
            if {![dict exists $map $n]} { dict set map $n $prefix.$n }
            lappend nodes [dict get $map $n]
        }
        set path $prefix.[dict get $d name]
        if {[dict get $d kind] eq "inst"} {
            lappend out {*}[flatten $subs [dict get $d model] $nodes $path]
        } else {
            lappend out [dict create path $path kind [dict get $d kind] model [dict get $d model] \
                             nodes $nodes params [dict get $d params]]
        }
    }
    return $out
}

# The junction areas (m2) and perimeters (m) of an hv or lv MOS's drain and source as the
# kit's subcircuit hands them to the PSP model: the netlist's as, ad, ps, pd when as is over
# 1e-50, else the kit's default formula from w, ng, z1, z2, wmin (sg13g2_moshv_mod.lib).
proc netlist::junctions {params} {
    set get {apply {{p k def} { expr {[dict exists $p $k] ? [netlist::value [dict get $p $k]] : $def} }}}
    set as [{*}$get $params as 0]
    if {$as > 1e-50} {
        return [list ad [{*}$get $params ad 0] pd [{*}$get $params pd 0] as $as ps [{*}$get $params ps 0]]
    }
    set w [{*}$get $params w 0.35e-6]
    set ng [{*}$get $params ng 1]
    set z1 [{*}$get $params z1 0.34e-6]
    set z2 [{*}$get $params z2 0.38e-6]
    set wf [expr {max($w / $ng, [{*}$get $params wmin 0.15e-6])}]
    if {floor(floor($ng/2.0 + 0.501)*2 + 0.001) != $ng} {
        set a [expr {$wf * ($z1 + (($ng - 1)/2.0) * $z2)}]
        set p [expr {2 * ($wf * (($ng - 1)/2.0 + 1) + $z1 + ($ng - 1)/2.0 * $z2)}]
        return [list ad $a pd $p as $a ps $p]
    }
    return [list ad [expr {$wf * $z2 / 2.0 * $ng}] pd [expr {($wf + $z2) * $ng}] \
                 as [expr {$wf * (2*$z1 + max(0, ($ng - 2)/2.0) * $z2)}] \
                 ps [expr {2 * ($wf * (2 + max($ng - 2, 0)/2.0) + 2*$z1 + max($ng - 2, 0)/2.0 * $z2)}]]
}

# The netlist text with the kit's pnpMPA added for each p+ terminal of every PMOS (drain and
# source): emitter at the terminal, base at the body, collector at node 0, the bench's VSS
# (the p-substrate), area and perimeter those of the junction the PMOS model has there. A
# terminal of zero area gets none, nor does one on its body's net (counting nodes joined by
# wiring resistors as one net): its emitter-base junction is shorted, so no bipolar current
# flows, and what stays, the nwell's reverse-biased junction to the substrate on a DC net, is
# left out (such a PNP, as added at first, left its collector node singular in ngspice for
# lim_rail's cascodes, whose bodies are on their sources). With merge, the PNPs whose emitters lie on one net and whose
# bases lie on one net, counting nodes joined by wiring resistors (R elements) as one net, are
# one instance of m copies of their mean junction: every current and charge of the kit's
# pnpMPA scales with its area or, on the collector's side, with the instance, so that is their
# parallel sum, less the wiring resistance between them. Returns {text count}, count the
# devices that the PNPs stand for; each added line names its PMOS, or its nets when merged.
proc netlist::with_pnps {path {merge 0}} {
    set subs [read $path]
    set f [open $path]
    set lines [split [::read $f] \n]
    close $f
    # collect, per subcircuit, the lines to add after its .ends is reached
    set add [dict create]
    set count 0
    dict for {s def} $subs {
        set terms {}
        set root [wiring_nets [dict get $def devices]]
        foreach d [dict get $def devices] {
            if {[dict get $d kind] ne "mos" || ![string match *_pmos [dict get $d model]]} continue
            lassign [dict get $d nodes] dn gn sn bn
            set j [junctions [dict get $d params]]
            foreach {t node a p} [list d $dn [dict get $j ad] [dict get $j pd] s $sn [dict get $j as] [dict get $j ps]] {
                if {$a <= 0} continue
                if {[net_of $root $node] eq [net_of $root $bn]} continue
                lappend terms [list [dict get $d name] $t $bn $node $a $p]
                incr count
            }
        }
        if {!$merge} {
            foreach x $terms {
                lassign $x name t bn node a p
                dict lappend add $s [format "xqsub_%s_%s 0 %s %s pnpMPA a=%.6g p=%.6g" $name $t $bn $node $a $p]
            }
            continue
        }
        set groups [dict create]
        foreach x $terms {
            lassign $x name t bn node a p
            set key [list [net_of $root $bn] [net_of $root $node]]
            if {![dict exists $groups $key]} { dict set groups $key [list $bn $node 0 0.0 0.0] }
            lassign [dict get $groups $key] b0 e0 n sa sp
            dict set groups $key [list $b0 $e0 [incr n] [expr {$sa + $a}] [expr {$sp + $p}]]
        }
        dict for {key g} $groups {
            lassign $g b0 e0 n sa sp
            dict lappend add $s [format "xqsub_%s_%s 0 %s %s pnpMPA a=%.6g p=%.6g m=%d" \
                                     [string map {. _} [lindex $key 0]] [string map {. _} [lindex $key 1]] \
                                     $b0 $e0 [expr {$sa / $n}] [expr {$sp / $n}] $n]
        }
    }
    set out {}
    set cur ""
    foreach l $lines {
        set w [string tolower [lindex [regexp -all -inline {\S+} $l] 0]]
        if {$w eq ".subckt"} { set cur [string tolower [lindex [regexp -all -inline {\S+} $l] 1]] }
        if {$w eq ".ends" && [dict exists $add $cur]} {
            lappend out "* substrate PNP of each PMOS p+ terminal (architecture, section 1), added by the bench[expr {$merge ? ", one per pair of nets" : ""}]"
            lappend out {*}[dict get $add $cur]
        }
        lappend out $l
    }
    return [list [join $out \n] $count]
}

# The nets of a subcircuit's devices with wiring resistance taken out: a dict node -> the
# node that stands for its net, nodes joined through R elements sharing one. Nodes outside
# any R element stand for themselves (net_of).
proc netlist::wiring_nets {devices} {
    set up [dict create]
    foreach d $devices {
        if {[dict get $d kind] ne "R"} continue
        lassign [dict get $d nodes] a b
        set ra [net_of $up $a]; set rb [net_of $up $b]
        if {$ra ne $rb} { dict set up [expr {$ra < $rb ? $rb : $ra}] [expr {$ra < $rb ? $ra : $rb}] }
    }
    # flatten each chain to its root
    set out [dict create]
    foreach n [dict keys $up] { dict set out $n [net_of $up $n] }
    return $out
}

# The node that stands for n's net in a map of wiring_nets (n itself when it has none).
proc netlist::net_of {up n} {
    while {[dict exists $up $n]} { set n [dict get $up $n] }
    return $n
}
