# impkit: resistor dividers of equal poly segments (the kit's rppd or rhigh, straight bars).
#
# n segments stand side by side along x at one pitch, each a straight body (b=0, no bend)
# with a contact head at each end, its contacts square ones and no contact bar (the kit
# generator's 'bar 0': a ContBar there fails CntB.h1); a dummy segment at each end of the row
# gives the outer segments the same neighbours as the inner ones. Metal1 bars join the
# segments in series, top and bottom in turn, so every junction of the chain is a bar that a
# cell can label as a port.
# The dummy beside segment 1 has both ends tied to the chain's low end (node 0), the dummy
# beside segment n both ends to its high end (node n): each is shorted and carries no
# current, and no extra wire crosses the row.
#
# Magic writes an rppd or rhigh into GDS without its EXTBlock (111/0), and an rhigh without
# its nSD (7/0); without them the kit's deck and the extraction of the GDS see no resistor
# (signoff's notes on drawn layouts). res_marks writes those two layers into a small GDS cell
# of their own and places it read-only ('gds readonly true'), so Magic copies it into every
# GDS it writes of the cell.

namespace eval impkit {
    # Kit Magic type of each resistor body, and the rules that bound it, by the kit's names:
    # body width, SalBlock length (the body's), SalBlock space to Cont (a fixed space, min
    # and max), pSD (and, for rhigh, nSD) enclosure of the poly, EXTBlock enclosure of it.
    variable restypes {
        rhigh {body xpolyres width Rhi.a length Rhi.f cont Rhi.d sd Rhi.c ext Rhi.e nsd 1}
        rppd  {body ppolyres width Rppd.a length Rppd.e cont Rppd.c sd Rppd.b ext Rppd.d nsd 0}
    }
}

# Geometry of one segment column of width w, from rules alone: the head (poly beyond the body
# to its contacts and past them by Cnt.d), the contacts across the width (Cnt.a at Cnt.b, kept
# Cnt.d inside the poly), and the Metal1 pad over them (M1.c1 all round).
proc impkit::res_geom {type w} {
    variable restypes
    set t [dict get $restypes $type]
    set ca [rule Cnt.a]; set cb [rule Cnt.b]; set cd [rule Cnt.d]; set e1 [rule M1.c1]
    set gap [rule [dict get $t cont]]
    set nc [expr {max(1, int(floor(($w - 2*$cd + $cb) / ($ca + $cb) + 1e-9)))}]
    set span [expr {$nc*$ca + ($nc - 1)*$cb}]
    set off [snap [expr {($w - $span) / 2.0}] -1]
    return [dict create nc $nc off $off span $span gap $gap \
                head [expr {$gap + $ca + $cd}] padh [expr {$ca + 2*$e1}] e1 $e1]
}

# Parameters of a divider, checked: type (rhigh|rppd), w and l of each segment's body in um,
# n segments in series, space between the poly of neighbouring columns.
proc impkit::rdiv_check {who p} {
    variable restypes
    set p [params $who {type rhigh w 0.50 l 10.0 n 2 space 0.48} $p]
    set type [dict get $p type]
    if {![dict exists $restypes $type]} {
        error "$who: parameter type = '$type' is not rhigh or rppd"
    }
    set t [dict get $restypes $type]
    need_len $who $p w [dict get $t width]
    need_len $who $p l [dict get $t length]
    need_count $who $p n 2 " (a divider has two segments or more)"
    # a neighbour's contact head faces the body across the space: SalBlock extends Sal.c
    # over the body and must keep Sal.d from that unrelated poly
    need_len $who $p space Sal.c+Sal.d [expr {[rule Sal.c] + [rule Sal.d]}]
    # the implants of neighbours (each Rhi.c or Rppd.b round the poly) must merge into one
    # region, which the EXTBlock and nSD of res_marks copy; a gap under pSD.b between them
    # would be a notch of the kit's deck (pSD.b, EXTB.b)
    set smax [expr {2*[rule [dict get $t sd]] + [rule pSD.b] - [rule grid]}]
    if {[dict get $p space] > $smax + 1e-9} {
        error "$who: parameter space = [dict get $p space] is over [fmt $smax] um: the neighbours'\
               implants would stand apart by pSD.b ([rule pSD.b] um) or less"
    }
    return $p
}

# Draw a divider with its lower left body corner at the origin. Returns a dict: node k (0 to
# n) is the Metal1 bar of the chain's k-th junction counted from the low end ({x1 y1 x2 y2}),
# marks the box that res_marks covers, box the outer extent, and the checked parameters.
proc impkit::rdiv {p} {
    variable restypes
    set who impkit::rdiv
    set p [rdiv_check $who $p]
    dict with p {}
    set t [dict get $restypes $type]
    set g [res_geom $type $w]
    set ca [rule Cnt.a]; set cb [rule Cnt.b]
    set head [dict get $g head]; set gap [dict get $g gap]
    set off [dict get $g off]; set span [dict get $g span]; set e1 [dict get $g e1]
    set pitch [expr {$w + $space}]
    # y of each end's contacts, and of its Metal1 pad
    set ylo [expr {-$gap - $ca}]
    set yhi [expr {$l + $gap}]
    set pad [dict create bot [list [expr {$ylo - $e1}] [expr {$ylo + $ca + $e1}]] \
                         top [list [expr {$yhi - $e1}] [expr {$yhi + $ca + $e1}]]]

    # columns 0 and n+1 are the dummies, 1 to n the segments from the low end up
    for {set i 0} {$i <= $n + 1} {incr i} {
        set x [expr {$i * $pitch}]
        paint poly $x -$head [expr {$x + $w}] 0
        paint poly $x $l [expr {$x + $w}] [expr {$l + $head}]
        paint [dict get $t body] $x 0 [expr {$x + $w}] $l
        for {set c 0} {$c < [dict get $g nc]} {incr c} {
            set cx [expr {$x + $off + $c*($ca + $cb)}]
            paint pc $cx $ylo [expr {$cx + $ca}] [expr {$ylo + $ca}]
            paint pc $cx $yhi [expr {$cx + $ca}] [expr {$yhi + $ca}]
        }
    }
    # Metal1 pad span of column i
    set px1 [expr {$off - $e1}]
    set px2 [expr {$off + $span + $e1}]

    # junction k joins segment k and k+1: at the top when k is odd, at the bottom when even;
    # the free ends (k = 0 and k = n) join their dummies on their own side
    set nodes [dict create]
    for {set k 0} {$k <= $n} {incr k} {
        set side [expr {$k % 2 ? "top" : "bot"}]
        if {$k == $n} { set side [expr {$n % 2 ? "top" : "bot"}] }
        lassign [dict get $pad $side] y1 y2
        set xa [expr {$k * $pitch + $px1}]
        set xb [expr {($k + 1) * $pitch + $px2}]
        paint m1 $xa $y1 $xb $y2
        dict set nodes $k [list $xa $y1 $xb $y2]
    }
    # each dummy's Metal1 runs its whole length, so both its ends are on its bar's net
    foreach i [list 0 [expr {$n + 1}]] {
        set x [expr {$i * $pitch}]
        paint m1 [expr {$x + $px1}] [lindex [dict get $pad bot] 0] \
                 [expr {$x + $px2}] [lindex [dict get $pad top] 1]
    }

    set xr [expr {($n + 1) * $pitch + $w}]
    set sd [rule [dict get $t sd]]; set ext [rule [dict get $t ext]]
    set en [expr {max($sd, $ext)}]
    set marks [list [expr {-$en}] [expr {-$head - $en}] [expr {$xr + $en}] [expr {$l + $head + $en}]]
    return [dict create nodes $nodes marks $marks params $p \
                box [list [expr {min(0, $px1)}] [expr {-$head}] [expr {$xr - $w + $px2}] [expr {$l + $head}]]]
}

# --- the layers Magic leaves out: a read-only GDS cell of EXTBlock (and nSD for rhigh) ---

# One GDS record: its type word and its data.
proc impkit::gds_rec {type {data ""}} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format Su $type]$data
}

# A GDS 8-byte real: sign, base-16 exponent in excess 64, 56-bit fraction.
proc impkit::gds_real {v} {
    if {$v == 0} { return [binary format W 0] }
    set s [expr {$v < 0 ? 1 : 0}]
    set v [expr {abs($v)}]
    set e 64
    while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
    set m [expr {wide(round($v * 2.0**56))}]
    return [binary format W [expr {($s << 63) | ($e << 56) | $m}]]
}

# An ASCII GDS string, padded to an even length.
proc impkit::gds_str {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

# Write a GDS file holding one cell of rectangles, each {layer datatype x1 y1 x2 y2} in um
# on the 5 nm grid; the database unit is 1 nm. The dates are fixed so a rebuild is the same.
proc impkit::gds_write {file cell rects} {
    set date [binary format S12 {100 1 1 0 0 0 100 1 1 0 0 0}]
    set out [gds_rec 0x0002 [binary format S 600]]
    append out [gds_rec 0x0102 $date]
    append out [gds_rec 0x0206 [gds_str impkit]]
    append out [gds_rec 0x0305 [gds_real 1e-3][gds_real 1e-9]]
    append out [gds_rec 0x0502 $date]
    append out [gds_rec 0x0606 [gds_str $cell]]
    foreach r $rects {
        lassign $r layer dt x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] {
            if {![on_grid $v]} { error "impkit::gds_write: $v um is off the 5 nm grid" }
        }
        set pts [lmap v [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] { expr {wide(round($v * 1000))} }]
        append out [gds_rec 0x0800]
        append out [gds_rec 0x0D02 [binary format S $layer]]
        append out [gds_rec 0x0E02 [binary format S $dt]]
        append out [gds_rec 0x1003 [binary format I* $pts]]
        append out [gds_rec 0x1100]
    }
    append out [gds_rec 0x0700]
    append out [gds_rec 0x0400]
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}

# The EXTBlock (111/0) over a divider's marks box, and for rhigh the nSD (7/0) over the same
# box, which is where Magic's own pSD lies (the Rhi.c grow of the merged poly): the kit's deck
# wants rhigh's pSD and nSD identical (Rhi.b). Written as cell NAME in DIR/NAME.gds, read
# with 'gds readonly true' and placed in the current cell, whose name is given as parent.
proc impkit::res_marks {parent name type marks dir} {
    variable restypes
    if {![dict exists $restypes $type]} {
        error "impkit::res_marks: type '$type' is not rhigh or rppd"
    }
    file mkdir $dir
    set file [file normalize [file join $dir $name.gds]]
    set rects [list [list 111 0 {*}$marks]]
    if {[dict get $restypes $type nsd]} { lappend rects [list 7 0 {*}$marks] }
    # Magic reads neither layer, and drops the use of a cell it finds empty when it writes
    # GDS; a prBoundary (189/4) over the same box gives the cell its extent (FIXED_BBOX)
    lappend rects [list 189 4 {*}$marks]
    gds_write $file $name $rects
    # Magic places the read-only cell as read from its .mag, found on its search path, whose
    # properties name the GDS it copies (GDS_FILE, GDS_START, GDS_END)
    # a rebuild loads the parent as saved, with the marks cell of the last build placed in it:
    # that use and that cell go first, or Magic would read the new one under another name
    if {$name in [magic::cellname list children $parent]} {
        magic::select clear
        magic::select cell ${name}_0
        magic::delete
        magic::select clear
    }
    if {[magic::cellname list exists $name] ne "0"} {
        magic::cellname delete $name
    }
    magic::gds readonly true
    magic::gds read $file
    magic::load $name
    magic::save [file join $dir $name]
    magic::addpath $dir
    magic::load $parent
    magic::box values 0 0 0 0
    magic::getcell $name child 0 0 parent 0 0
    magic::select clear
    return $file
}
