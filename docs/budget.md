# Budgets

## Extraction cost (design review R8, R12)

The cells measured are the hv pairs as the design review's R12 left them: each device 64 um wide
in 8 fingers of 8 um, inside the hv models' valid finger width of 0.30 to 10 um (the kit's hv MOS
parameter file), with the bench and the cells as at commit 57857b4.

The bench (`benches/extcost/ddcc_cell.sp`) is **one** DDCC cell (LDCF paper, Section II-A,
Fig. 3). The coupling caps are ideal, C_c = 2 pF, RFP to X and RFN to Y. `xpair_n_rect` has
XA=X, XB=Y, S=B=DC_in (the bench ground), ISO=DC_out and VSS=DC_in. `xpair_p_rect` has XA=X,
XB=Y, S=DC_out and B=DC_in (LDCF). R_L = 10 kOhm and C_S = 5 pF sit from DC_out to DC_in. The
source is a differential sine at 953 MHz, 0.6 V peak on each side, with 25 Ohm in each leg.
Models: `cornerMOShv.lib` section `mos_tt`, 27 C. The step is fixed at one RF period over N.
Only `v(dc_out)` is saved. V_DC is the time average of DC_out - DC_in over the last 10% of the
transient; in every run below it moved at most 0.003% from the 10% before, so each run is
settled. No run rejected a timepoint.

**Runs.** All from the project root on 2026-12-22, on one machine (`nproc` = 8, Intel Xeon at
2.60 GHz, ngspice-45), one after another, each ngspice process on one thread
(`OMP_NUM_THREADS=1`, `set num_threads=1`), three runs of each netlist. The extracted netlists
come from `signoff extract signoff/primitives.toml xpair_n_rect xpair_p_rect` (20:42), copied
into `build/extcost/` by `EXTCOST_RECOPY=1 tclsh benches/extcost/run.tcl 3` (20:42:35). Each
case writes its full output to `build/extcost/<case>/result.txt`.

| run | command | started (`date -Iseconds`) | load average | step | transient |
|---|---|---|---|---|---|
| A | `tclsh benches/extcost/run.tcl 3` | 2026-12-22T20:44:46+00:00 | 0.53 | period/40 = 26.23 ps | 400 ns (381.2 periods) |
| B | `tclsh benches/extcost/run.tcl 3 --step-div 20` | 2026-12-22T20:45:17+00:00 | 0.80 | period/20 = 52.47 ps | 400 ns (381.2 periods) |
| C | `tclsh benches/extcost/run.tcl 3 --tstop 100n` | 2026-12-22T20:45:35+00:00 | 0.85 | period/40 = 26.23 ps | 100 ns (95.3 periods) |

**Netlists** (run A; B and C print the same counts). The counts are for the two pair netlists
together and leave out the bench's own 8 elements.

| netlist | MOS | R | C | nodes | matrix eqns |
|---|---|---|---|---|---|
| schematic (`cells/xpair_{n,p}_rect.spice`) | 4 (ng=8 each) | 0 | 0 | 8 | 38 |
| extracted R-C (`build/extracted/`, copied to `build/extcost/ext_*`) | 36 (one per 8 um finger, 4 of them dummies) | 213 | 95 | 127 | 379 |

**Cost.** core-s are user+sys CPU of the ngspice process (GNU `time`), the median of three runs
with their range in brackets. The point estimate scales one cell's cost per period to a pce953
point: the whole rectifier, two rails of three cells (6 cells), over 100 periods (architecture,
Section 5). It is an estimate: no full rectifier was simulated.

| run | netlist | core-s | ms per cell-period | V_DC | point, 6 cells x 100 periods | periods inside 6 s |
|---|---|---|---|---|---|---|
| A | schematic | 0.96 (0.96-1.08) | 2.52 | 0.76769 V | 1.5 s | 397 |
| A | extracted | 9.44 (9.44-9.50) | 24.76 | 0.77035 V | 14.9 s | 40 |
| B | schematic | 0.55 (0.52-0.61) | 1.44 | 0.76770 V | 0.9 s | 693 |
| B | extracted | 5.37 (5.26-5.40) | 14.09 | 0.77039 V | 8.5 s | 70 |
| C | schematic | 0.27 (0.26-0.33) | 2.83 | 0.76773 V | 1.7 s | 352 |
| C | extracted | 2.43 (2.40-2.61) | 25.50 | 0.77038 V | 15.3 s | 39 |

- V_DC of the extracted cell is 0.35% above the schematic in each run. This shows no fault in
  the cells.
- The extracted run costs 9.8 times the schematic one in run A (`ext_over_sch_cost`), close to
  the ratio of PSP instances (36 against 4): device load sets the cost, and the 308 wiring R and
  C add little to it.
- Halving the step (run B against A) takes the extracted run from 9.44 to 5.37 core-s, and V_DC
  from 0.77035 V to 0.77039 V.
- Cost follows simulated time: 100 ns (run C) took 2.43 core-s against 9.44 for 400 ns (run A).
  V_DC at 100 ns is already the 400 ns figure, 0.77038 V against 0.77035 V.
- The four dummy fingers of each cell are 4 of its 36 MOS.

**Against the target** "a 953 MHz point at most 6 s on one core, on the extracted netlist"
(`target_6s_this_run` and `target_6s_full_point_est` in each run's output):

| case | limit | figure | run |
|---|---|---|---|
| one extracted cell, 400 ns, period/40 | 6 s | 9.44 s, outside | A |
| one extracted cell, 400 ns, period/20 | 6 s | 5.37 s, inside | B |
| one extracted cell, 100 ns, period/40 | 6 s | 2.43 s, inside | C |
| point estimate, 6 cells x 100 periods, period/40 | 6 s | 14.9 s, outside | A |
| point estimate, 6 cells x 100 periods, period/20 | 6 s | 8.5 s, outside | B |

A full-rectifier point over 100 periods is outside the target at either step. It would fit in
6 s with at most 40 periods at period/40 or at most 70 at period/20 (`point_periods_in_6s`,
runs A and B). The pce953 bench (a later issue) sets its step and period count from these
figures and measures its own worst run (design review R7).

The same three commands, run from 2026-12-22T20:42:35+00:00 while other jobs were starting on
the machine (load average up to 0.88), gave extracted medians of 11.13, 8.35 and 3.87 core-s,
with the slowest of three runs up to 3.1 s over the fastest; every verdict in the table above
was the same. The figures above come from the later runs A to C, whose ranges are narrow.

Before R12 the extracted pair (4 fingers of 16 um, commit ab6fa8c) held 20 MOS, 109 R, 95 C and
79 nodes. Its timings came from another machine (AMD EPYC) and are not compared here.

## RF benches on the schematic (design review R7)

What was run: `signoff sim signoff/rectifier.toml pce953 --schematic` on 2026-12-23, from the
project root, with the benches/lib of commit "valid states: a cell is reversed past -10 mV"
(the RF point of benches/lib/rf.tcl: 20 steps a period, segments of 160 periods restarted from
the extrapolated state, at most 12 a point, settle limit 0.5%, every point under the valid-state
rule), on this machine with `nproc` = 8; signoff ran eight corners at a time, each ngspice
process on one thread. rect_ldcf is not drawn yet, so these are schematic runs (64 um pairs in
8 fingers, C_c 2.0 pF, C_S halves 8.0 pF). The whole run took 26.5 core-minutes of user time
(1587.1 s, GNU `time -v` on the signoff command) and 5 min 40 s of wall time for 11 corners. The
same sweeps one commit earlier gave the same figures and points in 22.4 core-minutes, its worst
corner 163 s against 208 s here: the machine's load moves a run by about a quarter.

A corner's time is the wall time from its run folder's netlist to its points table, one
single-threaded process. "Replaced" counts the points that settled with a cell reversed anew at
V_DC of 0.3 V or more and were run again along the tag's path; the bound is two a corner.

| corner | wall s | points | segments | RF periods | replaced | pce_peak % | p1v dBm | span25 dB | pdel_err % | pout_err % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 125 | 30 | 57 | 9920 | 0 | 60.20 | -3.38 | 10.44 | 3.12 | 0.019 |
| tt_0 | 129 | 32 | 58 | 10080 | 0 | 63.00 | -3.29 | 10.93 | 3.42 | 0.040 |
| tt_85 | 130 | 29 | 54 | 9280 | 1 | 52.31 | -3.58 | 9.32 | 2.68 | 0.004 |
| ss_0 | 133 | 31 | 58 | 10400 | 0 | 59.59 | -2.90 | 10.07 | 3.37 | 0.185 |
| ss_85 | 179 | 32 | 70 | 12800 | 1 | 48.17 | -3.17 | 8.25 | 2.77 | 0.012 |
| ff_0 | 131 | 30 | 56 | 10080 | 0 | 66.01 | -3.72 | 11.98 | 3.73 | 0.006 |
| ff_85 | 135 | 29 | 53 | 9440 | 1 | 56.34 | -4.03 | 10.47 | 2.65 | 0.005 |
| sf_0 | 134 | 31 | 59 | 10400 | 0 | 61.76 | -3.19 | 10.97 | 3.51 | 0.060 |
| sf_85 | 147 | 30 | 57 | 10240 | 0 | 50.99 | -3.45 | 9.28 | 2.78 | 0.007 |
| fs_0 | 168 | 30 | 56 | 11200 | 1 | 63.93 | -3.33 | 10.84 | 3.42 | 0.132 |
| fs_85 | 208 | 30 | 62 | 11680 | 2 | 52.51 | -3.68 | 9.15 | 2.65 | 0.004 |

- pce953: about 2.4 core-minutes a corner on the schematic, 26.5 for the 11; the bench before
  the valid-state rule (commit 6e38b9a) took 38.8, because the low-end points now settle under
  the 0.1 V floor by their move alone. The extracted block will cost about ten times as much a period (section
  above), which is what the short form must answer.
- Six points were run again along the tag's path. The five at the top of the range at 85 C
  (tt_85, ss_85, ff_85, fs_85 twice) gave the cell steps of the settled start they replaced
  within 10 mV: there the path itself reverses cell n1, by up to 0.35 V (review table, F1).
  The sixth, fs_0's g4 at 0.32 V, moved cell p1 from -0.021 to +0.072 V and V_DC from 0.314 to
  0.318 V; it lies under the 1.0 V crossing and the 25% crossings.
- pout_err_pct is largest at the lowest point of a sweep, where V_DC is a few mV and the ripple's
  share of v times i is largest; at the 1.0 V crossing it is under 0.001%.
- 39% of the sweeps' periods go to the points under 1.0 V, where the storage rail's midpoint
  and the inner nodes settle over microseconds (benches/lib/rf.tcl restarts the midpoint where
  its drift is zero).

**pout_agree against a hand calculation.** The point b1_1 of tt_27 (3.750 dBm available, its last segment,
b1_1_s4): V_DC = 1.094011 V over the last tenth, so V_DC^2 / R_L = 1.094011^2 / 10 kOhm =
119.686 uW. The mean of v(vdd) times i(vil) over the same window is 119.6864 uW and the mean
probe current 109.40109 uA, equal to V_DC / R_L; pout_err_pct there is 0.00035%. A load twice
R_L would read 50% low, as the test pce-pout-wrong-rl shows for the formula's side.

## Bench guards

A bench's `minutes` is a guard against a hang: at least five times its measured worst run, and
never under one minute. The deck benches were measured by running every corner's command that
signoff wrote (`run.log.cmd` in each run folder of `signoff sim`) under GNU `time`, all corners of
a bench at once, as signoff starts them, on 2026-12-23 with `nproc` = 8:

    for d in build/signoff/primitives.sim.rdiv/spec/rdiv/*/; do /usr/bin/time -f "%e %U $d" sh -c "$(cat $d/run.log.cmd)" & done; wait

The three RF benches were timed in the CI run of section "The extracted rectifier in CI", from
each corner's run folder to its last file, on the clean block and on every faulty block a fault
entry runs them on.

| bench | runs | worst run (wall s) | where | minutes |
|---|---|---|---|---|
| cmim | 1 corner | 0.16 | tt_27 | 1 |
| npn18 | 11 corners | 0.81 | ss_85 | 1 |
| rdiv | 11 corners | 0.33 | sf_85 | 1 |
| source | 11 corners (schematic) | 0.28 | fs_0 | 1 |
| p1v953 | 11 corners, extracted, and 11 for each of gates_wrong_phase_p1v and dc_link_open_p1v | 200 | fs_85, dc_link_open's block (clean block: 86, sf_0) | 20 |
| peak953 | 11 corners, and 11 for each of cc_tenfold and gates_wrong_phase_pce | 371 | ss_0, gates_wrong_phase's block (clean block: 89, ss_85) | 35 |
| pce953 | 11 corners, and 11 for gates_wrong_phase_span | 310 | fs_0, gates_wrong_phase's block (clean block: 144, ss_0) | 30 |
| lim | 11 corners, extracted lim_rail | 226 | ss_0, in `signoff sim` three corners at a time beside a CI run (2026-12-24, 03:20 to 03:31 UTC); the first form's worst was 654 s, ss_85 beside other work | 20 |

A faulty block's runs share the cores with four other fault streams, two corners of each at a
time, so its worst run is about twice what the same periods cost on the clean block.

## The drawn rectifier

rect_ldcf and rect_sb share one floorplan (impkit::ddcc_block): the six cells in columns n1 to p3,
the NMOS and PMOS pairs of each side by side in the middle row, the C_c of X below and of Y above,
the two C_S halves to the right. C_c is 1.0 pF (four cap_cmim units). In cells p2 and p3, whose X
and Y stand over 3.3 V against VSS at +10 dBm, each C_c is two cmim_ccs of 2.0 pF in series
(rectifier/cc_volts.tcl: 3.49 V and 4.27 V at ff_0 in the sizing study's C_c check with the
substrate PNPs, whose rail stays within 4.2 V; p1 2.78 V, n3 2.11 V). RFP and RFN come in on
TopMetal2 buses, 6 um wide, under and over the block.

| figure | rect_ldcf | rect_sb | run |
|---|---|---|---|
| area | 68,144 um2 | 68,144 um2 | the CI run of section "The extracted rectifier in CI" |
| wiring capacitance (`CELL.wiring_fF`) | 1111 fF | 1083 fF | same run |
| resistors in the extracted netlist | 2067 | 2060 | same run (`grep -ci '^R'` on each netlist) |
| RF feed, worst branch (port to a C_c's driven plate) | 0.412 Ohm on RFP and on RFN (12 cap terminals each) | | `tclsh benches/feedr.tcl build/signoff/rectifier/netlists/rect_ldcf.spice RFP` (and RFN), on the netlist of `signoff run signoff/rectifier.toml`, 2026-12-23, 05:18 UTC |
| extraction (the pex check, both blocks at once) | 9 s wall | | the CI run |

Magic names the pieces of its R network differently from one extraction to the next, so the
netlists of two runs differ in their names. The CI runs of commits c1d7196 and d07a837 gave the
same resistor count and wiring capacitance. The MIM arrays are most of the area: 96 C_c
units and 64 C_S units of 12.86 um with their spacing take about 29,000 um2 alone, the figure of
the area stretch row, so that row is out of reach with this C_S and the stacked C_c. The feed's
resistance is the node analysis of Magic's R network of each net (benches/feedr.tcl); a second
computation, a nodal solve in Python of the same netlist, gave the same 0.412 Ohm.

## The short form on the extracted rectifier

signoff measures the extracted rect_ldcf with three command benches on one library
(benches/lib/short.tcl): p1v953 for P for 1.0 V, peak953 for the peak PCE and pce953 for the
span of 25% and the ends of the range. Each prints its figure and its own worst pdel_err_pct and
pout_err_pct, adds the substrate PNPs to the netlist, and reads the guide of its corner, the full
sweep of the schematic there (benches/guide, `make guide`). A spec fault runs only the bench of
its row.

The search works in delivered power, where the figures lie: V_DC and PCE against delivered power
stay close to the guide's even on a broken block, while the available power that gives a
delivered power does not (cc_tenfold's block needs about 9 dB more for 1.0 V, 13.25 against 4.38
dBm at tt_27, in the signoff run of 08:29 UTC below). Each point aims at a delivered power, and
the block's own points turn it into available power: from the point run nearest in delivered
power, along the guide's change of available power, scaled by the block's own change against
the guide's between two points around the target.

**The first point.** Each bench climbs from 0 V along the tag's path: RF on from 0 V at the
guide's available power for the bench's place (the 1.0 V crossing, the peak, or the rising 25%
crossing), in segments of 60 periods, each from the state the one before reached, until a
segment's delivered power comes within half of tol_db (0.125 dB) of the place. Between segments
the EMF steps up by 0.25 to 4 dB, by the guide's change between the delivered power measured and
the place, or past two segments by the block's own slope. A climb that has not arrived after 8
segments stands where it ended, with a line saying so. That point's state and available power
place the rest. On the clean block each climb took one segment at every corner; on
cc_tenfold's block six, on dc_link_open's three or four and on gates_wrong_phase's one or two
(the CI run). The first point then settles like any other, except that the storage rail's
midpoint, which the climb leaves cold, holds its settling back for up to three segments while it
still moves the limit (rf::point's mid_holds).

**The rest.** p1v953 refines the 1.0 V bracket until its two points lie within 0.25 dB
delivered, each next point aimed 0.1 dB past the interpolated crossing toward the bracket's far
end; a bracket that does not hold widens by steps that at least double, and a crossing past the
range prints the range's end with a line saying so. peak953 takes its climbed point as the middle of
three and runs one 0.175 dB delivered to each side of it, then more until the best has a
neighbour within 0.25 dB on each side, stepping out to the top of a parabola where the peak lies
off the guide's. pce953 runs the rising and falling 25% brackets,
one point at or under -15 dBm delivered and one at or over +10 dBm, and prints a span of 0 with
a line where the PCE never reaches 25%.

**Settling.** Segments of 60 periods until V_DC's drift still to come, by extrapolation to zero
drift, is under the limit, and so is the storage rail's midpoint's where its approach
extrapolates (rf::settled). The limit is 0.2% for the peak's points (PCE goes with V_DC squared)
and 0.5% for a point a figure leans on. Every other point is a scout, settled to 2% and firmed
to its limit, from its own extrapolated state, only if a figure comes to lean on it. Every point
goes through the valid-state rule. A check of the rule at ss_0: the peak's first point of the
single short-form bench on the extracted netlist (commit 6a828bc), its first segment's deck run
again for 400 periods with ngspice, went from 3.676 V at 50 periods to 3.645 V at 400, following
the midpoint from 1.917 V to 1.830 V; before the midpoint's drift counted, that point was taken
as settled after 60 periods and read a peak 1.0 point over its neighbours.

**The substrate PNPs, one a net.** The extracted netlist holds 216 p+ terminals, each given the
kit's pnpMPA (emitter at the terminal, base at the body, collector at VSS). Where several
terminals' three nodes are the same nets apart from wiring resistance, the benches add one PNP
of m equal to their count instead (`netlist::with_pnps` with merge; tests pce-pnp-merge and
pce-pnp-merge-pair); the extracted netlist itself is not reduced. The comparison on one
extracted netlist, that of `signoff run signoff/rectifier.toml --only drc,lvs,pex` (2026-12-23,
13:07 UTC), the full sweep at each corner (`tclsh benches/sweep.tcl one CORNER full-terminal
NETLIST DIR` and `... full ...`, commit 408a32d):

| corner | PNPs | pce_peak % | p1v dBm | span25 dB | core-s |
|---|---|---|---|---|---|
| tt_27 | one a p+ terminal | 59.767 | -3.5532 | 11.027 | 1020 |
| tt_27 | one a net | 59.766 | -3.5529 | 11.040 | 937 |
| ss_0 | one a p+ terminal | 59.215 | -3.0734 | 10.707 | 1386 |
| ss_0 | one a net | 59.215 | -3.0731 | 10.721 | 1286 |

The merged PNPs move the figures by at most 0.001 points and 0.014 dB, within the 0.1 dB and 0.3
points that merging must meet, and save 7 to 8% of a full sweep.

### Against the full sweep and a stale guide

Each bench was run outside signoff on the same netlist as the comparison above (`tclsh
benches/sweep.tcl one CORNER BENCH NETLIST DIR GUIDE`, commit d07a837), with its own corner's
guide and with the other corner's, and held against the full sweep with merged PNPs:

| run | corner | guide | pce_peak % | p1v dBm | span25 dB |
|---|---|---|---|---|---|
| full sweep | tt_27 | | 59.766 | -3.553 | 11.040 |
| the three benches | tt_27 | tt_27 | 59.81 | -3.530 | 10.967 |
| the three benches | tt_27 | ss_0 (stale) | 59.90 | -3.508 | 11.055 |
| full sweep | ss_0 | | 59.215 | -3.073 | 10.721 |
| the three benches | ss_0 | ss_0 | 59.33 | -3.050 | 10.637 |
| the three benches | ss_0 | tt_27 (stale) | 59.21 | -3.041 | 10.613 |

With their own guides the benches give the full sweep's figures within 0.12 points and 0.084
dB. With a stale guide they hold within 0.13 points and 0.045 dB of P for 1.0 V, but pce953's
span at ss_0 with tt_27's guide lies 0.108 dB under the full sweep's, just past the 0.1 dB the
check allows (0.094 dB against the sweep with one PNP a terminal). That case is a listed miss.
Its cause is not found by a run yet. The span is the difference of two crossings, each
interpolated in a bracket of up to 0.25 dB delivered, so the two errors can add. In this case
the span errs low, toward failing span_25.

## lim_rail in the block (design review F5)

lim_rail placed in rect_ldcf (commit 131d5e9, taken back at commit d52635f) made the extracted
block 5,714 lines against 2,850: 662 devices against 376, 3,092 resistors against 2,067 and 1,957
capacitors against 404. One segment of pce953 at tt_27, the point r25_c_s1 of `signoff sim
signoff/rectifier.toml pce953 --corner tt_27` (60 periods, 1,208 time points), was run again from
copies of its deck in a scratch folder with ngspice's `rusage all`, on netlists edited for timing
only, one to three at once on the same machine (2026-12-23, 21:55 to 22:05 UTC):

| netlist | operating point s | transient s | total s |
|---|---|---|---|
| the CI run of commit d07a837 (no limiter), PNPs merged | 0.06 | 5.59 | 5.65 |
| with lim_rail, as extracted | 8.9 | 12.57 | 21.46 |
| with lim_rail, its 38 dummy HBTs left out | 0.33 | 12.33 | 12.66 |
| with lim_rail, all 110 HBTs left out | 0.12 | 8.14 | 8.26 |

A second set, run beside a CI run (so each time is longer, and only the ratios are read), took
the HBT-free netlist further: with lim_rail's 88 rhigh and rppd segments (the kit's r3_cmc
model, an OSDI device each) as plain resistors the transient fell from 1.63 to 1.33 times the
limiter-free netlist's, and leaving out the 668 coupling capacitors of lim_rail's nets as well
changed it by no more than the spread between runs (2026-12-23, 22:55 UTC).

The operating point needed true gmin stepping with the dummies in: an npn13G2 with every terminal
at 0 V, or with only its collector at 1 V, needs gmin stepping on its own. The 72 active HBTs cost
about 4.2 s of transient a segment, the rest of the limiter about 2.5 s, about half of it its resistors. At three
times the cost a period, the longest fault stream of the CI run of commit d07a837 (25.7 minutes) would take over an
hour, past CI's 60 minutes, and even without any HBT the block costs 1.46 times as much. So the
limiter stays out of the block until it is cheaper to simulate: a reference of fewer HBTs and no
dummies on one net, fewer resistor segments, and fewer periods in the RF benches' points.

The lean form (the lim_rail design note) has that reference: 9 npn13G2 and no dummies. With its
first divider of 44 segments and tail of 8 it had 62 rhigh and rppd segments; with the divider
of 22 and the tail of 4 that it has now, 36. Each form was placed in rect_ldcf in a scratch copy
of the project (drc, lvs and pex passed in `signoff run signoff/rectifier.toml --only
drc,lvs,pex`, 2026-12-24, 03:08 and 03:21 UTC), and the segment f25_0_s1 of `signoff sim
signoff/rectifier.toml pce953 --corner tt_27` (60 periods, 1,208 time points, 10.87 dBm
available) was run again from copies of its deck with `rusage all`, one deck at a time on an
otherwise idle machine (2026-12-24, 03:54 to 03:56 UTC; the block without the limiter twice):

| netlist | transient s | analysis s, with the operating point | circuit equations |
|---|---|---|---|
| without lim_rail (the block of main, same segment, 10.88 dBm) | 7.00 to 8.00 | 7.00 to 8.07 | 2,550 |
| with lim_rail, 36 r3_cmc segments, as extracted | 10.90 to 11.12 | 11.86 to 11.89 | 3,606 |
| with lim_rail, 62 r3_cmc segments, as extracted | 13.45 | 14.51 | 3,842 |

An earlier set of the same decks, with one other ngspice process beside each (2026-12-24, 03:15
to 03:25 UTC), split the cost of the 62-segment form: with its r3_cmc segments edited into plain
resistors for timing only, the transient fell from 14.86 to 10.05 s against 6.82 s without the
limiter, and with lim_rail's schematic (plain resistors, no wiring, one PSP instance a device) in
place of its extraction, to 7.98 s. So of the 8.0 s that form added, 4.8 s was its 62 r3_cmc
instances (each brings about five internal nodes and a costly evaluation), 2.1 s the extracted
wiring and the MOS split into fingers, and 1.2 s its devices as drawn in the schematic.

The form with 36 segments still makes a period about 1.5 times as costly (transient 1.36 to 1.59
times, the analysis with its operating point 1.47 to 1.70). The longest fault stream (21.9
minutes in the CI run of commit 9a52df6) would take about 33 minutes, past its 30, and the
rectifier's sign-off about 45 minutes, past its 35. Its operating point also met a singular
matrix (at a limiter node) before its dynamic gmin stepping converged, and the RF benches count
that as a failed run. The placement waits for cheaper points in the RF benches; the limiter
itself can lose little more, since its schematic alone, with no resistor model and no wiring,
already adds 17%.

Two findings for that work. First, the same deck with `.options noopiter` (the operating point
straight into gmin stepping) met no singular matrix and gave the same V_DC and node means to
seven digits (2026-12-24, 04:09 UTC, one run each beside the CI run of commit 2ddbd06); the RF
benches write no such option yet, since it is a change to the guides' sources. Second, the
climbs from 0 V are the largest share of the periods: in the CI run of commit 4cb6303 the point
that climbed took 3,720 of p1v953's 6,540 periods on the clean block at the eleven corners (57%),
4,080 of peak953's 6,120 (67%) and 3,900 of pce953's 10,980 (36%), and 25 to 64% on the faulty
blocks, 2,940 of 11,820 in the longest stream, peak953 on gates_wrong_phase's block, whose peak
search runs 7 to 11 points a corner (counted from each run folder's points.md).

## The extracted rectifier in CI

The figures of this section come from `bash .ci/run` on a clean clone of commit d07a837 with an
empty HOME (2026-12-23, 16:01 to 16:34 UTC, `nproc` = 8), which ran `signoff run
signoff/rectifier.toml` with both blocks built by `make layout`. A corner's s is the time from
its run folder to its last file, one ngspice process on one thread at a time. In the spec check
signoff ran eight corners at a time; in the faults check each fault stream ran two corners at a
time, five streams at once.

### The clean block at the eleven corners

| corner | p1v953 periods | s | p1v dBm | peak953 periods | s | pce_peak % | pce953 periods | s | span25 dB | pdel_err % | pout_err % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_0 | 540 | 51 | -3.835 | 420 | 41 | 65.66 | 840 | 106 | 12.45 | 2.73 | 0.0049 |
| ff_85 | 600 | 61 | -4.172 | 480 | 49 | 56.14 | 780 | 91 | 11.06 | 2.07 | 0.0053 |
| fs_0 | 540 | 66 | -3.484 | 720 | 72 | 63.63 | 1080 | 133 | 11.48 | 2.71 | 0.0054 |
| fs_85 | 360 | 38 | -3.787 | 480 | 52 | 52.82 | 840 | 97 | 9.66 | 2.12 | 0.0046 |
| sf_0 | 900 | 86 | -3.322 | 480 | 51 | 61.59 | 1140 | 128 | 11.53 | 2.75 | 0.0134 |
| sf_85 | 780 | 73 | -3.660 | 480 | 52 | 51.39 | 1020 | 115 | 9.87 | 2.21 | 0.0089 |
| ss_0 | 600 | 62 | -3.050 | 540 | 56 | 59.34 | 1200 | 144 | 10.64 | 2.76 | 0.0174 |
| ss_85 | 540 | 57 | -3.330 | 840 | 89 | 48.71 | 900 | 105 | 8.81 | 2.24 | 0.0119 |
| tt_0 | 480 | 56 | -3.417 | 720 | 72 | 62.95 | 1080 | 136 | 11.56 | 2.71 | 0.0085 |
| tt_27 | 540 | 58 | -3.531 | 480 | 46 | 59.81 | 1080 | 136 | 10.97 | 2.51 | 0.0082 |
| tt_85 | 660 | 70 | -3.755 | 480 | 47 | 52.59 | 900 | 105 | 9.75 | 2.15 | 0.0044 |

pdel_err and pout_err are the worst of the three benches at the corner (pce953's at every
corner). p1v953 ran 6,540 periods in 678 s, peak953 6,120 in 627 s and pce953 10,860 in 1,296
s: 23,520 periods and 43 core-minutes for the eleven corners, about 0.11 core-seconds a period
and 3.9 core-minutes a corner, against 15,240 periods and 30 core-minutes for the single bench
at commit 155b0ee (08:29 UTC below). Split, the three benches run points twice where one bench
shared them (each its own climb and its own points at the ends of its brackets), the price of a
fault stream that pays only for its row. The spec check took 380 s of wall time.

Against the specification, p_1v is met only at ff_85 (-4.17 against at most -4 dBm) and missed
by 0.95 dB at ss_0, so it stays on the open list. The peak's least margin is 13.71 points at
ss_85 (48.71 against 35%), the span's 0.81 dB at ss_85 (8.81 against 8 dB).

### Faulty blocks

Periods a corner on each faulty block, and each stream's wall time (the figures themselves are in
the rectifier user guide, section "Planted faults"):

| corner | cc_tenfold, peak953 | gates_wrong_phase_pce, peak953 | gates_wrong_phase_p1v, p1v953 | gates_wrong_phase_span, pce953 | dc_link_open_p1v, p1v953 |
|---|---|---|---|---|---|
| ff_0 | 600 | 960 | 600 | 1020 | 600 |
| ff_85 | 540 | 900 | 420 | 780 | 540 |
| fs_0 | 720 | 1020 | 660 | 1440 | 840 |
| fs_85 | 660 | 1080 | 780 | 840 | 600 |
| sf_0 | 840 | 1320 | 420 | 1080 | 600 |
| sf_85 | 720 | 1200 | 300 | 900 | 420 |
| ss_0 | 780 | 1560 | 660 | 780 | 780 |
| ss_85 | 600 | 900 | 660 | 960 | 540 |
| tt_0 | 600 | 780 | 480 | 960 | 780 |
| tt_27 | 660 | 1200 | 600 | 840 | 660 |
| tt_85 | 540 | 1260 | 420 | 960 | 600 |
| stream | 15.6 min | 25.7 min | 12.0 min | 23.1 min | 15.2 min |

- gates_wrong_phase_span is caught: its span falls under 8 dB at ss_85, sf_85 and tt_85.
- cc_tenfold and gates_wrong_phase_pce are not caught: their peaks stay over 35% at every
  corner. C_c cut tenfold is lossless, so PCE against delivered power barely moves.
- gates_wrong_phase_p1v and dc_link_open_p1v can't catch while p_1v is unmet on the clean block.
  Both blocks reach 1.0 V at lower delivered power than the clean block at most corners, so
  neither would catch with p_1v met.
- dc_link_open's block completed every corner. Its cells n2 and n3 already stand reversed at
  the climbed first point (n2 by 1.27 V at ss_0), which lies on the tag's path, and every later
  point starts from it, so no point counts as reversed anew.

The most costly stream is peak953 on gates_wrong_phase's block, 12,180 periods. Its best point
lies on a flat top about 1 dB under the guide's, so the peak search runs 7 to 11 points where
the clean block needs 4 or 5.

### Sign-off and CI against the budget

| what | measured | budget (architecture, section 8) |
|---|---|---|
| longest fault stream (gates_wrong_phase_pce) | 25.7 min | at most 30 min |
| the rectifier's sign-off (16:02:40 to 16:34:52) | 32.2 min: 15 s of drc, lvs and pex, 380 s of spec, 1551 s of faults | at most 35 min on 8 cores |
| all of CI (GNU `time` on `bash .ci/run`) | 33.1 min | at most 45 min on 8 cores, and the limit of 60 |

The RF benches spent 43 core-minutes on the clean block and 175 on the faulty blocks (10,489 s
of corner time for 42,960 periods, with ten processes on eight cores). At the clean block's 0.11
core-seconds a period the faulty blocks' periods are about 79 core-minutes, so the rectifier's
sign-off on a 2-core machine would take about 61 minutes and CI would pass its 60. That is a
known risk of a 2-core machine, not a reason to drop a corner, row or fault.

### With lim_rail's bench

`bash .ci/run` on a clean clone of commit 9a52df6 with an empty HOME (2026-12-24, 00:14 to 00:48
UTC, `nproc` = 8, the machine running CI alone) printed "545 passed, 0 failed" in 33.6 minutes.
Its rectifier sign-off ran the lim bench on the extracted lim_rail at the eleven corners beside
the three RF benches, and cc_tenfold's patch applied and ran.

| what | measured | budget (architecture, section 8) |
|---|---|---|
| longest fault stream (gates_wrong_phase_pce, 00:26:19 to 00:48:14) | 21.9 min | at most 30 min |
| the rectifier's sign-off | 33.4 min: about 30 s of drc, lvs and pex, 655 s of spec, 1317 s of faults | at most 35 min on 8 cores |
| all of CI (GNU `time` on `bash .ci/run`) | 33.6 min | at most 45 min on 8 cores, and the limit of 60 |

The lim bench took 139 to 211 s a corner (ss_85 the longest), and its corners started after most
of the RF benches' (00:20 to 00:23 UTC), so the spec check took 655 s against 380 s without it.
The other streams took 18.9 (gates_wrong_phase_span), 12.7 (cc_tenfold), 12.6
(dc_link_open_p1v) and 10.2 minutes (gates_wrong_phase_p1v). A corner of the bench spends about
a third of its time on the V-I ramps, a third on the eight loop responses (each an operating
point and two AC sweeps) and a third on the steps and starts.

The same sign-off is over its budget on a busier machine. The CI run of commit 078f21c
(2026-12-23, 22:39 to 23:19 UTC) had one ngspice process of a schematic study of lim_rail beside
it from 22:40 to 22:45 UTC, and up to three timing runs of the table in "lim_rail in the block"
around 22:55 UTC. It took 38.9 minutes: longest stream 23.7 min, the rectifier's sign-off 38.4
min (spec 849 s, faults 1424 s), with the lim bench at 199 to 361 s a corner. The margin under 35
minutes is 1.6 minutes on a machine running CI alone.

The CI run of commit 4cb6303 (the lean lim_rail with its divider of 44; 2026-12-24, 03:14 to
03:54 UTC, clean clone, empty HOME) printed "547 passed, 0 failed" in 39.8 minutes, with the
rectifier's spec check at 831 s and its faults check at 1502 s. It did not run alone: up to three
`signoff sim` runs of the lim bench, one of pce953 and the segment timings of "lim_rail in the
block" ran beside it from 03:15 to 03:31 UTC, so its times are not the budget's measure.
The CI run of commit 2ddbd06 (the divider of 22; 03:56 to 04:47 UTC) printed "547 passed, 0
failed" in 51.1 minutes, with the limiter's Monte Carlo runs of the lim_rail design note
("Mismatch"), eight processes at a time, beside it from 03:58 to 04:33 UTC: spec 1101 s, faults
1903 s. It is not the budget's measure either.

The CI run of commit 0c87d30 (the same circuits and benches as 2ddbd06; 2026-12-24, 04:50 to 05:27
UTC, clean clone, empty HOME, `nproc` = 8, the machine running CI alone) printed "547 passed, 0
failed" in 36.6 minutes:

| what | measured | budget (architecture, section 8) |
|---|---|---|
| longest fault stream (gates_wrong_phase_pce, 05:03:14 to 05:26:59) | 23.8 min | at most 30 min |
| the rectifier's sign-off (04:51:39 to 05:27:00) | 35.4 min: about 10 s of drc, lvs and pex, 680 s of spec, 1440 s of faults | at most 35 min on 8 cores |
| all of CI (GNU `time` on `bash .ci/run`) | 36.6 min | at most 45 min on 8 cores, and the limit of 60 |

The sign-off passed its 35 minutes by 0.4 minutes. The lim bench took 104 to 149 s a corner (from
its run folders' first to last file), against 139 to 211 s for the first form in the CI run of
commit 9a52df6, but it still runs last in the spec check (04:58:29 to 05:02:59 UTC), its
corners about two minutes each. The rest moved with the machine: the faults check, which runs no
lim bench, took 1440 s here against 1317, 1277 and 1223 s in the CI runs of commits 9a52df6,
805b678 and 607674a on the same benches, and its longest stream 23.8 against 21.9 minutes. A
corner of the lim bench spends about 34 s on the V-I ramps, 34 s on the eight loop responses,
43 s on the two steps (3 us at a 0.5 ns step cap each) and 14 s on the two starts (the run
folder of tt_27).

The CI run of commit 604f204 (docs only against 0c87d30; 2026-12-24, 05:34 to 06:14 UTC, clean
clone, empty HOME, the machine running CI alone) printed "547 passed, 0 failed" in 39.9 minutes.
The rectifier's sign-off took 39.0 minutes (05:35:44 to 06:14:42), over its 35: spec 673 s, faults
1664 s, the longest stream (gates_wrong_phase_pce) 27.5 minutes within its 30, and every fault
stream slower than in the run of 0c87d30 (cc_tenfold 17.8 against 15.7, dc_link_open_p1v 17.0
against 15.2, gates_wrong_phase_p1v 14.2 against 13.1, gates_wrong_phase_span 25.2 against 22.7
minutes). The longest stream ran 11,880 periods against 11,400 then (0.139 against 0.125 s a
period), and its periods were 11,820 in the run of 4cb6303, so even a fault stream's count of
periods varies a little from run to run. On the same benches the faults check has now taken
1223 to 1664 s, and the sign-off 33.4 to 39.0 minutes on a machine running CI alone: the 35-minute
budget is not held, and the budget's margin has to come from cheaper points (section "lim_rail in
the block").

### Before the split

The first signoff run with the blocks built (2026-12-23, 08:29 UTC, commit 155b0ee) measured
all five figures with one bench. Its spec check took 317 s and 30 core-minutes, but each fault
stream paid for every point of the sweep: cc_tenfold's stream took 32.0 minutes,
gates_wrong_phase's two 54.6 and 55.0, dc_link_open's 53.4, and the whole sign-off 60.7
minutes. Seven attempts at gates_wrong_phase's cost within one bench (wider peak points, a first
point along the tag's path, the midpoint's secant, recentring the midpoint, each in a scratch
copy) moved it by at most 16% and were not kept. On that block the first rectifying point
reverses cell n1, and its points crept for several doubled segments. The split into three
benches, each climbing to its own first point, brought the longest stream to 25.7 minutes.

CI as it stands: `bash .ci/run` on a clean clone of commit d07a837 with an empty HOME took 33.1
minutes of wall time on 8 cores and printed "481 passed, 0 failed" (2026-12-23, 16:01 UTC). The
same on commit 3c26df5 (17:20 UTC, the benches' code of d07a837 but for the fix of a lost
bracket, which acts only where a bench failed before) printed "525 passed, 0 failed" in 39.0
minutes, while two ngspice processes of a design study shared the machine. Its spec check took
477 s, its faults check 1825 s, and its longest stream, peak953 on gates_wrong_phase's block,
30.3 minutes, over the stream budget of 30, with the rectifier's sign-off at 38.4 minutes, over
its 35. The budget holds on a machine that runs CI alone, with 4.3 minutes to spare on the
longest stream, and not with two more processes on it.
