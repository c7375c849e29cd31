# impkit ring-closure check of NBL-isolated tubs, on drawn Magic cells:
#   tclsh impkit/isoring.tcl build/mag/CELL.mag ...
# For every NBL region (dnwell) of each cell it proves two things from the drawn shapes:
#  1. closed: the nwell over the region leaves no path in the plane from any NBL point not
#     under nwell to a point outside the NBL, so the isolated pwell meets the p-substrate only
#     through the NBL-nwell junction. The plane is cut at every rectangle edge and walked in 8
#     directions, so a gap of one grid step, or two nwell shapes that meet at a corner only,
#     is an opening.
#  2. tied to one net: the n+ taps on that nwell carry contacts, and the taps, their contacts
#     and the Metal1 on them join into one piece that carries exactly one label.
# Magic's extraction can't see an open ring: the nwell pieces join through the NBL, so the
# extracted ISO net looks the same either way. That is why this check reads the geometry.
# It prints one line per NBL region and exits 1 on an open ring, a ring tied to no net or to
# more than one, and on anything it can't read (a missing or garbled file, another kit, a
# hierarchical cell, an unknown section): a check that can't run never passes.
# Sourced with ::isoring_library set, it defines the procedures only (for the tests).

namespace eval isoring {
    # Magic types of each role in the kit's tech file (ihp-sg13g2.tech, the "types" section).
    variable nbl   {dnwell}
    variable well  {nwell}
    variable ntap  {nsubdiff hvnsubdiff ntapdiff hvntapdiff}
    variable ncont {nsubdiffcont hvnsubdiffcont ntapdiffcont hvntapdiffcont}
    variable metal {metal1}
    # Sections of a flat cell that carry no shape of interest but are known.
    variable known {checkpaint properties labels end}
    # Internal units per micron: "magscale 1 2" on ihp-sg13g2 is 5 nm a unit.
    variable lambda_um {ihp-sg13g2 0.01}
}

# Read a .mag file: a dict with cell, tech, scale (um a unit), rects {type {x1 y1 x2 y2 ...}},
# labels {name layer x1 y1 x2 y2 ...}. Errors name the file and the line.
proc isoring::read_mag {path} {
    variable lambda_um
    variable known
    if {![file isfile $path]} { error "isoring: there is no file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "isoring: $path: not a Magic layout (the first line is not 'magic')"
    }
    set cell [file rootname [file tail $path]]
    set tech ""; set a 1; set b 1
    set rects [dict create]; set labels {}
    set section ""; set ended 0; set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || $n == 1} continue
        if {$ended} { error "isoring: $path:$n: text after << end >>" }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} { set ended 1 }
            continue
        }
        set w [lindex $line 0]
        switch -- $w {
            tech { set tech [lindex $line 1] }
            magscale {
                lassign [lrange $line 1 2] a b
                if {![string is integer -strict $a] || ![string is integer -strict $b] || $a <= 0 || $b <= 0} {
                    error "isoring: $path:$n: garbled magscale: $line"
                }
            }
            timestamp - port - string - flabel {
                if {$w eq "flabel"} { error "isoring: $path:$n: flabel is not read here: $line" }
            }
            use - array - transform - box {
                error "isoring: $path:$n: the cell is hierarchical ($w); the check reads flat cells only"
            }
            rect {
                if {$section eq "" || $section eq "labels"} {
                    error "isoring: $path:$n: a rect outside a layer section"
                }
                set xy [lrange $line 1 end]
                if {[llength $xy] != 4} { error "isoring: $path:$n: garbled rect: $line" }
                foreach v $xy {
                    if {![string is integer -strict $v]} { error "isoring: $path:$n: garbled rect: $line" }
                }
                lassign $xy x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} { error "isoring: $path:$n: empty rect: $line" }
                if {$section ni $known} { dict lappend rects $section $xy }
            }
            rlabel {
                if {$section ne "labels"} { error "isoring: $path:$n: a label outside << labels >>" }
                if {[llength $line] != 8} { error "isoring: $path:$n: garbled rlabel: $line" }
                lassign $line - layer x1 y1 x2 y2 - name
                foreach v [list $x1 $y1 $x2 $y2] {
                    if {![string is integer -strict $v]} { error "isoring: $path:$n: garbled rlabel: $line" }
                }
                lappend labels [list $name $layer $x1 $y1 $x2 $y2]
            }
            default { error "isoring: $path:$n: unparsed line: $line" }
        }
    }
    if {!$ended} { error "isoring: $path: no << end >> (cut short)" }
    if {$tech eq ""} { error "isoring: $path: no tech line" }
    if {![dict exists $lambda_um $tech]} {
        error "isoring: $path: tech $tech is not a kit this check knows ([dict keys $lambda_um])"
    }
    set scale [expr {[dict get $lambda_um $tech] * double($a) / $b}]
    return [dict create cell $cell tech $tech scale $scale rects $rects labels $labels]
}

# All rectangles of the given types, as a flat list of {x1 y1 x2 y2}.
proc isoring::of {mag types} {
    set out {}
    foreach t $types {
        if {[dict exists $mag rects $t]} { lappend out {*}[dict get $mag rects $t] }
    }
    return $out
}

# Two rectangles touch when they overlap or share an edge of positive length.
proc isoring::touch {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    set ox [expr {min($a2, $c2) - max($a1, $c1)}]
    set oy [expr {min($b2, $d2) - max($b1, $d1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# Two rectangles overlap with positive area.
proc isoring::overlap {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    return [expr {min($a2, $c2) > max($a1, $c1) && min($b2, $d2) > max($b1, $d1)}]
}

# Groups of touching rectangles: a list of lists of indices into rs.
proc isoring::groups {rs} {
    set n [llength $rs]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rs $i] [lindex $rs $j]]} {
                set pi [root parent $i]; set pj [root parent $j]
                if {$pi != $pj} { lset parent $pi $pj }
            }
        }
    }
    set g [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend g [root parent $i] $i }
    return [dict values $g]
}

proc isoring::root {pvar i} {
    upvar 1 $pvar parent
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}

# Is the point (x, y) inside any rectangle of rs (half-open, as cell centres are)?
proc isoring::inside {rs x y} {
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} { return 1 }
    }
    return 0
}

# Closure of one NBL region: returns "" when closed, else the point {x y} where a walk from the
# substrate first crosses into NBL that no nwell covers.
proc isoring::opening {nblrs wellrs} {
    # cut lines: every edge of the region and of the nwell, and a frame one unit beyond
    set xs {}; set ys {}
    foreach r [concat $nblrs $wellrs] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    # cell state: 0 substrate outside the NBL, 1 NBL not under nwell, 2 nwell
    set state {}
    for {set j 0} {$j < $ny} {incr j} {
        set row {}
        set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j+1}]]) / 2.0}]
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i+1}]]) / 2.0}]
            if {[inside $wellrs $cx $cy]} {
                lappend row 2
            } elseif {[inside $nblrs $cx $cy]} {
                lappend row 1
            } else {
                lappend row 0
            }
        }
        lappend state $row
    }
    # walk from the frame's corner (always substrate) through every cell not under nwell
    set seen [dict create 0,0 1]
    set todo {{0 0}}
    while {[llength $todo]} {
        set todo [lassign $todo cur]
        lassign $cur i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]; set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [dict exists $seen $a,$b]} continue
            set s [lindex $state $b $a]
            if {$s == 2} continue
            if {$s == 1} {
                # where the walk crosses the NBL's edge: the shared side's middle, or the
                # shared corner of a diagonal step
                set x [expr {$di ? [lindex $xs [expr {max($i, $a)}]] : ([lindex $xs $a] + [lindex $xs [expr {$a+1}]]) / 2.0}]
                set y [expr {$dj ? [lindex $ys [expr {max($j, $b)}]] : ([lindex $ys $b] + [lindex $ys [expr {$b+1}]]) / 2.0}]
                return [list $x $y]
            }
            dict set seen $a,$b 1
            lappend todo [list $a $b]
        }
    }
    return ""
}

# Check one read cell. Returns a list of {ok text} lines, one for each NBL region.
proc isoring::check_mag {mag} {
    variable nbl; variable well; variable ntap; variable ncont; variable metal
    set u [dict get $mag scale]
    set cell [dict get $mag cell]
    set nblall [of $mag $nbl]
    set wellall [of $mag $well]
    set out {}
    set k 0
    foreach g [groups $nblall] {
        incr k
        set region [lmap i $g { lindex $nblall $i }]
        set where [format "%s NBL region %d" $cell $k]
        set o [opening $region $wellall]
        if {$o ne ""} {
            lassign $o x y
            lappend out [list 0 [format "%s: the nwell ring is open: the isolated pwell is open to the substrate at (%.3f, %.3f) um" \
                                     $where [expr {$x * $u}] [expr {$y * $u}]]]
            continue
        }
        # the ring's nwell: every nwell shape that overlaps the region
        set ring {}
        foreach r $wellall { if {[inside_any $region $r]} { lappend ring $r } }
        set conts {}
        foreach c [of $mag $ncont] { if {[inside_any $ring $c]} { lappend conts $c } }
        if {![llength $conts]} {
            lappend out [list 0 "$where: the nwell ring carries no n+ tap contact, so it is tied to no net"]
            continue
        }
        # one piece of taps, contacts and Metal1 must hold every contact of the ring
        set pieces [concat $conts [of $mag $ntap] [of $mag $metal]]
        set nc [llength $conts]
        set holding {}
        foreach grp [groups $pieces] {
            foreach i $grp { if {$i < $nc} { lappend holding $grp; break } }
        }
        if {[llength $holding] != 1} {
            lappend out [list 0 "$where: the ring's tap contacts fall into [llength $holding] unjoined pieces, not one net"]
            continue
        }
        set piece [lmap i [lindex $holding 0] { lindex $pieces $i }]
        set names {}
        foreach l [dict get $mag labels] {
            lassign $l name layer x1 y1 x2 y2
            if {$layer ni $metal} continue
            foreach r $piece {
                if {[touch $r [list $x1 $y1 $x2 $y2]] || [overlap $r [list $x1 $y1 $x2 $y2]]} {
                    lappend names $name; break
                }
            }
        }
        set names [lsort -unique $names]
        if {[llength $names] != 1} {
            set what [expr {[llength $names] ? "the nets [join $names {, }]" : "no labelled net"}]
            lappend out [list 0 "$where: the ring's taps are tied to $what, not to one net"]
            continue
        }
        lappend out [list 1 "$where: closed nwell ring, [llength $conts] tap contact shapes on net [lindex $names 0]"]
    }
    if {![llength $out]} {
        lappend out [list 1 "$cell: no NBL region"]
    }
    return $out
}

# Does rectangle c lie at least partly on any rectangle of rs?
proc isoring::inside_any {rs c} {
    foreach r $rs { if {[overlap $r $c]} { return 1 } }
    return 0
}

# The command: check each file, print a line each region, exit 1 on any failure.
proc isoring::main {files} {
    if {![llength $files]} {
        puts stderr "isoring: no cell given (usage: tclsh impkit/isoring.tcl CELL.mag ...)"
        return 1
    }
    set bad 0
    foreach f $files {
        if {[catch {check_mag [read_mag $f]} lines]} {
            puts "FAIL $lines"
            incr bad
            continue
        }
        foreach l $lines {
            lassign $l ok text
            puts "[expr {$ok ? "ok  " : "FAIL"}] $text"
            if {!$ok} { incr bad }
        }
    }
    puts [expr {$bad ? "isoring: $bad failed" : "isoring: every NBL region is closed and tied to one net"}]
    return [expr {$bad ? 1 : 0}]
}

if {![info exists ::isoring_library]} {
    exit [isoring::main $argv]
}
