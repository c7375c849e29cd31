# Sizes of the primitive cells: the layout drivers and the schematics use the same numbers.
# These are the first cut of the plan (few, wide fingers); the sizing step replaces them.
# Each hv device is 64 um wide in 8 fingers of 8 um: no finger past the hv models' valid width
# of 10 um (design review R12), and nf a multiple of 4 keeps the pair's A B B A order a common
# centroid.
# niso_casc, a cascode of the monitor, carries tens of uA: 2 fingers of 2 um.
# MIM arrays: square cap_cmim units of one size, 12.86 um, each 250.13 fF by the kit's formula
# (1.5 fF/um2 x w l + 40 aF/um of perimeter), so cmim_cc (C_c) is 4 units, 1.001 pF; cmim_ccs,
# 8 units, 2.001 pF, is one unit of a stacked C_c (two in series, 1.001 pF); cmim_cs (one half
# of C_S) is 32 units, 8.004 pF.
# Dividers of equal segments (impkit::rdiv), n segments with a dummy at each end.
# rdiv_rhigh_trip: 28 rhigh segments of 0.5 x 145 um, about 470 kOhm each at tt_27 and 308 kOhm
# at ff_85 (the kit's bcs sheet and its -2300 ppm/K), so the divider is 8.6 MOhm or more and
# draws at most 0.5 uA from 4.2 V at every corner: 0.32 uA at tt_27, 0.49 uA at ff_85 (itrip_ua
# of `signoff sim signoff/primitives.toml rdiv`). rdiv_rppd_ptat: 8 rppd segments of
# 1 x 77.5 um, about 20 kOhm each at tt_27.
# The rail limiter's: rdiv_rhigh_lim, 22 rhigh segments of 0.5 x 60 um (about 200 kOhm each
# at tt_27); rdiv_rppd_lim, 4 rppd segments of 1 x 40 um (about 10.4 kOhm each); both have as few
# segments as their taps allow, since each segment is an OSDI r3_cmc instance whose cost a
# time point the rectifier's RF benches pay once the limiter is in the block; rdiv_rhigh_pd,
# the shunt gate's pull-down, 4 rhigh segments of 0.5 x 145 um (about 1.9 MOhm); npn18_n1, the
# reference's 1:8 pair of one unit against eight in one row, without dummies; niso_shunt, the
# shunt's upper NMOS, 4 fingers of 10 um, the hv models' widest finger.
# npn18_n8: 8 npn13G2 units (side A) against 64 (side B), common centroid in 8 rows of 9, in a
# ring of 38 dummy units (impkit::npn_pair says why).
# The rail limiter's MOS cells: each device of the schematic written as one finger of w
# becomes 2 fingers of w/2, since impkit::mos draws an even finger count; nmos_lim_shunt is
# the shunt's lower NMOS, as wide as niso_shunt. nmos_lim_mirror's source strap is 0.5 um, so
# that a via stack on its drain bar keeps M2.b from the strap inside a 1 um finger.
set impkit_sizes {
    xpair_n_rect {type n w 8.0 l 0.45 nf 8}
    xpair_p_rect {type p w 8.0 l 0.40 nf 8}
    pbody_rect   {type p w 8.0 l 0.40 nf 8}
    ring_p_rect  {type p w 20.0 h 20.0}
    ring_n_rect  {type n w 20.0 h 20.0}
    npn18_n8     {n 8 ratio 8 dummies 1}
    npn18_n1     {n 1 ratio 8 dummies 0 use limiter}
    rdiv_rhigh_trip {type rhigh w 0.50 l 145.0 n 28 space 0.48}
    rdiv_rppd_ptat  {type rppd w 1.00 l 77.5 n 8 space 0.48}
    niso_casc    {type n w 2.0 l 0.45 nf 2}
    rdiv_rhigh_lim {type rhigh w 0.50 l 60.0 n 22 space 0.48}
    rdiv_rppd_lim  {type rppd w 1.00 l 40.0 n 4 space 0.48}
    rdiv_rhigh_pd  {type rhigh w 0.50 l 145.0 n 4 space 0.48}
    niso_shunt   {type n w 10.0 l 0.45 nf 4}
    cmim_cc      {rows 2 cols 2 w 12.86 l 12.86}
    cmim_ccs     {rows 4 cols 2 w 12.86 l 12.86}
    cmim_cs      {rows 4 cols 8 w 12.86 l 12.86}
    pmos_lim_mirror {type p w 2.0 l 2.0 nf 2}
    pmos_lim_casc   {type p w 2.0 l 0.40 nf 2}
    nmos_lim_mirror {type n w 1.0 l 2.0 nf 2 s_strap 0.5}
    nmos_lim_shunt  {type n w 10.0 l 0.45 nf 4}
}
