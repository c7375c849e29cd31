# lim_rail

lim_rail is the shunt limiter of the storage rail. It is to sit from VDD to VSS inside rect_ldcf
and rect_sb, and it holds the rail near 3.92 V when the rectifier delivers more than the load
takes. Below its knee it draws a fraction of a microampere at 1.0 V and tens of microamperes at
0.9 x knee. It is a linear regulator with one dominant pole, built from impkit's primitives and
the kit's hv devices only (architecture, section 1, "Rail limiter").

Where the rectifier's PCE span ends depends on the corner. Interpolated on the guides of the
rectifier's schematic with the substrate PNPs (`make guide`, 2026-12-23), the rail at the span's
upper 25% point is 3.09 to 3.33 V at the 85 C corners, under 0.9 x knee, so the limiter leaves
the top of the span nearly where it is there (about 0.05 dB at ss_85, "Known limits"). At tt_27
that rail is 3.86 V, between 0.9 x knee and the knee. At the 0 C corners it is 4.06 to 4.26 V,
over the knee (3.87 to 3.97 V in the tables below), so the limiter clamps the rail and the upper
25% point moves to lower power. How far it moves has not been run.

The schematic is `rectifier/lim_rail.spice` and the layout `rectifier/lim_rail.tcl` (`make layout`), 39,325 um2, which passes drc, lvs and pex in `signoff run signoff/rectifier.toml`. The layout places the library's cells and four MOS cells of the limiter (pmos_lim_mirror, pmos_lim_casc, nmos_lim_mirror, nmos_lim_shunt, each of two or four fingers, signed off in signoff/primitives.toml). VDD and VSS leave on landings at the cell's left edge, VDD on TopMetal1 and VSS on Metal5, each on a via stack onto its channel track, so that a block feeds the shunt's current there. The shunt's drains and sources have tracks of their own (VDDH, VSSH), reached from the landings by a TopMetal1 and a Metal5 strap; they meet the rest of VDD and VSS only at the landings, so no other device of the limiter stands on wiring that carries the shunt's current (see "Layout").

lim_rail is not placed in rect_ldcf and rect_sb yet. Placed, it made one RF period of the rectifier's benches cost more than twice as much, which would take the fault streams past their budget (design review F5; docs/budget.md, "lim_rail in the block"). Its rows in signoff/rectifier.toml hold it alone.

## Ports

| port | direction | what it is |
|---|---|---|
| VDD | inout | top of the storage rail, the rectifier's VDD; a TopMetal1 landing at the left edge |
| SG | inout | the shunt's gate. Leave it unconnected in a block. A testbench holds it at VSS with a source to keep the shunt off. |
| VSS | ground | bottom of the storage rail, the substrate and the tile's ground; a Metal5 landing at the left edge |

## Circuit

**Reference.** An rhigh divider of 22 equal segments of 0.5 x 60 um (`rdiv_rhigh_lim`, about 4.4
MOhm) puts REF at 6/22 of the rail. REF drives the tied bases of the 1:8 npn13G2 pair `npn18_n1`, one unit
against eight in one row, without dummies (`impkit::npn_pair` with use limiter; the monitor's
`npn18_n8` keeps its eight against 64). Side B has the emitter resistor R_e and both sides share
the tail resistor R_tail (`rdiv_rppd_lim`, 4 rppd segments of 1 x 40 um, R_tail / R_e = 3/1). This is the
Brokaw cell of the monitor. The two collector currents are equal where REF is the pair's zero-TC
base voltage, and side A wins above it. The divider also gives the cascode gates: NC at 10/22,
PC at 7/22 and SHC at 13/22. Each resistor has as few segments as its taps allow, since every
segment is an OSDI r3_cmc instance of the kit, whose cost each time point the rectifier's RF
benches will pay with the limiter in the block (see "Earlier forms").

**Error amplifier.** Two `niso_casc` NMOS cascodes (gate NC) sit on the collectors and hold each
HBT's V_CE under 1.6 V. Two hv PMOS diodes (4/2 um) take the collector currents. Side A's current
is copied into SG, and side B's is copied through an NMOS mirror (2/2 um) out of SG, so SG rises
when the rail passes the knee. PMOS cascodes with their bodies on their sources (gate PC) keep the
copies' drains within 3.3 V of VDD. R_pd (`rdiv_rhigh_pd`, 4 rhigh segments of 0.5 x 145 um,
about 1.9 MOhm) and C_SG (`cmim_ccs`, 2 pF) load SG.

**Shunt.** Two stacked hv NMOS of 40 um in 4 fingers, l = 0.45 um. The lower one sits in the
substrate with its gate on SG. The upper one (`niso_shunt`, gate on SHC) has its own NBL tub
with the body on its source, so neither device sees more than 3.1 V with the rail at 5.4 V.

**Capacitors.** Two `cmim_cc` in series from VDD to REF and one from REF to VSS make the
divider capacitive above a few hundred kHz, at the ratio of its resistors. Without them the
bases' capacitance on the divider's 0.86 MOhm Thevenin resistance adds a pole near the
crossover. Two `cmim_ccs` in series (1 pF) from VDD to SG carry a fast rise of the rail straight
to the shunt's gate. Every stacked pair is of equal units, which set its midpoint.

**Start-up.** There is nothing to start. The pair's current comes from the divider tap, so it
exists whenever the rail is above about 2 V. With no current, R_pd holds SG at VSS and the shunt
is off.

## Operating point at the knee

An operating point of the schematic at tt_27 with VDD held at the knee, 3.916 V, by a source
(ngspice, 2026-12-24, 03:33 UTC, the schematic of commit 2ddbd06). The limiter then draws 35.4 uA:
10 uA in the shunt by the knee's definition, about 11 uA in the pair, the same in the copies, and
0.9 uA in the divider.

| node or device | value |
|---|---|
| REF | 1.0546 V |
| TAIL, EB | 0.343 V, 0.399 V |
| V_BE, side A unit | 0.711 V at 5.63 uA |
| V_BE, side B unit | 0.655 V at 0.677 uA |
| V_CE, sides A and B | 0.777 V, 0.724 V |
| collector currents, A and B | 5.63 uA, 5.42 uA |
| beta, side A and side B unit | 736, 664 |
| SG | 0.595 V |
| shunt midpoint MID | 1.721 V |
| cascode gates NC, PC, SHC | 1.770 V, 1.233 V, 2.306 V |

Both sides' units run inside the model's valid V_BE range of 0.65 to 0.96 V, side B's at its
lower edge.

## Knee against the hand calculation

The hand calculation is V_BG (R_top + R_bot) / R_bot = 1.04 V x 22/6 = 3.813 V. The bench gives
3.916 V on the schematic and 3.920 V on the extracted cell at tt_27, 2.7% and 2.8% higher. Two
terms account for it. REF at the knee is 1.0545 V rather than the 1.04 V of design review R23, which
gives 3.867 V. The base currents (15.8 nA) drop 13.7 mV across the divider's 0.87 MOhm
Thevenin resistance, which moves the knee up by 50 mV. The sum is 3.917 V, against the bench's
3.916 V.

## Figures of the extracted layout

What was run: `signoff sim signoff/rectifier.toml lim --corner C` for each of the 11 corners, on
the cell that `make layout` draws at commit 2ddbd06, extracted by signoff with its R-C parasitics,
in three copies of the project, three corners at a time beside a CI run (2026-12-24, 03:20 to
03:31 UTC). The last column is each corner's wall time.

| corner | knee V | slope Ohm | rail at 1 mA V | at 1.0 V uA | at 0.9 x knee uA | PM wcs deg | PM bcs deg | overshoot mV | shunt in slow start uA | fast start peak V | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.920 | 70.5 | 4.012 | 0.235 | 17.1 | 111.4 | 111.9 | 220 | 0.013 | 3.964 | 179 |
| tt_0 | 3.911 | 63.0 | 3.992 | 0.221 | 15.1 | 110.5 | 111.0 | 216 | 0.009 | 3.940 | 188 |
| tt_85 | 3.929 | 90.8 | 4.052 | 0.270 | 21.3 | 113.5 | 114.0 | 228 | 0.028 | 4.011 | 203 |
| ss_0 | 3.973 | 60.0 | 4.049 | 0.177 | 13.8 | 111.4 | 111.9 | 214 | 0.008 | 4.149 | 226 |
| ss_85 | 4.032 | 85.9 | 4.146 | 0.216 | 19.4 | 114.4 | 114.9 | 225 | 0.017 | 4.113 | 221 |
| ff_0 | 3.876 | 69.7 | 3.968 | 0.294 | 16.9 | 109.7 | 110.2 | 215 | 0.007 | 3.942 | 99 |
| ff_85 | 3.866 | 102.1 | 4.009 | 0.359 | 23.6 | 112.6 | 113.1 | 228 | 0.037 | 3.993 | 97 |
| sf_0 | 3.918 | 62.6 | 3.998 | 0.221 | 15.2 | 110.8 | 111.4 | 218 | 0.003 | 3.957 | 105 |
| sf_85 | 3.939 | 89.9 | 4.059 | 0.270 | 21.4 | 113.8 | 114.4 | 230 | 0.013 | 4.027 | 109 |
| fs_0 | 3.904 | 63.5 | 3.987 | 0.221 | 15.0 | 110.2 | 110.8 | 214 | 0.027 | 3.925 | 190 |
| fs_85 | 3.918 | 92.0 | 4.045 | 0.270 | 21.1 | 113.2 | 113.7 | 227 | 0.063 | 3.997 | 106 |

Every row of signoff/rectifier.toml holds at every corner. The knee spreads from 3.866 V (ff_85)
to 4.032 V (ss_85), 58 mV under its 4.09 V. The rail with 1 mA forced in stays at or under 4.146 V
(ss_85), 54 mV under 4.2 V. The phase margin is at least 109.7 degrees (ff_0). The fast start
peaks at 4.149 V (ss_0), 51 mV under 4.2 V, the least margin in volts. The slow start's shunt
current stays under 0.07 uA. At 0.9 x knee the limiter draws at most 23.6 uA (ff_85), 1.4 uA
under the row's 25 uA. Against the schematic (next table) the extraction raises the knee by 3
to 5 mV, the slope by 4 to 6 Ohm and the fast start's peak by up to 105 mV (ss_0).

## Figures of the schematic

What was run: `signoff sim signoff/rectifier.toml lim --schematic --corner C` for each of the 11
corners, in two copies of the project, two corners at a time beside a CI run (2026-12-24, 03:17
to 03:21 UTC), with the schematic of commit 2ddbd06.

| corner | knee V | slope Ohm | rail at 1 mA V | at 1.0 V uA | at 0.9 x knee uA | PM wcs deg | PM bcs deg | overshoot mV | shunt in slow start uA | fast start peak V | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.916 | 66.3 | 4.004 | 0.235 | 17.1 | 107.6 | 107.9 | 210 | 0.014 | 3.937 | 19 |
| tt_0 | 3.908 | 59.0 | 3.985 | 0.221 | 15.1 | 106.7 | 107.0 | 205 | 0.010 | 3.913 | 19 |
| tt_85 | 3.925 | 85.9 | 4.043 | 0.270 | 21.3 | 109.7 | 110.0 | 220 | 0.029 | 3.986 | 37 |
| ss_0 | 3.969 | 56.4 | 4.042 | 0.177 | 13.8 | 107.6 | 107.8 | 206 | 0.009 | 4.044 | 34 |
| ss_85 | 4.028 | 81.4 | 4.137 | 0.216 | 19.4 | 110.6 | 110.9 | 218 | 0.017 | 4.077 | 33 |
| ff_0 | 3.873 | 65.2 | 3.959 | 0.294 | 16.9 | 105.9 | 106.2 | 203 | 0.008 | 3.923 | 24 |
| ff_85 | 3.862 | 96.5 | 3.999 | 0.359 | 23.6 | 108.8 | 109.2 | 218 | 0.038 | 3.977 | 22 |
| sf_0 | 3.914 | 58.7 | 3.990 | 0.221 | 15.2 | 107.0 | 107.3 | 208 | 0.004 | 3.930 | 24 |
| sf_85 | 3.934 | 85.2 | 4.049 | 0.270 | 21.4 | 110.1 | 110.4 | 222 | 0.013 | 4.001 | 25 |
| fs_0 | 3.901 | 59.5 | 3.979 | 0.221 | 15.0 | 106.5 | 106.7 | 203 | 0.029 | 3.898 | 19 |
| fs_85 | 3.914 | 87.1 | 4.036 | 0.270 | 21.1 | 109.4 | 109.7 | 218 | 0.065 | 3.973 | 24 |

The knee spreads from 3.862 V (ff_85) to 4.028 V (ss_85), mostly with the HBT corner, which moves
V_BE and so V_BG.

## Layout

The shunt's current must not flow in wiring that another device of the limiter stands on. In an
earlier drawing of this form (branch lim-lean, commits 78ee399 and 1674adb, not on main) the
shunt's drains and sources sat on the same Metal3 tracks as the divider, the mirrors and the
pair. The extracted slope was then 166 to 230 Ohm against 57 to 97 on the schematic, and the
rail at 1 mA reached 4.25 V at ss_85. With 1 mA drawn from the lower shunt's sources, the VSS
wiring of that drawing lifted the NMOS mirror's diode source by 14.7 mV and its output's by 5.2
mV, and the divider's foot and the tail resistor's by about 4 mV: the mirror's offset and REF's
lifted ground pass through the loop (REF's times 44/12), where a drop in the shunt's own path
is divided by the loop gain. Now the shunt has tracks of its own, VDDH and VSSH, which meet VDD
and VSS only at the landings; its drains reach VDDH by a Metal4 stub every 0.7 um along the drain
bar, its sources VSSH by a Metal2 stub every 1.0 um along the source strap, each with its own
cuts. Across the extracted resistors of that layout with the divider of 44 (commit 4cb6303; the
solve was not run again on the layout with the divider of 22), 1 mA into the shunt moves no other device's
VSS or VDD terminal by 2 mV or more; the shunt's own sources then stand 14 mV over the VSS port
and its drains 24 mV under VDD (a scratch solve of the extracted netlist's wiring resistors,
2026-12-24).

## The bench

`benches/lim.tcl` is a command bench on `benches/lib/lim.tcl`. It runs the limiter alone at the
corner signoff gives it and prints `name = value` lines. A failed run, an ngspice error, an
unparsed line or a figure outside the swept range ends it with an error. On the extracted cell it
took 97 to 226 s (ss_0) a corner on one core, three corners at a time beside a CI run (the table above).

| figure | what it is |
|---|---|
| knee_v | the rail at which the limiter's current exceeds its current with SG held at VSS (divider and reference alone) by 10 uA |
| slope_ohm | dV/dI from 100 uA above the knee's current to 1 mA |
| vmax_v | the rail with 1 mA into the limiter |
| i1v_ua, i09_ua | current drawn at 1.0 V and at 0.9 x knee, from a sweep of the rail with SG free |
| pm_wcs_deg, pm_bcs_deg, pm_deg | phase margin, worst case at each C_S and both together |
| fc_wcs_mhz, fc_bcs_mhz | unity-gain frequency of the worst case |
| overshoot_mv | largest excursion past the settled rail after a 0.5 mA step up and back |
| start_shunt_ua | largest shunt current while the rail is under 0.9 x knee, slow start |
| start_max_v, start_final_v | largest rail and final rail, fast start |

The V-I curves are slow transient ramps from 0 V with no .ic, 5 ms long, the time step capped at
2 mV of the steepest ramp: the rail fed from a source ramped behind 1 kOhm up to 1.5 mA, the rail
ramped to 4.4 V with SG held at VSS, and the rail ramped to 3.7 V with SG free. A DC sweep of the
extracted cell at ss_0 ran past the bench's 25 minutes, every point in gmin stepping: an
npn13G2 that is off, as the 38 dummies of the earlier form's npn18_n8 always were, sends ngspice's operating point there
(design review F6). The ramps stay with this form, which has no dummies. At 5 ms the current into the cell's own few pF is under 3 nA. On the
schematic of the earlier form at tt_27 the ramps gave a knee of 3.938 V against 3.934 V from DC
sweeps, the rail at 1 mA 3.986 against 3.985 V, and 0.229 against 0.228 uA at 1.0 V (2026-12-23,
22:15 and 22:26 UTC).
Every deck puts 1 TOhm from each node to ground (ngspice's rshunt), since a stacked MIM's
midpoint has no DC path.

The loop gain is measured by Tian's method at the shunt's gate. The bench splits that one net in
its copy of the netlist and inserts a series voltage source and a current source. It runs eight
cases: R_out of 1.5 and 3 kOhm in parallel with R_L = 10 kOhm, 100 uA and 1 mA of shunt current,
and C_S at its wcs and bcs values (8.004 pF a half, the kit's factors 1.1 and 0.9, the two halves
in series). R_out of 1.5 kOhm was measured on the rectifier's schematic at +10 dBm delivered,
with the substrate PNPs. The extra 0.3 mA drawn from the rail moved V_DC by 0.371 V at tt_27 and
0.391 V at ss_0 (1.41 and 1.50 kOhm). Each of those runs started from the settled state of the
+10 dBm point of the pce953 schematic sweep and ran 300 periods. 3 kOhm stands for a weaker drive. The rectifier is a resistor here, which
says nothing about its behaviour at tens of MHz.

The step is a 0.5 mA step with a 1 ns edge, on top of 0.5 mA of shunt current, at R_out = 1.5
kOhm. Without the loop the rail would move by 0.65 V. Both starts begin at 0 V with no .ic. The
rectifier is an EMF behind 1.5 kOhm, with R_L and the bcs C_S on the rail. The EMF rises to
6.2 V, the open-circuit voltage behind the largest rail seen without a limiter (5.4 V into 10
kOhm). It takes 20 us in the slow start and 100 ns in the fast one, the rise that design review
R18 names for RF switched on at +10 dBm.

The rows are in `signoff/rectifier.toml`. Run the tests with `make suite T=lim.test`.

## Dominant pole

The dominant pole is at SG, about 45 kHz at tt_27 on the schematic (the loop gain's -3 dB point
with R_out = 3 kOhm, 1 mA of shunt current and the wcs C_S, DC loop gain 33.7 dB; read from the
loop response of `signoff sim signoff/rectifier.toml lim --schematic --corner tt_27`, 2026-12-24,
03:34 UTC, 20 points a decade). SG has the highest
resistance in the loop (R_pd in parallel with the mirror outputs, under 2 MOhm) and stays under
2 V, so one MIM unit array can load it. The rail's own pole is set by C_S and the rectifier and
cannot be moved. The REF tap's pole is cancelled by the capacitive divider. The PMOS diodes and the
NMOS mirror input are low-resistance nodes. Above the dominant pole, the path from VDD to SG
through the 1 pF flattens the loop gain, and it crosses unity near the rail's pole, at 28 to 50
MHz with at least 105.8 degrees of margin (both tables above).

## Device stress

A DC sweep of the rail from 0 to 5.4 V with SG held at VSS was run on the schematic at tt_27,
ss_0, ff_85 and fs_0 (ngspice, 2026-12-24, 03:33 UTC). There the largest HBT V_CE is 1.08 V
(fs_0). The largest drain-source voltages are 3.15 V (the lower shunt device, ff_85), 3.04 V (a
PMOS copy, ff_85), 2.62 V (a PMOS cascode, fs_0), 2.52 V (an HBT cascode, ss_0) and 2.45 V (the
upper shunt device, ss_0). A DC sweep gives the stacked MIM units' midpoints no value, so they
are not covered here. This covers the pairs listed and is no substitute for the stress bench on
the extracted block.

## Mismatch

What was run: `signoff sim signoff/rectifier.toml lim --schematic --corner tt_27 --samples 40`,
the kit's mismatch models with signoff's fixed seeds (2026-12-24, 03:58 UTC, the schematic of
commit 2ddbd06), and the same in scratch copies of the project with the kit's mm_ok=0 on every
device but one group (04:02 to 04:19 UTC) and with the first form's schematic (commit 607674a,
04:20 UTC), each beside a CI run.

| schematic | mismatch on | samples with a knee | knee mean V | knee sigma mV | knee least, greatest V |
|---|---|---|---|---|---|
| this form | every device | 38 of 40 | 3.919 | 97 | 3.692, 4.076 |
| this form | the HBTs only | 40 | 3.937 | 74 | 3.794, 4.073 |
| this form | the hv MOS only | 40 | 3.916 | 42 | 3.806, 3.994 |
| this form | rhigh and rppd only | 40 | 3.913 | 16 | 3.869, 3.947 |
| the first form (8 units against 64) | every device | 40 | 3.947 | 43 | 3.868, 4.023 |

Two samples of this form stopped the bench: 0.9 x knee lay past its 3.7 V ramp, so their knees
lie over 4.11 V. Over the 38 others the rail at 1 mA had a sigma of 96 mV and reached 4.163 V,
and the fast start peaked at 4.084 V at most.

The hand calculation for the HBTs: the kit gives each npn13G2 instance an area spread of 10%
(one sigma), whatever its size, so a unit's V_BE spreads by V_T x 0.1 = 2.6 mV, and the pair's
offset by 2.6 mV x sqrt(1 + 1/8) = 2.76 mV. An offset d in the pair's V_BE difference moves the
current by d / R_e and REF by 2 (R_tail / R_e) d = 6 d, and the knee by 22/6 of that: 22 d, a
sigma of 61 mV against the 74 mV run. For the first form the same reckoning gives
2.6 mV x sqrt(1/8 + 1/64) x 7 x 45/12 = 26 mV for its HBTs, within the 43 mV run with every
device.

The rows of signoff/rectifier.toml, and the locked rail_10dbm, are judged at the corners, where
they hold. Over mismatch they do not: a knee one sigma over ss_85's extracted 4.032 V passes the
lim_knee row's 4.09 V, and the rail at 1 mA passes 4.2 V. The one-unit pair was taken for its
simulation cost in the block (design review F5, F7). More units at the same current lower each
unit's V_BE by V_T ln n (side B already runs at 0.655 V, the edge of the model's valid range),
and more current costs the current below the knee (lim_i09), so the reference needs a new
balance of units, current and cost.

Two studies in scratch copies of the project, same command (2026-12-24, 05:30 to 05:34 UTC, the
machine otherwise idle), show how far the obvious steps go:

| schematic study | samples with a knee | nominal knee V | knee mean V | knee sigma mV | knee least, greatest V |
|---|---|---|---|---|---|
| 2 units against 16, the resistors as they are | 40 | 3.849 | 3.868 | 77 | 3.684, 4.009 |
| 1 against 8, mirrors of 8/8 um PMOS and 4/8 um NMOS (8 times the gate area) | 38 of 40 | 3.937 | 3.938 | 88 | 3.742, 4.095 |

Two units against 16 at the same current lower each unit's V_BE by V_T ln 2, and the knee with it
by 67 mV, and take the sigma from 97 to 77 mV; larger mirrors take it to 88 mV. The HBTs' share
falls only as the square root of the units. Three sigma within the 54 mV that ss_85's rail at 1
mA leaves under 4.2 V asks for a sigma of about 18 mV: the HBTs' 74 mV alone would need side A of
some 17 units (and side B of 136), and the MOS (42 mV) and resistor (16 mV) shares would have to fall
with it. Otherwise the knee must sit about 0.2 V lower, where it clips the rail under the upper 25% point
of the PCE span at the typical corners (3.97 V at tt_27 in the CI runs' pce953). That choice is
open.

## Known limits

- At 0.9 x knee the limiter draws 13.8 to 23.6 uA on the extracted cell (the table above), mostly
  the reference and its copies, 1.4 uA under the row's 25 uA at ff_85. Against the 350 uA that
  R_L then takes, this is 4 to 7%.
- lim_rail is not placed in rect_ldcf and rect_sb. Placed (this layout, drc, lvs and pex passing
  in a scratch copy), one 60-period segment of pce953 at tt_27 took 10.9 to 11.1 s of transient
  against 7.0 to 8.0 s without it; its 36 rhigh and rppd segments, each an OSDI r3_cmc instance,
  are the largest part (design review F5; docs/budget.md, "lim_rail in the block"). At that cost
  the fault streams would pass their 30 minutes. The operating point of that segment also met a
  singular matrix before its gmin stepping converged, which the RF benches count as a failed run.
- The span at ss_85 with the limiter was estimated, not swept, and with the earlier form. The
  rectifier's schematic with the substrate PNPs was run at its falling 25% point (9.683 dBm
  available, 3.175 V), from that point's settled state, for 300 periods with and without that
  form on the rail (2026-12-23). The rail fell by 23.7 mV, so PCE falls by about 1.5% of itself,
  or 0.37 points. At the 7.4 points a dB that the sweep shows there, the crossing moves by about
  0.05 dB, and the extracted span of 8.81 dB would be about 8.76 dB. This form draws within 0.5
  uA of that form at 0.9 x knee at every corner (both tables).
- Over mismatch the knee spreads with a sigma of about 0.1 V (section "Mismatch"), so the rail's
  4.2 V holds at the corners only.

## Earlier forms

The first drawn form (commit d52635f and before) used `npn18_n8` (8 units against 64 with 38
dummies), a divider of 45 segments, R_tail / R_e = 7/2 and R_pd of 28 rhigh segments (about 13
MOhm). Extracted, it met every row but the fast start, which peaked at 4.448 V at ss_0 and 4.289 V
at ss_85 (`signoff sim signoff/rectifier.toml lim`, 2026-12-23, 22:15 to 22:45 UTC): its 1 pF path
from VDD to SG lifted the shunt's gate too slowly at the slow corners, against the weak pull-down;
a 1.5 pF path turned the shunt on below the knee in the slow start (96 uA at ss_0 on the
schematic). Each corner of its bench took 191 to 654 s, its operating points in gmin stepping. With the
stronger R_pd of this form the slow start's shunt current stays under 0.07 uA with the same 1 pF
path, and with the shunt's own tracks the fast start peaks at 4.125 V at most.

The lean form first had a divider of 44 segments of 0.5 x 30 um (taps REF 12, PC 14, NC 21, SHC
26) and a tail of 8 rppd segments of 1 x 20 um (commit 4cb6303): 62 r3_cmc instances with the
pull-down. Extracted, it met every row (`signoff sim signoff/rectifier.toml lim`, 2026-12-24,
02:57 to 03:02 UTC): knee 3.868 to 4.033 V, the rail at 1 mA at most 4.147 V, the fast start at
most 4.125 V (ss_0), at most 23.5 uA at 0.9 x knee. The divider of 22 and the tail of 4 keep REF's
ratio, PC and SHC; NC moves from 21/44 to 20/44, which lowers each HBT's V_CE by about 90 mV at
the knee. A divider of 11 segments of 0.5 x 120 um (REF 3, PC 4, NC 5, SHC 6, that is PC and SHC at
16/44 and 24/44) was run on the schematic at the eleven corners (2026-12-24, 03:15 to 03:18 UTC)
and left: its fast start peaked at 4.151 V at ss_0 against 4.069 V with the divider of 44, too
little margin for the extraction's rise of up to 0.1 V; its other rows stayed within 0.2 uA and
6 mV of the divider of 22.
