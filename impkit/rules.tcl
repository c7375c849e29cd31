# impkit: the kit's layout rule values used by the library, in microns, each under the
# name it has in the SG13G2 layout rules (the kit's KLayout rule deck uses the same names).
# Only the rules the generators draw against are here; the kit's DRC deck checks them all.
# MIM.f and MIM.g bound a MIM device's area, in um2; every other value is a length.

namespace eval impkit {
    variable rules [dict create \
        grid    0.005 \
        Act.a   0.15  Act.b   0.21  Act.c   0.23 \
        Gat.a3  0.45  Gat.a4  0.40  Gat.b   0.18  Gat.b1  0.25  Gat.c   0.18 \
        Cnt.a   0.16  Cnt.b   0.18  Cnt.c   0.07  Cnt.d   0.07  Cnt.e   0.14  Cnt.f   0.11 \
        M1.a    0.16  M1.b    0.18  M1.c1   0.05  M1.d    0.09 \
        M2.a    0.20  M2.b    0.21  M2.c    0.005 M2.c1   0.05 \
        V1.a    0.19  V1.b    0.22  V1.c    0.01  V1.c1   0.05 \
        pSD.j1  0.40  pSD.d   0.18 \
        pSD.b   0.31  Sal.c   0.20  Sal.d   0.20 \
        Rhi.a   0.50  Rhi.c   0.18  Rhi.d   0.20  Rhi.e   0.18  Rhi.f   0.50 \
        Rppd.a  0.50  Rppd.b  0.18  Rppd.c  0.20  Rppd.d  0.18  Rppd.e  0.50 \
        TGO.a   0.27  TGO.f   0.86 \
        NW.a    0.62  NW.b    0.62  NW.c1   0.62  NW.d1   0.62  NW.e1   0.62  NW.f1   0.62 \
        NBL.a   1.00  nmosi.b 1.24  nmosi.c 0.39  nmosi.d 0.62 \
        MIM.a   1.14  MIM.b   0.60  MIM.c   0.60  MIM.f   1.30  MIM.g   5625.0 \
        TM1.a   1.64 \
        M1.e    0.22  M2.e    0.24  M3.c1   0.05  M3.e    0.24  V2.a    0.19 \
        M3.a    0.20  M3.b    0.21  M4.a    0.20  M4.b    0.21  M5.a    0.20  M5.b    0.21 \
        M1.f    0.60  M2.f    0.60  M3.f    0.60  M4.f    0.60  M5.f    0.60 \
        V2.b    0.22  V3.a    0.19  V3.b    0.22  V4.a    0.19  V4.b    0.22 \
        TV1.a   0.42  TV1.b   0.42  TV1.c   0.10  TV1.d   0.42 \
        TV2.a   0.90  TV2.b   1.06  TV2.c   0.50  TV2.d   0.50 \
        TM1.b   1.64  TM2.a   2.00  TM2.b   2.00  MIM.d   0.36  MIM.i   0.81 \
        npnG2.e 0.27 \
        LU.a    20.0 ]
}

# The value of one named rule; an unknown name is a programming error, not a silent zero.
proc impkit::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "impkit: no rule named $name in rules.tcl"
    }
    return [dict get $rules $name]
}

# Not a layout rule: the range of finger widths over which the kit's hv MOS models
# (sg13_hv_nmos, sg13_hv_pmos) were fitted. The kit's hv MOS parameter file (SG13G2_dev
# library, model parameters, "High Voltage (hv) MOS Transistors") states it as
# "Valid range for model: W = (0.30 - 10)um". PSP splits its w over ng fingers, so the bound
# is read per finger. A wider finger draws and passes DRC and LVS, but every simulation of it
# rests on an extrapolated model, so the generators refuse it.
namespace eval impkit {
    variable model_bounds [dict create \
        hv_finger_w_min 0.30 \
        hv_finger_w_max 10.0 ]
}

# The value of one named model bound; an unknown name is a programming error.
proc impkit::model_bound {name} {
    variable model_bounds
    if {![dict exists $model_bounds $name]} {
        error "impkit: no model bound named $name in rules.tcl"
    }
    return [dict get $model_bounds $name]
}
