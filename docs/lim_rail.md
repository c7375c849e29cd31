# lim_rail

lim_rail is the shunt limiter of the storage rail. It sits from VDD to VSS inside rect_ldcf and
rect_sb and holds the rail near 3.94 V when the rectifier delivers more than the load takes. Below
its knee it draws a fraction of a microampere at 1.0 V and tens of microamperes at 0.9 x knee,
so the top of the PCE span is kept. It is a linear regulator with one dominant pole, built from
impkit's primitives and the kit's hv devices only (architecture, section 1, "Rail limiter").

The schematic is `rectifier/lim_rail.spice` and the layout `rectifier/lim_rail.tcl` (`make layout`), 43,360 um2, which passes drc, lvs and pex in `signoff run signoff/rectifier.toml`. The layout places the library's cells and four MOS cells of the limiter (pmos_lim_mirror, pmos_lim_casc, nmos_lim_mirror, nmos_lim_shunt, each of two or four fingers, signed off in signoff/primitives.toml). VDD and VSS leave on landings at the cell's left edge, VDD on TopMetal1 and VSS on Metal5, each on a via stack onto its channel track, so that a block feeds the shunt's current there.

lim_rail is not placed in rect_ldcf and rect_sb yet. Placed, it made one RF period of the rectifier's benches cost three times as much, which would take the fault streams past CI's 60 minutes (design review F5). Its rows in signoff/rectifier.toml hold it alone.

## Ports

| port | direction | what it is |
|---|---|---|
| VDD | inout | top of the storage rail, the rectifier's VDD; a TopMetal1 landing at the left edge |
| SG | inout | the shunt's gate. Leave it unconnected in a block. A testbench holds it at VSS with a source to keep the shunt off. |
| VSS | ground | bottom of the storage rail, the substrate and the tile's ground; a Metal5 landing at the left edge |

## Circuit

**Reference.** An rhigh divider of 45 equal segments (`rdiv_rhigh_lim`, about 4.4 MOhm) puts
REF at 12/45 of the rail. REF drives the tied bases of the 1:8 npn13G2 pair `npn18_n8`. Side B
(64 units) has the emitter resistor R_e and both sides share the tail resistor R_tail
(`rdiv_rppd_lim`, R_tail / R_e = 7/2). This is the Brokaw cell of the monitor. The two collector
currents are equal where REF is the pair's zero-TC base voltage, about 1.04 V, and side A wins
above it. The divider also gives the cascode gates: NC at 21/45, PC at 14/45 and SHC at 26/45.

**Error amplifier.** Two `niso_casc` NMOS cascodes (gate NC) sit on the collectors and hold each
HBT's V_CE under 1.6 V. Two hv PMOS diodes (4/2 um) take the collector currents. Side A's current
is copied into SG, and side B's is copied through an NMOS mirror (2/2 um) out of SG, so SG rises
when the rail passes the knee. PMOS cascodes with their bodies on their sources (gate PC) keep the
copies' drains within 3.3 V of VDD. R_pd (`rdiv_rhigh_trip` end to end, about 13 MOhm) and
C_SG (`cmim_ccs`, 2 pF) load SG.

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

An operating point of the schematic at tt_27 with VDD held at the knee, 3.939 V, by a source
(ngspice, 2026-12-23).
The limiter then draws 32.9 uA: 10 uA in the shunt by the knee's definition, about 10.5 uA in the
pair, the same in the copies, and 0.9 uA in the divider.

| node or device | value |
|---|---|
| REF | 1.036 V |
| TAIL | 0.382 V |
| V_BE, side A unit | 0.654 V at 0.65 uA |
| V_BE, side B unit | 0.599 V at 82 nA |
| V_CE, side A | 0.80 V |
| collector currents, A and B | 5.21 uA, 5.25 uA |
| beta, side A unit | 663 |
| SG | 0.590 V |
| shunt midpoint MID | 1.689 V |
| cascode gates NC, PC, SHC | 1.828 V, 1.212 V, 2.268 V |

Side B's units run below the model's valid V_BE range of 0.65 to 0.96 V, as the monitor's do
(design review R23). Keeping them inside it takes about 12 uA a unit, over 1.5 mA for the pair.

## Knee against the hand calculation

The hand calculation is V_BG (R_top + R_bot) / R_bot = 1.04 V x 45/12 = 3.900 V. The bench
gives 3.939 V at tt_27, 1.0% higher. Two terms account for it. REF at the knee is 1.036 V,
which gives 3.885 V. The base currents (15.7 nA) drop 13.5 mV across the divider's 0.86 MOhm
Thevenin resistance, which moves the knee up by 51 mV. The sum is 3.936 V.

## Figures of the extracted layout

What was run: `signoff sim signoff/rectifier.toml lim --corner C` for each of the 11 corners, on
the cell that `make layout` draws at commit d52635f, extracted by signoff with its R-C parasitics,
in five copies of the project, three or four corners at a time beside other work (2026-12-23,
22:15 to 22:45 UTC). The last column is each corner's wall time.

| corner | knee V | slope Ohm | rail at 1 mA V | at 1.0 V uA | at 0.9 x knee uA | PM wcs deg | PM bcs deg | overshoot mV | shunt in slow start uA | fast start peak V | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.941 | 65.9 | 4.019 | 0.230 | 16.8 | 112.7 | 112.8 | 216 | 1.67 | 3.998 | 225 |
| tt_0 | 3.935 | 62.4 | 4.007 | 0.216 | 14.8 | 111.6 | 111.7 | 211 | 3.69 | 4.040 | 209 |
| tt_85 | 3.945 | 75.7 | 4.039 | 0.270 | 20.8 | 115.2 | 115.4 | 224 | 0.47 | 4.009 | 191 |
| ss_0 | 4.003 | 60.8 | 4.071 | 0.173 | 13.5 | 112.2 | 112.3 | 206 | 1.38 | **4.448** | 236 |
| ss_85 | 4.053 | 72.8 | 4.141 | 0.216 | 19.0 | 116.0 | 116.1 | 216 | 0.20 | **4.289** | 654 |
| ff_0 | 3.894 | 65.1 | 3.971 | 0.287 | 16.5 | 111.0 | 111.1 | 214 | 8.00 | 3.953 | 194 |
| ff_85 | 3.875 | 81.1 | 3.982 | 0.359 | 23.1 | 114.4 | 114.7 | 229 | 1.06 | 3.967 | 256 |
| sf_0 | 3.939 | 61.7 | 4.009 | 0.216 | 14.9 | 112.0 | 112.1 | 213 | 1.48 | 4.124 | 253 |
| sf_85 | 3.950 | 74.3 | 4.041 | 0.270 | 20.9 | 115.6 | 115.8 | 226 | 0.23 | 4.023 | 196 |
| fs_0 | 3.932 | 63.1 | 4.005 | 0.216 | 14.8 | 111.2 | 111.3 | 210 | 8.60 | 3.960 | 234 |
| fs_85 | 3.937 | 77.4 | 4.037 | 0.270 | 20.7 | 114.8 | 115.0 | 223 | 0.98 | 3.997 | 241 |

Every row of signoff/rectifier.toml holds at every corner but the fast start's peak. The knee
spreads from 3.875 V (ff_85) to 4.053 V (ss_85), 37 mV under its 4.09 V. The rail with 1 mA forced
in stays at or under 4.141 V (ss_85). The phase margin is at least 111.0 degrees. The fast start
peaks at 4.448 V at ss_0 and 4.289 V at ss_85, over the 4.2 V of the rail's contract, and that row
is open (see "Known limits"). Against the schematic, the slope is about twice as steep (60.8 to
81.1 against 28.2 to 44.5 Ohm): the extraction adds the wiring's resistance from the landings to
the shunt, and the schematic's small MOS were then one finger each.

At tt_27 the extracted knee, 3.941 V, lies 1.1% over the hand calculation's 3.900 V (see "Knee
against the hand calculation", where the schematic's 3.939 V is taken apart).

## Figures of the schematic

What was run: `signoff sim signoff/rectifier.toml lim --schematic --corner C` for each of the 11
corners, in four copies of the project with `benches/lim_rows.toml` merged into
`signoff/rectifier.toml`, four corners at a time. This ran on 2026-12-23, 18:54 to 19:00 UTC, on
the schematic with one finger for each of the eight small MOS (before the two fingers of half the
width that the layout draws) and with the V-I curves as DC sweeps (before the ramps of the bench
now).

| corner | knee V | slope Ohm | rail at 1 mA V | at 1.0 V uA | at 0.9 x knee uA | PM wcs deg | PM bcs deg | overshoot mV | shunt in slow start uA | fast start peak V | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.939 | 31.9 | 3.983 | 0.228 | 16.8 | 108.7 | 108.9 | 212 | 1.81 | 3.908 | 91 |
| tt_0 | 3.932 | 28.8 | 3.971 | 0.214 | 14.8 | 107.8 | 107.9 | 207 | 4.24 | 3.891 | 65 |
| tt_85 | 3.944 | 40.5 | 4.003 | 0.268 | 20.9 | 110.8 | 111.2 | 222 | 0.46 | 3.939 | 97 |
| ss_0 | 3.998 | 28.2 | 4.036 | 0.172 | 13.5 | 108.6 | 108.6 | 204 | 1.50 | **4.213** | 63 |
| ss_85 | 4.050 | 38.9 | 4.105 | 0.214 | 19.0 | 111.8 | 112.1 | 217 | 0.19 | 4.057 | 139 |
| ff_0 | 3.893 | 30.5 | 3.935 | 0.286 | 16.6 | 107.0 | 107.3 | 208 | 9.58 | 3.893 | 54 |
| ff_85 | 3.877 | 44.5 | 3.946 | 0.357 | 23.2 | 109.6 | 110.3 | 226 | 1.07 | 3.914 | 103 |
| sf_0 | 3.935 | 28.2 | 3.973 | 0.214 | 14.9 | 108.1 | 108.3 | 209 | 1.71 | 3.904 | 52 |
| sf_85 | 3.948 | 39.4 | 4.005 | 0.268 | 20.9 | 111.1 | 111.6 | 224 | 0.22 | 3.952 | 101 |
| fs_0 | 3.929 | 29.4 | 3.970 | 0.214 | 14.8 | 107.5 | 107.6 | 205 | 9.83 | 3.881 | 58 |
| fs_85 | 3.938 | 41.9 | 4.001 | 0.269 | 20.8 | 110.5 | 110.9 | 221 | 0.96 | 3.928 | 85 |

The knee spreads from 3.877 V (ff_85) to 4.050 V (ss_85), mostly with the HBT corner, which
moves V_BE and so V_BG. The rail stays at or under 4.105 V with 1 mA forced into the limiter at
every corner. The fast start peak at ss_0 is 4.213 V, over the 4.2 V of the rail's contract. That
row is open (see "Known limits").

## The bench

`benches/lim.tcl` is a command bench on `benches/lib/lim.tcl`. It runs the limiter alone at the
corner signoff gives it and prints `name = value` lines. A failed run, an ngspice error, an
unparsed line or a figure outside the swept range ends it with an error. On the extracted cell it
took 191 to 654 s (ss_85, whose operating points go into gmin stepping) a corner on one core, four corners at a time beside other work.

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
npn13G2 that is off, as the pair's 38 dummies always are, sends ngspice's operating point there
(design review F6). At 5 ms the current into the cell's own few pF is under 3 nA. On the
schematic at tt_27 the ramps gave a knee of 3.938 V against 3.934 V from DC sweeps, the rail at
1 mA 3.986 against 3.985 V, and 0.229 against 0.228 uA at 1.0 V (2026-12-23, 22:15 and 22:26 UTC).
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

The dominant pole is at SG, about 14 kHz at tt_27 (the loop gain's -3 dB point with R_out = 3
kOhm and 1 mA of shunt current, DC loop gain 40.6 dB). SG has the highest resistance in the loop
(R_pd in parallel with the mirror outputs, a few MOhm) and stays under 2 V, so one MIM unit
array can load it. The rail's own pole is set by C_S and the rectifier and cannot be moved. The
REF tap's pole is cancelled by the capacitive divider. The PMOS diodes and the NMOS mirror input
are low-resistance nodes. Above the dominant pole, the path from VDD to SG through the 1 pF
flattens the loop gain, and it crosses unity near the rail's pole, at 31 to 50 MHz with at least
106.9 degrees of margin.

## Device stress

A DC sweep of the rail from 0 to 5.4 V with SG held at VSS was run at ss_0, ff_85, tt_27 and
fs_0 (ngspice, 2026-12-23). There the largest HBT V_CE is 1.14 V. The largest drain-source voltages are
3.09 V (the lower shunt device), 3.04 V (a PMOS copy), 2.33 V (an HBT cascode) and 2.32 V (the
upper shunt device). Each stacked MIM unit sees at most 2.7 V. This covers the pairs listed and
is no substitute for the stress bench on the extracted block.

## Known limits

- The fast start peaks at 4.448 V at ss_0 and 4.289 V at ss_85 on the extracted cell (4.213 V at
  ss_0 on the schematic), over 4.2 V. The 1 pF path from VDD to SG lifts the shunt's gate only a
  third as fast as the rail, and at the slow corners the shunt conducts late: at ss_0 (the fast
  start of the extracted table's run) it carries 13 uA at 3.40 V, 70 ns into the 100 ns ramp, and 815 uA at 4.41 V, 106 ns in, after which the
  rail falls to 3.83 V and climbs to 4.08 V with the loop. A 1.5 pF path brought the schematic
  to 4.151 V, but then the shunt conducts 96 uA (ss_0) and 186 uA (fs_0) under 0.9 x knee in the
  slow start, against the 10 uA that marks the knee (both forms run with this bench on the
  schematic, 2026-12-23). The committed 1 pF keeps the shunt off below the knee. Row
  `lim_start_peak` stays open, and `rail_10dbm` on the built block is the binding figure. A path
  that responds to a fast rise only (a capacitor onto a gate with a short RC to VSS, as an ESD
  clamp has) has not been tried.
- In the slow start the shunt carries up to 8.60 uA below 0.9 x knee at fs_0 and 8.00 uA at
  ff_0 on the extracted cell (9.83 and 9.58 uA on the schematic; both tables above), under the row's 10 uA. The 1 pF
  path from VDD to SG is the likely cause, since a 1.5 pF path raised it to 96 uA (ss_0) and 186 uA
  (fs_0). At -15 dBm the rail stays near 30 mV, far under the shunt's threshold, so a cold start
  there is not loaded.
- At 0.9 x knee the limiter draws 13.5 to 23.1 uA on the extracted cell (the table above), mostly the reference and
  its copies. Against the 350 uA that R_L then takes, this is 4 to 7%.
- lim_rail is not placed in rect_ldcf and rect_sb. Placed, one RF period of the extracted block
  cost three times as much: the 110 npn13G2 of npn18_n8 and the larger network (design review
  F5). The next form is a reference pair of fewer units without dummies on one net. A study of
  one such form was run on the schematic in a scratch copy of the project (2026-12-23, 22:40 to
  22:45 UTC, `signoff sim signoff/rectifier.toml lim --schematic`): one unit against eight, no
  dummies, and the tail resistor one segment shorter (R_tail / R_e = 3, which keeps the
  reference's zero-TC point, since each unit's V_BE rises by V_T ln 8). The knee stayed within
  6 mV of the committed schematic's at tt_27, ss_0, ss_85, ff_85 and fs_0 (3.937 V against
  3.938 V at tt_27, both with the ramps; the others against the table above), and the fast
  start peaked at 4.171 V at ss_0, but the slow start's shunt current rose to 27.5 uA at fs_0,
  over the 10 uA row. That current flows while the rail passes 1.8 to 2.7 V, where the pair's
  currents are still tiny and the 1 pF path from VDD lifts SG; on the 5 ms ramp of the V-I curve
  the limiter's whole current there rises smoothly to 3.6 uA at fs_0, with no hump. The same form with R_pd of four rhigh
  segments (about 1.9 MOhm, against 28) pulled SG down hard enough that the slow start's shunt
  current stayed under 0.04 uA at tt_27, ss_0, ff_0, fs_0 and ff_85, and the fast start peaked at
  4.169 V (ss_0); but the knee rose by 62 to 75 mV (4.060 V at ss_0) and at ss_85 passed 4.11 V,
  where the bench stopped since 0.9 x knee lay past its 3.7 V sweep (same copy, 22:58 to 23:03
  UTC). With the divider cut to 44
  segments as well (REF still at 12, so the knee falls by 2.2%), every row held at every corner
  of the schematic: knee 3.862 to 4.027 V, rail at 1 mA at most 4.136 V, phase margin at least
  105.7 degrees, 0.358 uA at most at 1.0 V, 23.5 uA at most at 0.9 x knee, the slow start's shunt
  current under 0.07 uA and the fast start's peak at most 4.079 V (ss_85), each corner's bench in
  19 to 32 s (same copy, 2026-12-23, 23:23 to 23:25 UTC). Their mismatch is not run.
- That last form is drawn on the branch lim-lean (commit 78ee399, not on main): npn18_n1 (one
  unit against eight in one row, `impkit::npn_pair` with use limiter), rdiv_rppd_lim of 8
  segments, rdiv_rhigh_pd (R_pd, 4 segments) and rdiv_rhigh_lim of 44, 38,840 um2; the new
  cells pass drc, lvs and pex in `signoff run signoff/primitives.toml --only drc,lvs,pex` and
  lim_rail in signoff/rectifier.toml. On the extracted cell (`signoff sim signoff/rectifier.toml
  lim`, 2026-12-23, 23:27 to 23:34 UTC) each corner took 115 to 152 s, the slow start's shunt
  current stayed under 0.03 uA and the phase margin over 108 degrees, but the slope was 200 to
  230 Ohm against 57 to 97 on the schematic, so the rail at 1 mA reached 4.287 V at ss_85 and the
  fast start 4.336 V at ss_0, both over 4.2 V. The cause is in the wiring, which both layouts
  share: across the extracted resistors alone, the VDD port lies 73 to 80 Ohm from the upper
  shunt device's drains and the VSS port 32 to 35 Ohm from the lower one's sources, since the
  shunt's current runs along the channel's 0.5 um Metal3 tracks from the landings at the left
  edge. The loop hides part of that series resistance, and a lower R_pd leaves it less loop gain
  to do so. Carrying the landings on (VDD on TopMetal1, VSS on Metal5) to the shunt's stubs
  (commit 1674adb on that branch) cut those paths to 40 and 22 to 24 Ohm, but the extracted slope
  fell only to 193 Ohm at ss_85 and 166 at ss_0 (the rail at 1 mA 4.250 V at ss_85, the fast
  start 4.314 V at ss_0, 2026-12-23, 23:35 to 23:39 UTC): single via cuts at the shunt's
  terminals stay in the path, and the lower loop gain of the stronger pull-down remains. That
  form stays off main.
- The span at ss_85 was estimated, not swept. The rectifier's schematic with the substrate PNPs
  was run at its falling 25% point (9.683 dBm available, 3.175 V), from that point's settled
  state, for 300 periods with and without lim_rail on the rail (2026-12-23). The rail fell by
  23.7 mV, so PCE falls by about 1.5% of itself, or 0.37 points. At the 7.4 points a dB that the
  sweep shows there, the crossing moves by about 0.05 dB. The extracted span of 8.81 dB would
  then be about 8.76 dB. Delivered power was not measured in these runs, and the rectifier's
  own sweep with the limiter is still to be run.
