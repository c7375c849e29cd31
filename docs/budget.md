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

| bench | runs | worst run (wall s) | where | minutes |
|---|---|---|---|---|
| cmim | 1 corner | 0.16 | tt_27 | 1 |
| npn18 | 11 corners | 0.81 | ss_85 | 1 |
| rdiv | 11 corners | 0.33 | sf_85 | 1 |
| source | 11 corners (schematic) | 0.28 | fs_0 | 1 |
| pce953 | 11 corners (extracted, short form), and each spec fault's 11 | 728 | fs_0, gates_wrong_phase's block | 61 |

pce953's worst run is the extracted short form's on gates_wrong_phase's block in the fault check
of the signoff run with the blocks built (2026-12-23, 08:29 UTC, section "pce953's short form",
the time from its run folder to its last file); the clean block's worst in that run was 238 s
(ss_85), and on the schematic 208 s (fs_85, the table above).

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
| area | 68,144 um2 | 68,144 um2 | `signoff run signoff/rectifier.toml`, 2026-12-23 (05:18 UTC, the blocks built by `make blocks`) |
| wiring capacitance (`CELL.wiring_fF`) | 1111 fF | 1083 fF | same run |
| resistors in the extracted netlist | 1963 | 1882 | same run |
| RF feed, worst branch (port to a C_c's driven plate) | 0.412 Ohm on RFP and on RFN (12 cap terminals each) | | `tclsh benches/feedr.tcl build/signoff/rectifier/netlists/rect_ldcf.spice RFP` (and RFN) |
| extraction (the pex check, both blocks at once) | 7 s wall | | same run |

The MIM arrays are most of the area: 96 C_c units and 64 C_S units of 12.86 um with their spacing
take about 29,000 um2 alone, the figure of the area stretch row, so that row is out of reach with
this C_S and the stacked C_c. The feed's resistance is the node analysis of Magic's R network of
each net (benches/feedr.tcl); a second computation, a nodal solve in Python of the same netlist,
gave the same 0.412 Ohm.

## pce953's short form

signoff runs pce953 on the extracted rect_ldcf as its short form (benches/lib/short.tcl). The
guide of each corner is the full sweep of the schematic at that corner (benches/guide, `make
guide`). The search works in delivered power, where the figures lie: V_DC and PCE against
delivered power stay close to the guide's even on a broken block, while the available power
that gives a delivered power does not (cc_tenfold's block needs about 9 dB more for 1.0 V at
tt_27, 13.25 against 4.38 dBm, in the signoff run below and its fault check). So each
point aims at a delivered power, and the block's own points turn it into available power: from
the point run nearest in delivered power, along the guide's change of available power, scaled
by the block's own change against the guide's between two points around the target (or two
points at least 2 dB apart outside them). Before any point rectifies, the lowest point's V_DC
places the guide instead: in the signoff run below at tt_27, the extracted block's lowest point
lies 0.78 dB of available power off the guide by its delivered power but 0.01 dB by its V_DC,
and the block makes 1.0 V 0.12 dB under the guide's available power.

The points, in rising power: one at or under -15 dBm delivered; the brackets of the 1.0 V
crossing and of the rising 25% crossing (a bracket already held by the points run is taken as
it is); three points about the guide's peak, then more until the best has a neighbour within
0.25 dB delivered on each side (a step out to the top of a parabola where the peak lies off
the guide's); the bracket of the falling 25% crossing; one at or over +10 dBm. A crossing's
first point lies where the guide's curve, moved onto the nearest point that rectifies, crosses
the level; a bracket that does not hold widens by steps that at least double; one that holds is
refined until its two points lie within 0.25 dB delivered, each next point aimed 0.1 dB past
the interpolated crossing toward the bracket's far end. Each point starts from the nearest point
run, moved by the guide's change between the two delivered powers.

Settling: segments of 60 periods until V_DC's drift still to come, by extrapolation to zero
drift, is under the limit, and so is the storage rail's midpoint's where its approach
extrapolates (rf::settled): on the extracted block at ss_0 near the peak V_DC moved 0.05% in a
segment while the midpoint relaxed by 55 mV, and over the next 340 periods V_DC fell 0.85% with
it (a run of 400 periods from that point's start, ngspice on the signoff deck). The limit is
0.2% for the peak's points (PCE goes with V_DC squared) and 0.5% for a point a figure leans on:
the two points of each crossing's bracket, and any point within 1.5 points of 25% or 3% of
1.0 V. Every other point is a scout, settled to 2% (an end's search, which looks at delivered
power, to 10%) and firmed to the limit, from its own extrapolated state, only if a figure comes
to lean on it; the peak's points settle to 0.5%, and the best, and any point whose drift to
come could lift it to the best, are firmed to 0.2%. Every point goes through the valid-state
rule.

### The clean block at the eleven corners

`signoff run signoff/rectifier.toml` with the blocks built by `make blocks`, 2026-12-23 (08:29
UTC, the bench code of commit 155b0ee): the spec check took 317 s of wall time on 8 cores
(drc, lvs and pex 15 s before it), 15,240 periods and 1,817 core-seconds of pce953 in all, 30
core-minutes, about 0.12 core-seconds a period. core-s is the time from the corner's run folder
to its last file, one ngspice process on one thread, eight corners at a time.

| corner | points | segments | periods | core-s | pce_peak % | p1v dBm | span25 dB | pdel_err % | pout_err % |
|---|---|---|---|---|---|---|---|---|---|
| ff_0 | 13 | 18 | 1320 | 163 | 65.70 | -3.838 | 12.50 | 2.75 | 0.004 |
| ff_85 | 14 | 19 | 1500 | 175 | 56.27 | -4.191 | 11.05 | 2.07 | 0.005 |
| fs_0 | 13 | 18 | 1380 | 153 | 63.61 | -3.472 | 11.46 | 2.71 | 0.004 |
| fs_85 | 11 | 16 | 1320 | 136 | 52.92 | -3.807 | 9.66 | 2.12 | 0.005 |
| sf_0 | 15 | 20 | 1500 | 195 | 61.56 | -3.378 | 11.53 | 2.76 | 0.012 |
| sf_85 | 13 | 17 | 1260 | 141 | 51.47 | -3.658 | 9.84 | 2.22 | 0.006 |
| ss_0 | 15 | 22 | 1620 | 197 | 59.31 | -3.050 | 10.68 | 2.76 | 0.011 |
| ss_85 | 16 | 25 | 2040 | 238 | 48.82 | -3.366 | 8.84 | 2.25 | 0.008 |
| tt_0 | 14 | 16 | 1080 | 138 | 62.95 | -3.406 | 11.51 | 2.72 | 0.007 |
| tt_27 | 13 | 18 | 1320 | 166 | 59.93 | -3.547 | 11.01 | 2.51 | 0.005 |
| tt_85 | 12 | 14 | 900 | 115 | 52.56 | -3.719 | 9.81 | 2.15 | 0.005 |

The short form costs 1.9 to 4.0 core-minutes a corner on the clean block, 2.75 on average:
about the architecture's 2, and more than its 3 at sf_0, ss_0 and ss_85, where the first point
that rectifies and the peak's take the most segments.

### Against the full sweep and a stale guide

| run | corner | points | periods | core-s | pce_peak % | p1v dBm | span25 dB | pdel_err % | pout_err % |
|---|---|---|---|---|---|---|---|---|---|
| the signoff run above, short | tt_27 | 13 | 1320 | 166 | 59.93 | -3.547 | 11.01 | 2.51 | 0.005 |
| `tclsh benches/sweep.tcl one tt_27 full` on the same extracted netlist | tt_27 | 30 | 10720 | 1143 | 59.77 | -3.553 | 11.03 | 2.55 | 0.011 |
| the signoff run above, short | ss_0 | 15 | 1620 | 197 | 59.31 | -3.050 | 10.68 | 2.76 | 0.011 |
| `tclsh benches/sweep.tcl one ss_0 full`, the same netlist | ss_0 | 30 | 14400 | 1585 | 59.22 | -3.073 | 10.71 | 2.77 | 0.022 |
| `tclsh benches/sweep.tcl one tt_27 short` with ss_0's guide | tt_27 | 19 | 1440 | 183 | 60.03 | -3.530 | 10.98 | 2.51 | 0.014 |

The full sweeps ran the bench code of commit 0a7ed0f, whose RF point runner (benches/lib/rf.tcl,
pcesweep.tcl) is the signoff run's; the stale-guide run that of 155b0ee, the signoff run's. Their
core-s were taken with seven to nine ngspice processes on the 8 cores.

- Against the full sweep of the same extracted netlist the short form gives the same figures
  within 0.1 dB and 0.5 points: at tt_27 0.16 points of peak, 0.006 dB of P for 1.0 V and
  0.02 dB of span; at ss_0 0.10 points, 0.024 dB and 0.03 dB. It costs an eighth to a ninth of
  the full sweep.
- With a stale guide (ss_0's at tt_27) it gives the same figures as with its own, 0.10 points
  of peak, 0.017 dB of P for 1.0 V and 0.03 dB of span apart, at about the same cost.
- A check of the settling rule at ss_0: the peak's first point of `tclsh benches/sweep.tcl one
  ss_0 short` on the extracted netlist (the code of commit 6a828bc), its first segment's deck run
  again for 400 periods with ngspice. V_DC went from 3.676 V at 50 periods to 3.645 V at 400,
  following the midpoint from 1.917 V to 1.830 V. Before the midpoint's drift counted, the
  short form took that point as settled after 60 periods and read a peak of 60.36% there,
  1.0 point over its neighbours; with it (commit 8e3e6a9) the point ran 3 segments to 3.644 V.

### Faulty blocks, and CI

The same signoff run's faults check (3325 s of wall time) ran pce953 on each spec fault's
extracted block in four streams at once, one a fault, each running its eleven corners one after
another on one ngspice process: cc_tenfold's stream took 32.0 minutes, gates_wrong_phase's two
54.6 and 55.0 (the same block twice, for pce_peak and for p_1v), dc_link_open's 53.4. The
whole sign-off took 3643 s, 60.7 minutes: 15 s of drc, lvs and pex, 317 s of the clean
corners, then the faults.

| corner | cc_tenfold: points | periods | pce_peak % | span25 dB | gates_wrong_phase: points | periods | pce_peak % | p1v dBm | span25 dB |
|---|---|---|---|---|---|---|---|---|---|
| ff_0 | 16 | 1800 | 65.44 | 12.55 | 21 | 2500 | 49.56 | -4.148 | 10.58 |
| ff_85 | 18 | 1320 | 56.08 | 11.00 | 22 | 2140 | 43.78 | -4.233 | 8.91 |
| fs_0 | 16 | 1320 | 63.44 | 11.55 | 20 | 3640 | 48.25 | -4.004 | 10.05 |
| fs_85 | 17 | 1560 | 52.77 | 9.65 | 23 | 2320 | 41.78 | -4.073 | 8.22 |
| sf_0 | 19 | 1740 | 61.35 | 11.52 | 26 | 3100 | 47.52 | -3.394 | 8.85 |
| sf_85 | 15 | 1080 | 51.22 | 9.81 | 22 | 2200 | 40.54 | -3.535 | 7.33 |
| ss_0 | 18 | 1440 | 58.96 | 10.70 | 18 | 2080 | 45.65 | -3.413 | 8.76 |
| ss_85 | 16 | 1200 | 48.58 | 8.79 | 20 | 2200 | 38.79 | -3.386 | 6.77 |
| tt_0 | 17 | 1560 | 62.69 | 11.57 | 19 | 2620 | 48.25 | -3.709 | 9.54 |
| tt_27 | 16 | 1560 | 59.71 | 11.04 | 18 | 2380 | 46.19 | -3.742 | 9.00 |
| tt_85 | 15 | 1200 | 52.43 | 9.83 | 25 | 2260 | 41.28 | -3.825 | 7.79 |

cc_tenfold's block costs 1080 to 1800 periods a corner (15,780 in all), about the clean block's;
gates_wrong_phase's 2080 to 3640 (27,440 in all, about 5.0 core-minutes a corner at 0.12
core-seconds a period). On it the first point that rectifies reverses cell n1 and is run again
along the tag's path (about 520 periods at tt_27), and its best point lies 1.0 to 1.4 dB under the
guide's on a flat top (about 960 periods at tt_27). dc_link_open's block ended 9 of its 11 corners
with a third run along the tag's path, which fails the run (its cells n2 and n3 reverse above
the peak, and each point started from a lower one's healthy state counts anew); that entry is
aimed at p_1v, which can catch nothing while p_1v is unmet.

With the blocks in `make layout`, CI would pass its 60 minutes on the rectifier's sign-off alone,
so `make layout` leaves them out (signoff/pending). The short form on gates_wrong_phase's block
has to come down to about 3 core-minutes a corner for that stream to end in about 35 minutes.

Attempts at that block's cost, periods a corner (`tclsh benches/sweep.tcl one CORNER short` on
the extracted netlist of the fault check's copy, unless the signoff run is named):

| short form | tt_27 | tt_0 | ss_85 |
|---|---|---|---|
| as at commit e1683a2 (a shift of available power from the guide, no scouts), on the netlist of an earlier fault check of the same day | 2500 | | 2560 |
| the signoff run above (commit 155b0ee) | 2380 | 2620 | 2200 |
| the peak's first three points 2.8 tol_db apart where the middle one's PCE lies a tenth off the guide's, ends aimed 0.5 dB past the range (commit 8f445cb, 2026-12-23) | 2380 | 2020 | 2320 |

| the first point that should rectify run along the tag's path at once, RF from 0 V (a scratch copy of commit 90b7659, 2026-12-23) | 2260 | | 1840 |
| the midpoint's secant (rf::mid_next) only under 0.3 V of V_DC, each later segment from the extrapolated state (a scratch copy of commit 90b7659's code, 2026-12-23) | 2380 | | 2200 |
| each point's start with the midpoint at the reference point's share of the rail (rf::recentre), a scratch copy of the same code, 2026-12-23 | 2380 | | 2200 |
| rf::recentre moving the midpoint past a node under VSS where each half scales by 0.5 to 2, a scratch copy of the same code, 2026-12-23 | 2320 | | 2380 |

The third gave no clear gain (its first point at tt_27 crept 720 periods before settling) and
was taken back. The fourth saved 5 to 16% on this block but cost the clean block 26% more at
tt_27 (1660 periods against 1320; 1420 against 1620 at ss_0), and at fs_0 this block's first
peak point crept 1080 periods (3520 in all, against 3640): not kept. What stays costly on this
block is points whose midpoint creeps, too slowly to extrapolate, for several doubled segments.
The fifth left this block where it was (3640 periods at fs_0, the same) and moved the clean
block both ways (1620 periods at tt_27 against 1320, 1200 at ss_0 against 1620): not kept. The
sixth did not touch this block's starts at all: rf::recentre keeps a state with a node under
VSS as it is, and this block's reversed cell n1 puts one there (its first peak point still
started at 3.74 V and 1.56 V on the midpoint, for 3.00 V and 0.92 V settled, 7 segments). It
put the clean block at 1320 periods at tt_27 and ss_0 (against 1320 and 1620) and cc_tenfold's
at 1560 at tt_27 (the same): a candidate for the clean block that would need its own signoff run
and comparison with the full sweep before it stands, not taken in now.

The same guard holds back the midpoint's secant on this block: with cell n1 reversed, node C
lies under VSS in every state past the first rectifying point, rf::recentre keeps each
segment's start as extrapolated, and the midpoint approaches its state by Aitken's
extrapolation alone (the segment starts of its first peak point at fs_0 are each the
extrapolation of the segment before). The seventh attempt let the recentring act there (each half scaled by
0.5 to 2 at most): 2320 periods at tt_27, 2380 at ss_85 and 3880 at fs_0 (against 2380, 2200
and 3640), the clean block the same (1320 and 1620 at tt_27 and ss_0): no gain, not kept.

CI as it stands, with the blocks left out of `make layout`: `bash .ci/run` on a clean clone with
an empty HOME took 40 s of wall time on 8 cores and printed "459 passed, 0 failed" (2026-12-23,
commit 1678548).
