# Parameter checks of the layout generators: a value just under each rule a generator checks
# is refused with a message naming the parameter and the rule, the value on the rule draws,
# an off-grid, unknown, garbled or odd-length parameter is refused. Run by tests/magic.tcl.
# Each drawing goes into a fresh scratch cell that is never saved.

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "lib.test runs inside Magic through tests/magic.tcl"
}
namespace import -force ::impkit_test::known_miss

namespace eval ::impkit_test { variable scratch 0 }

# Draw with a generator into a fresh scratch cell; "ok" when it drew.
proc draws {gen p} {
    incr ::impkit_test::scratch
    impkit::cell_begin scratch_$::impkit_test::scratch
    $gen $p
    return ok
}

# Refused: the error message of a generator that must not draw.
proc refused {gen p} {
    incr ::impkit_test::scratch
    impkit::cell_begin scratch_$::impkit_test::scratch
    if {[catch {$gen $p} msg]} { return $msg }
    return "drew, not refused"
}

# The kit's Magic DRC over the scratch cell just drawn: the rules it flags, none when clean.
proc drc_flags {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set why {}
    foreach {w boxes} [magic::drc listall why] { lappend why $w }
    return [lsort -unique $why]
}

# --- the grid and the rule table ---

test lib-grid-1 {on_grid: on the 5 nm grid, positive and negative} -body {
    lmap v {0 0.45 20.0 -0.005 -0.45 0.4523 -0.4523 0.0025 -0.0025} { impkit::on_grid $v }
} -result {1 1 1 1 1 0 0 0 0}

test lib-grid-2 {snap to nearest, up (dir 1) and down (dir -1), negative values too} -body {
    lmap {v d} {0.4523 0 0.4523 1 0.4523 -1 0.45 1 0.45 -1 -0.0074 0 -0.0074 1 -0.0074 -1 -0.45 1} {
        format %.3f [impkit::snap $v $d]
    }
} -result {0.450 0.455 0.450 0.450 0.450 -0.005 -0.005 -0.010 -0.450}

test lib-rule-1 {a rule by its name} -body {
    list [impkit::rule Gat.a3] [impkit::rule Act.b] [impkit::rule grid]
} -result {0.45 0.21 0.005}

test lib-rule-2 {an unknown rule name is an error, not a silent zero} -body {
    impkit::rule nokit.x1
} -returnCodes error -match glob -result {*no rule named nokit.x1*}

test lib-model-bound-1 {the hv models' valid finger width, kept apart from the layout rules} -body {
    list [impkit::model_bound hv_finger_w_min] [impkit::model_bound hv_finger_w_max] \
        [catch {impkit::rule hv_finger_w_max}]
} -result {0.30 10.0 1}

test lib-model-bound-2 {an unknown model bound is an error, not a silent zero} -body {
    impkit::model_bound nokit_w_max
} -returnCodes error -match glob -result {*no model bound named nokit_w_max*}

# --- xpair and mos: the same checks, through mos_check, need_len and need_count ---
# l: Gat.a3 (0.45) for the hv NMOS, Gat.a4 (0.40) for the hv PMOS; w: a contact column with
# Cnt.c of diffusion at both ends (0.30), named Cnt.c, and at most the hv models' valid finger
# width (10 um), named by the kit's hv MOS parameter file; s_strap: one Via1 with V1.c1 of metal
# (0.29), named V1.c1, and not wider than w; ring_gap: Act.b; nf: even, at least 2.

foreach gen {xpair mos} {
    set g impkit::$gen
    # every case starts from the minimum length of its type, as mos and xpair defaults differ
    set nmin {type n l 0.45}
    set pmin {type p l 0.40}

    test lib-$gen-l-n-under "$gen: l just under Gat.a3 for an hv NMOS" -body {
        refused $g [dict merge $nmin {l 0.445}]
    } -match regexp -result {parameter l = 0.445 is under rule Gat\.a3 \(0\.45 um\)}

    test lib-$gen-l-n-pmos-min "$gen: the PMOS minimum l 0.40 is under Gat.a3 for an NMOS" -body {
        refused $g [dict merge $nmin {l 0.40}]
    } -match regexp -result {parameter l = 0.40 is under rule Gat\.a3}

    test lib-$gen-l-n-on "$gen: l on Gat.a3 for an hv NMOS draws" -body {
        draws $g [dict merge $nmin {l 0.45}]
    } -result ok

    test lib-$gen-l-p-under "$gen: l just under Gat.a4 for an hv PMOS" -body {
        refused $g [dict merge $pmin {l 0.395}]
    } -match regexp -result {parameter l = 0.395 is under rule Gat\.a4 \(0\.4 um\)}

    test lib-$gen-l-p-on "$gen: l on Gat.a4 for an hv PMOS draws" -body {
        draws $g [dict merge $pmin {l 0.40}]
    } -result ok

    # w's limit is the Metal1 stripe's M1.d area: 0.09 um2 over a 0.30 um stripe that stops
    # 0.02 um short of each end gives 0.34 um (a contacted stripe alone would take 0.30)
    test lib-$gen-w-under "$gen: w just under the stripe's M1.d area" -body {
        refused $g [dict merge $nmin {w 0.335 s_strap 0.29}]
    } -result "impkit::$gen: parameter w = 0.335 is under rule M1.d (0.34 um)"

    test lib-$gen-w-on "$gen: w on its rule draws" -body {
        draws $g [dict merge $nmin {w 0.34 s_strap 0.29}]
    } -result ok

    # found as a miss when w stopped at 0.30 (Metal1 stripes under M1.d); kept as a case
    test lib-$gen-w-on-drc "$gen: w on its rule draws clean in the kit's Magic DRC" -body {
        draws $g [dict merge $nmin {w 0.34 s_strap 0.29}]
        drc_flags
    } -result {}

    # w's upper bound is no layout rule but the hv models' valid finger width, 0.30 to 10 um
    # (the kit's hv MOS parameter file; design review R12)
    test lib-$gen-w-over-model "$gen: w one grid step over the hv models' 10 um, n and p" -body {
        list [refused $g [dict merge $nmin {w 10.005}]] [refused $g [dict merge $pmin {w 10.005}]]
    } -result [lrepeat 2 "impkit::$gen: parameter w = 10.005 is over the hv models' valid finger\
        width (0.30 to 10 um, the kit's hv MOS parameter file)"]

    test lib-$gen-w-far-over-model "$gen: the earlier 16 um finger is refused too" -body {
        refused $g [dict merge $pmin {w 16.0}]
    } -match glob -result {*parameter w = 16.0 is over the hv models' valid finger width*}

    test lib-$gen-w-on-model-drc "$gen: w on the hv models' 10 um draws clean in the kit's Magic DRC, n and p" -body {
        set out {}
        foreach q [list [dict merge $nmin {w 10.0 nf 2}] [dict merge $pmin {w 10.0 nf 2}]] {
            lappend out [draws $g $q] [drc_flags]
        }
        set out
    } -result {ok {} ok {}}

    test lib-$gen-s_strap-under "$gen: s_strap just under one Via1 with V1.c1" -body {
        refused $g [dict merge $nmin {s_strap 0.285}]
    } -match regexp -result {parameter s_strap = 0.285 is under rule V1\.c1 \(0\.29[0-9]* um\)}

    test lib-$gen-s_strap-on "$gen: s_strap on its minimum draws" -body {
        draws $g [dict merge $pmin {s_strap 0.29}]
    } -result ok

    test lib-$gen-s_strap-wide "$gen: s_strap wider than w" -body {
        refused $g [dict merge $nmin {w 0.5 s_strap 0.55}]
    } -match regexp -result {parameter s_strap = 0.55 is wider than the finger}

    test lib-$gen-ring_gap-under "$gen: ring_gap just under Act.b" -body {
        refused $g [dict merge $nmin {ring_gap 0.205}]
    } -match regexp -result {parameter ring_gap = 0.205 is under rule Act\.b \(0\.21 um\)}

    test lib-$gen-ring_gap-on "$gen: ring_gap on Act.b draws, n and p" -body {
        list [draws $g [dict merge $nmin {ring_gap 0.21}]] [draws $g [dict merge $pmin {ring_gap 0.21}]]
    } -result {ok ok}

    test lib-$gen-nf-odd "$gen: nf odd" -body {
        refused $g [dict merge $nmin {nf 3}]
    } -match regexp -result {parameter nf = 3 must be even}

    test lib-$gen-nf-under "$gen: nf under the count of 2" -body {
        list [refused $g [dict merge $nmin {nf 0}]] [refused $g [dict merge $pmin {nf -2}]]
    } -match regexp -result {parameter nf = 0 must be at least 2.*parameter nf = -2 must be at least 2}

    test lib-$gen-nf-on "$gen: nf 2 draws" -body {
        draws $g [dict merge $pmin {nf 2}]
    } -result ok

    test lib-$gen-on-drc "$gen: l, nf, s_strap and ring_gap on their rules draw clean in the kit's Magic DRC" -body {
        set out {}
        foreach q {{type n l 0.45 nf 2 s_strap 0.29 ring_gap 0.21}
                   {type p l 0.40 nf 2 s_strap 0.29 ring_gap 0.21}} {
            draws $g $q
            lappend out [drc_flags]
        }
        set out
    } -result {{} {}}

    test lib-$gen-grid "$gen: off-grid values refused naming the 5 nm grid" -body {
        lmap q {{l 0.4523} {w 8.0025} {s_strap 1.002} {ring_gap 0.4523}} {
            refused $g [dict merge $nmin $q]
        }
    } -match regexp -result {^\{[^\}]*parameter l = 0.4523 is off the 5 nm grid\}\
        \{[^\}]*parameter w = 8.0025 is off the 5 nm grid\}\
        \{[^\}]*parameter s_strap = 1.002 is off the 5 nm grid\}\
        \{[^\}]*parameter ring_gap = 0.4523 is off the 5 nm grid\}$}

    test lib-$gen-unknown "$gen: an unknown key refused naming the key" -body {
        refused $g [dict merge $nmin {wdith 16.0}]
    } -match glob -result {*unknown parameter 'wdith'*}

    test lib-$gen-garbled "$gen: text where a number goes" -body {
        lmap q {{l 0.4x5} {w {}} {s_strap one} {nf 4.0} {nf four}} {
            refused $g [dict merge $nmin $q]
        }
    } -result [list "impkit::$gen: parameter l = '0.4x5' is not a number" \
                    "impkit::$gen: parameter w = '' is not a number" \
                    "impkit::$gen: parameter s_strap = 'one' is not a number" \
                    "impkit::$gen: parameter nf = '4.0' is not an integer" \
                    "impkit::$gen: parameter nf = 'four' is not a number"]

    # Tcl takes Inf and NaN for doubles; found as a miss, kept as a case
    test lib-$gen-nonfinite "$gen: Inf and NaN refused naming the parameter" -body {
        lmap q {{w Inf} {l NaN}} { refused $g [dict merge $nmin $q] }
    } -match regexp -result {^\{[^\}]*parameter w\M[^\}]*\} \{[^\}]*parameter l\M[^\}]*\}$}

    test lib-$gen-type "$gen: a type other than n or p" -body {
        refused $g {type nokit}
    } -match glob -result {*parameter type = 'nokit' is not n or p*}

    test lib-$gen-odd "$gen: an odd-length dict" -body {
        refused $g {type n w}
    } -match glob -result {*parameters must be a dict of key value pairs*}
}

# --- guard_ring: w and h, the open inside, each at least Act.b ---

test lib-guard_ring-under "guard_ring: w or h just under Act.b, p and n" -body {
    lmap q {{type p w 0.205} {type p h 0.205} {type n w 0.205} {type n h 0.205}} {
        refused impkit::guard_ring $q
    }
} -match regexp -result {^\{[^\}]*parameter w = 0.205 is under rule Act\.b \(0\.21 um\)\}\
    \{[^\}]*parameter h = 0.205 is under rule Act\.b \(0\.21 um\)\}\
    \{[^\}]*parameter w = 0.205 is under rule Act\.b \(0\.21 um\)\}\
    \{[^\}]*parameter h = 0.205 is under rule Act\.b \(0\.21 um\)\}$}

test lib-guard_ring-on "guard_ring: w and h on their rule draw clean in the kit's Magic DRC: Act.b (p), NW.b (n)" -body {
    list [draws impkit::guard_ring {type p w 0.21 h 0.21}] [drc_flags] \
         [draws impkit::guard_ring {type n w 1.86 h 1.86}] [drc_flags]
} -result {ok {} ok {}}

# the n ring's nwell reaches NW.e1 into the open on each side, so an open under
# 2 NW.e1 + NW.b (1.86 um) would leave an nwell gap under NW.b; found as a miss, kept as a case
test lib-guard_ring-n-notch "guard_ring n: an open inside just under 2 NW.e1 + NW.b refused naming NW.b" -body {
    lmap q {{w 1.855 h 1.86} {w 1.86 h 1.855}} { refused impkit::guard_ring [dict merge {type n} $q] }
} -result [list "impkit::guard_ring: parameter w = 1.855 is under rule NW.b (1.86 um)" \
                "impkit::guard_ring: parameter h = 1.855 is under rule NW.b (1.86 um)"]

test lib-guard_ring-grid "guard_ring: off-grid w and h refused naming the 5 nm grid" -body {
    lmap q {{w 20.0025} {h 0.4523}} { refused impkit::guard_ring [dict merge {type p} $q] }
} -match regexp -result {^\{[^\}]*parameter w = 20.0025 is off the 5 nm grid\}\
    \{[^\}]*parameter h = 0.4523 is off the 5 nm grid\}$}

test lib-guard_ring-unknown "guard_ring: an unknown key refused naming the key" -body {
    refused impkit::guard_ring {type p width 20.0}
} -match glob -result {*unknown parameter 'width'*}

test lib-guard_ring-garbled "guard_ring: text where a number goes" -body {
    lmap q {{w 2x0} {h {}}} { refused impkit::guard_ring [dict merge {type p} $q] }
} -result {{impkit::guard_ring: parameter w = '2x0' is not a number}\
           {impkit::guard_ring: parameter h = '' is not a number}}

test lib-guard_ring-type "guard_ring: a type other than n or p" -body {
    refused impkit::guard_ring {type nokit}
} -match glob -result {*parameter type = 'nokit' is not n or p*}

test lib-guard_ring-odd "guard_ring: an odd-length dict" -body {
    refused impkit::guard_ring {type p w 20.0 h}
} -match glob -result {*parameters must be a dict of key value pairs*}

rename draws {}
rename refused {}
rename drc_flags {}
cleanupTests
