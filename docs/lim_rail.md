# lim_rail

lim_rail is the shunt limiter of the storage rail. It sits from VDD to VSS inside rect_ldcf and
rect_sb and holds the rail near 3.92 V when the rectifier delivers more than the load takes. Below
its knee it draws a fraction of a microampere at 1.0 V and tens of microamperes at 0.9 x knee,
so the top of the PCE span is kept. It is a linear regulator with one dominant pole, built from
impkit's primitives and the kit's hv devices only (architecture, section 1, "Rail limiter").

The schematic is `rectifier/lim_rail.spice` and the layout `rectifier/lim_rail.tcl` (`make layout`), 39,325 um2, which passes drc, lvs and pex in `signoff run signoff/rectifier.toml`. The layout places the library's cells and four MOS cells of the limiter (pmos_lim_mirror, pmos_lim_casc, nmos_lim_mirror, nmos_lim_shunt, each of two or four fingers, signed off in signoff/primitives.toml). VDD and VSS leave on landings at the cell's left edge, VDD on TopMetal1 and VSS on Metal5, each on a via stack onto its channel track, so that a block feeds the shunt's current there. The shunt's drains and sources have tracks of their own (VDDH, VSSH), reached from the landings by a TopMetal1 and a Metal5 strap; they meet the rest of VDD and VSS only at the landings, so no other device of the limiter stands on wiring that carries the shunt's current (see "Layout").

lim_rail is not placed in rect_ldcf and rect_sb yet. Placed, it made one RF period of the rectifier's benches cost more than twice as much, which would take the fault streams past their budget (design review F5; docs/budget.md, "lim_rail in the block"). Its rows in signoff/rectifier.toml hold it alone.

## Ports

| port | direction | what it is |
|---|---|---|
| VDD | inout | top of the storage rail, the rectifier's VDD; a TopMetal1 landing at the left edge |
| SG | inout | the shunt's gate. Leave it unconnected in a block. A testbench holds it at VSS with a source to keep the shunt off. |
| VSS | ground | bottom of the storage rail, the substrate and the tile's ground; a Metal5 landing at the left edge |

## Circuit

**Reference.** An rhigh divider of 44 equal segments (`rdiv_rhigh_lim`, about 4.4 MOhm) puts
REF at 12/44 of the rail. REF drives the tied bases of the 1:8 npn13G2 pair `npn18_n1`, one unit
against eight in one row, without dummies (`impkit::npn_pair` with use limiter; the monitor's
`npn18_n8` keeps its eight against 64). Side B has the emitter resistor R_e and both sides share
the tail resistor R_tail (`rdiv_rppd_lim`, 8 rppd segments, R_tail / R_e = 6/2). This is the
Brokaw cell of the monitor. The two collector currents are equal where REF is the pair's zero-TC
base voltage, and side A wins above it. The divider also gives the cascode gates: NC at 21/44,
PC at 14/44 and SHC at 26/44.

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
(ngspice, 2026-12-24, 03:13 UTC, the schematic of this commit). The limiter then draws 35.5 uA:
10 uA in the shunt by the knee's definition, about 11 uA in the pair, the same in the copies, and
0.9 uA in the divider.

| node or device | value |
|---|---|
| REF | 1.0545 V |
| TAIL, EB | 0.343 V, 0.400 V |
| V_BE, side A unit | 0.711 V at 5.59 uA |
| V_BE, side B unit | 0.655 V at 0.673 uA |
| V_CE, sides A and B | 0.865 V, 0.811 V |
| collector currents, A and B | 5.59 uA, 5.38 uA |
| beta, side A and side B unit | 736, 664 |
| SG | 0.596 V |
| shunt midpoint MID | 1.720 V |
| cascode gates NC, PC, SHC | 1.859 V, 1.233 V, 2.306 V |

Both sides' units run inside the model's valid V_BE range of 0.65 to 0.96 V, side B's at its
lower edge.

## Knee against the hand calculation

The hand calculation is V_BG (R_top + R_bot) / R_bot = 1.04 V x 44/12 = 3.813 V. The bench gives
3.916 V on the schematic and 3.921 V on the extracted cell at tt_27, 2.7% and 2.8% higher. Two
terms account for it. REF at the knee is 1.0545 V rather than the 1.04 V of design review R23, which
gives 3.867 V. The base currents (15.7 nA) drop 13.7 mV across the divider's 0.87 MOhm
Thevenin resistance, which moves the knee up by 50 mV. The sum is 3.917 V, against the bench's
3.916 V.

## Figures of the extracted layout

What was run: `signoff sim signoff/rectifier.toml lim --corner C` for each of the 11 corners, on
the cell that `make layout` draws at this commit, extracted by signoff with its R-C parasitics,
in six copies of the project, six corners at a time (2026-12-24, 02:57 to 03:02 UTC). The last
column is each corner's wall time.

| corner | knee V | slope Ohm | rail at 1 mA V | at 1.0 V uA | at 0.9 x knee uA | PM wcs deg | PM bcs deg | overshoot mV | shunt in slow start uA | fast start peak V | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.921 | 71.1 | 4.014 | 0.235 | 17.0 | 111.4 | 111.8 | 220 | 0.013 | 3.957 | 119 |
| tt_0 | 3.912 | 63.5 | 3.994 | 0.221 | 15.0 | 110.5 | 111.0 | 216 | 0.009 | 3.932 | 119 |
| tt_85 | 3.930 | 91.4 | 4.054 | 0.269 | 21.1 | 113.5 | 114.0 | 228 | 0.028 | 4.006 | 129 |
| ss_0 | 3.974 | 60.5 | 4.051 | 0.177 | 13.7 | 111.4 | 111.8 | 214 | 0.008 | 4.125 | 155 |
| ss_85 | 4.033 | 86.5 | 4.147 | 0.216 | 19.3 | 114.4 | 114.9 | 225 | 0.017 | 4.098 | 166 |
| ff_0 | 3.878 | 70.2 | 3.970 | 0.293 | 16.8 | 109.7 | 110.2 | 214 | 0.007 | 3.942 | 123 |
| ff_85 | 3.868 | 102.8 | 4.011 | 0.358 | 23.5 | 112.6 | 113.1 | 228 | 0.037 | 3.994 | 130 |
| sf_0 | 3.918 | 63.2 | 4.000 | 0.221 | 15.1 | 110.8 | 111.3 | 218 | 0.003 | 3.948 | 132 |
| sf_85 | 3.940 | 90.6 | 4.061 | 0.269 | 21.3 | 113.8 | 114.3 | 230 | 0.012 | 4.021 | 129 |
| fs_0 | 3.905 | 64.0 | 3.989 | 0.221 | 14.9 | 110.2 | 110.7 | 214 | 0.026 | 3.918 | 114 |
| fs_85 | 3.920 | 92.6 | 4.047 | 0.270 | 21.0 | 113.2 | 113.7 | 226 | 0.062 | 3.993 | 121 |

Every row of signoff/rectifier.toml holds at every corner. The knee spreads from 3.868 V (ff_85)
to 4.033 V (ss_85), 57 mV under its 4.09 V. The rail with 1 mA forced in stays at or under 4.147 V
(ss_85), 53 mV under 4.2 V. The phase margin is at least 109.7 degrees (ff_0). The fast start
peaks at 4.125 V (ss_0), 75 mV under 4.2 V. The slow start's shunt current stays under 0.07 uA.
At 0.9 x knee the limiter draws at most 23.5 uA (ff_85), 1.5 uA under the row's 25 uA, the
row's least margin. Against the schematic (next table) the extraction raises the knee by 4 to 6
mV and the slope by 4 to 6 Ohm.

## Figures of the schematic

What was run: `signoff sim signoff/rectifier.toml lim --schematic --corner C` for each of the 11
corners, in six copies of the project, six corners at a time (2026-12-24, 03:10 to 03:12 UTC),
with the schematic of this commit.

| corner | knee V | slope Ohm | rail at 1 mA V | at 1.0 V uA | at 0.9 x knee uA | PM wcs deg | PM bcs deg | overshoot mV | shunt in slow start uA | fast start peak V | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.916 | 66.5 | 4.004 | 0.234 | 17.0 | 107.5 | 107.8 | 210 | 0.014 | 3.940 | 30 |
| tt_0 | 3.907 | 59.3 | 3.985 | 0.220 | 15.0 | 106.6 | 106.9 | 205 | 0.010 | 3.916 | 24 |
| tt_85 | 3.924 | 86.3 | 4.042 | 0.269 | 21.1 | 109.6 | 109.9 | 219 | 0.028 | 3.988 | 29 |
| ss_0 | 3.969 | 56.5 | 4.042 | 0.177 | 13.7 | 107.5 | 107.7 | 205 | 0.008 | 4.069 | 29 |
| ss_85 | 4.027 | 81.8 | 4.136 | 0.216 | 19.3 | 110.5 | 110.8 | 218 | 0.017 | 4.079 | 26 |
| ff_0 | 3.873 | 65.5 | 3.959 | 0.293 | 16.8 | 105.8 | 106.1 | 202 | 0.007 | 3.924 | 25 |
| ff_85 | 3.862 | 96.8 | 3.999 | 0.358 | 23.5 | 108.7 | 109.1 | 218 | 0.037 | 3.977 | 27 |
| sf_0 | 3.914 | 59.0 | 3.990 | 0.220 | 15.1 | 106.9 | 107.2 | 207 | 0.004 | 3.933 | 20 |
| sf_85 | 3.934 | 85.4 | 4.049 | 0.269 | 21.3 | 109.9 | 110.3 | 221 | 0.013 | 4.002 | 26 |
| fs_0 | 3.901 | 59.7 | 3.979 | 0.220 | 14.9 | 106.3 | 106.6 | 203 | 0.029 | 3.900 | 19 |
| fs_85 | 3.914 | 87.3 | 4.035 | 0.269 | 21.0 | 109.3 | 109.6 | 218 | 0.064 | 3.974 | 24 |

The knee spreads from 3.862 V (ff_85) to 4.027 V (ss_85), mostly with the HBT corner, which moves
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
cuts. Across the extracted resistors of this layout, 1 mA into the shunt moves no other device's
VSS or VDD terminal by 2 mV or more; the shunt's own sources then stand 14 mV over the VSS port
and its drains 24 mV under VDD (a scratch solve of the extracted netlist's wiring resistors,
2026-12-24).

## The bench

`benches/lim.tcl` is a command bench on `benches/lib/lim.tcl`. It runs the limiter alone at the
corner signoff gives it and prints `name = value` lines. A failed run, an ngspice error, an
unparsed line or a figure outside the swept range ends it with an error. On the extracted cell it
took 114 to 166 s (ss_85) a corner on one core, six corners at a time (the table above).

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
with R_out = 3 kOhm, 1 mA of shunt current and the wcs C_S, DC loop gain 33.6 dB; read from the
bench's loop response of the schematic run above, 20 points a decade). SG has the highest
resistance in the loop (R_pd in parallel with the mirror outputs, under 2 MOhm) and stays under
2 V, so one MIM unit array can load it. The rail's own pole is set by C_S and the rectifier and
cannot be moved. The REF tap's pole is cancelled by the capacitive divider. The PMOS diodes and the
NMOS mirror input are low-resistance nodes. Above the dominant pole, the path from VDD to SG
through the 1 pF flattens the loop gain, and it crosses unity near the rail's pole, at 28 to 50
MHz with at least 105.8 degrees of margin (both tables above).

## Device stress

A DC sweep of the rail from 0 to 5.4 V with SG held at VSS was run on the schematic at tt_27,
ss_0, ff_85 and fs_0 (ngspice, 2026-12-24, 03:14 UTC). There the largest HBT V_CE is 1.20 V
(fs_0). The largest drain-source voltages are 3.15 V (the lower shunt device, ff_85), 3.04 V (a
PMOS copy, ff_85), 2.62 V (a PMOS cascode), 2.45 V (the upper shunt device, ss_0) and 2.40 V (an
HBT cascode, ss_0). A DC sweep gives the stacked MIM units' midpoints no value, so they are not
covered here. This covers the pairs listed and is no substitute for the stress bench on the
extracted block.

## Known limits

- At 0.9 x knee the limiter draws 13.7 to 23.5 uA on the extracted cell (the table above), mostly
  the reference and its copies, 1.5 uA under the row's 25 uA at ff_85. Against the 350 uA that
  R_L then takes, this is 4 to 7%.
- lim_rail is not placed in rect_ldcf and rect_sb. Placed (this layout, drc, lvs and pex passing
  in a scratch copy), one 60-period segment of pce953 at tt_27 took 14.9 s of transient against
  6.8 s without it, 4.8 s of the difference in the limiter's 62 rhigh and rppd segments, each an
  OSDI r3_cmc instance (design review F5; docs/budget.md, "lim_rail in the block"). At that cost
  the fault streams would pass their 30 minutes. The operating point of that segment also met a
  singular matrix before its gmin stepping converged, which the RF benches count as a failed run.
- The span at ss_85 with the limiter was estimated, not swept, and with the earlier form. The
  rectifier's schematic with the substrate PNPs was run at its falling 25% point (9.683 dBm
  available, 3.175 V), from that point's settled state, for 300 periods with and without that
  form on the rail (2026-12-23). The rail fell by 23.7 mV, so PCE falls by about 1.5% of itself,
  or 0.37 points. At the 7.4 points a dB that the sweep shows there, the crossing moves by about
  0.05 dB, and the extracted span of 8.81 dB would be about 8.76 dB. This form draws within 0.4
  uA of that form at 0.9 x knee at every corner (both tables).
- The knee's mismatch is not run: no Monte Carlo of the limiter exists yet.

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
