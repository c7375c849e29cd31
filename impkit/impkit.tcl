# impkit: units, the 5 nm grid, parameters, paint, labels and ports.
# Every generator takes a dict of parameters merged over its defaults. A key it does not know,
# a value that is not a number, a value off the 5 nm grid or a value under the rule that
# bounds it is refused with an error that names the parameter (and the rule).

namespace eval impkit {
    namespace export params paint label port
}

# Microns to a fixed 3-decimal string; every coordinate the library paints goes through here.
proc impkit::fmt {v} {
    return [format %.3f $v]
}

# True when v lies on the 5 nm manufacturing grid.
proc impkit::on_grid {v} {
    set n [expr {$v / [rule grid]}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# Snap a derived coordinate to the grid (outward when dir is 1, inward when -1, nearest when 0).
proc impkit::snap {v {dir 0}} {
    set g [rule grid]
    set n [expr {$v / $g}]
    switch -- $dir {
        1  { set n [expr {ceil($n - 1e-6)}] }
        -1 { set n [expr {floor($n + 1e-6)}] }
        default { set n [expr {round($n)}] }
    }
    return [expr {$n * $g}]
}

# Merge given over defaults, refusing unknown keys and values that are not numbers where the
# default is a number. The caller checks grid and rules with need_* below.
proc impkit::params {who defaults given} {
    if {[llength $given] % 2} {
        error "$who: parameters must be a dict of key value pairs, got '$given'"
    }
    dict for {k v} $given {
        if {![dict exists $defaults $k]} {
            error "$who: unknown parameter '$k' (known: [lsort [dict keys $defaults]])"
        }
        set d [dict get $defaults $k]
        if {[string is double -strict $d] && ![string is double -strict $v]} {
            error "$who: parameter $k = '$v' is not a number"
        }
        # Tcl reads Inf and NaN as doubles; no length or count is either
        if {[string is double -strict $d] && ([catch {expr {$v * 0.0}} z] || $z != 0.0)} {
            error "$who: parameter $k = '$v' is not a finite number"
        }
        if {[string is integer -strict $d] && ![string is integer -strict $v]} {
            error "$who: parameter $k = '$v' is not an integer"
        }
    }
    return [dict merge $defaults $given]
}

# A length parameter: on the grid and at least the named rule's value (or a number).
proc impkit::need_len {who p key {rule ""} {min ""}} {
    set v [dict get $p $key]
    if {![on_grid $v]} {
        error "$who: parameter $key = $v is off the 5 nm grid"
    }
    if {$rule ne ""} {
        set lim [expr {$min eq "" ? [impkit::rule $rule] : $min}]
        if {$v < $lim - 1e-9} {
            error "$who: parameter $key = $v is under rule $rule ([string trimright [string trimright [format %.3f $lim] 0] .] um)"
        }
    }
    return $v
}

# A count parameter: an integer at least min.
proc impkit::need_count {who p key min {why ""}} {
    set v [dict get $p $key]
    if {$v < $min} {
        error "$who: parameter $key = $v must be at least $min$why"
    }
    return $v
}

# Paint one rectangle of a Magic layer, corners in microns.
proc impkit::paint {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    magic::box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    magic::paint $layer
}

# A label on a layer; with port given, the label becomes a port of that index.
proc impkit::label {name layer x1 y1 x2 y2 {port ""}} {
    magic::box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    magic::label $name c $layer
    if {$port ne ""} {
        magic::select area label
        magic::port make $port
        magic::select clear
    }
}

# Start a cell: a fresh one of this name, in microns, on the internal grid.
proc impkit::cell_begin {name} {
    magic::load $name -force
    magic::snap internal
    magic::select top cell
    magic::erase *
    magic::box values 0 0 0 0
}

# Finish a cell: save it under the build folder given.
proc impkit::cell_end {name dir} {
    file mkdir $dir
    magic::select top cell
    magic::port renumber
    magic::save [file join $dir $name]
}

# A port label over a rectangle {x1 y1 x2 y2}, or over the lower side of a ring
# {x1 y1 x2 y2 width} as tap_ring returns it.
proc impkit::port_on {name layer rect idx} {
    lassign $rect x1 y1 x2 y2 w
    if {$w ne ""} { set y2 [expr {$y1 + $w}] }
    label $name $layer $x1 $y1 $x2 $y2 $idx
}
