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
| pce953 | 11 corners (extracted, short form) | 345 | fs_0 | 29 |

pce953's worst run is the extracted short form's of the signoff run with the blocks built
(2026-12-23, section "pce953's short form"); on the schematic its worst was 208 s (fs_85, the
table above).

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
guide of each corner, the full sweep of the schematic at that corner (benches/guide, `make
guide`), gives every point its first estimate and its start. The short form runs only the points
the figures need, in rising power: one at or under -15 dBm delivered, the brackets of the 1.0 V
crossing and of the rising 25% crossing, three points about the peak and more until the best one
has a neighbour within 0.25 dB delivered on each side, the bracket of the falling 25% crossing,
and one at or over +10 dBm. Each bracket is refined by secant steps until its two points lie
within 0.25 dB of delivered power. Each point starts from the nearest point already run, moved by
the guide's change between the two powers, and runs segments of 60 periods until V_DC's
extrapolated drift is under 0.5% (0.2% for the peak's points, since PCE goes with V_DC squared).
Every point goes through the valid-state rule.

| run | corner | points | periods | core-s | pce_peak % | p1v dBm | span25 dB | pdel_err % | pout_err % |
|---|---|---|---|---|---|---|---|---|---|
| signoff run (blocks built), short | tt_27 | 14 | 1260 | 144 | 59.82 | -3.536 | 10.98 | 2.52 | 0.005 |
| same run, short | ss_0 | 15 | 2500 | 315 | 59.61 | -3.099 | 10.75 | 2.75 | 0.011 |
| `sweep.tcl one tt_27 full`, extracted | tt_27 | 30 | 9280 | 1427 | 59.71 | -3.535 | 10.97 | 2.54 | 0.011 |
| `sweep.tcl one ss_0 full`, extracted | ss_0 | 28 | 9920 | 1661 | 59.16 | -3.051 | 10.66 | 2.76 | 0.022 |
| `sweep.tcl one tt_27 short` with the ss_0 guide | tt_27 | 16 | 2400 | 281 | 59.81 | -3.548 | 11.02 | 2.50 | 0.004 |
| `sweep.tcl one tt_27 short`, cc_tenfold's netlist | tt_27 | 30 | 3700 | 506 | 59.87 | -3.526 | 10.97 | 0.75 | 348 |
| the same, gates_wrong_phase's netlist | tt_27 | 23 | 2500 | 352 | 46.00 | -3.586 | 8.72 | 2.48 | 0.005 |
| the same, gates_wrong_phase's netlist | ss_85 | 21 | 2560 | 378 | 38.74 | -3.313 | 6.54 | 2.14 | 0.008 |

The signoff run's rows were made with the bench code of commit 7a123d2 ("short form: a crossing
lies outside the range only past the range's end"), the full sweeps with that of commit 6d48610
(each replaced one low-end point, g3, under 0.5 V, which the later rule for idle cells may keep),
the stale-guide and faulty rows with that of commit e1683a2 ("short form: ends step by the
slope of their last two points"). The extracted netlists are the ones signoff wrote for the clean
block and for each fault's copy. core-s is the wall time of the corner, one ngspice process on
one thread.

- Against the full sweep of the same extracted netlist the short form gives the same figures
  within 0.1 dB and 0.5 points: at tt_27 0.11 points of peak, 0.001 dB of P for 1.0 V, 0.02 dB of
  span; at ss_0 0.45 points, 0.048 dB and 0.094 dB. It costs 2.1 to 5.8 core-minutes a corner on
  the clean block (36 in all for the 11 corners of the signoff run), about a tenth of the full
  sweep.
- With a stale guide (ss_0's at tt_27) it gives the same figures as with its own, 0.01 points of
  peak, 0.012 dB of P for 1.0 V and 0.04 dB of span apart, at twice the cost (281 s against 144 s).
- Points whose C_c voltage goes to about 0 V (cc_tenfold's lowest points) read pout_err_pct
  in the hundreds of percent: at V_DC near 0 the ripple's power is all the load takes, so
  V_DC^2 / R_L is no measure of it. Such a point lies far under the range, where the fault's
  short form steps from; the clean block's lowest point stays at 0.005%.
- A faulty block costs the short form 6 to 9 core-minutes a corner, since the guide's estimates
  are off by several dB and the brackets must widen. With four spec faults of eleven corners,
  each fault run with about one core, CI would pass 60 minutes: that is why `make layout` leaves
  the blocks out for now (signoff/pending).

CI as it stands, with the blocks left out of `make layout`, took 47 s and 44 s on two clean
clones with an empty HOME (`bash .ci/run`, 2026-12-23, 8 cores). With the blocks built, the
clean run's spec check alone took 505 s of wall time on 8 cores for 36 core-minutes of pce953, so
on a 2-core machine it would take about 18 minutes before any fault ran.
