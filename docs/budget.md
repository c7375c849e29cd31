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

What was run: `signoff sim signoff/rectifier.toml pce953 --schematic` and `signoff sim
signoff/rectifier.toml source --schematic` on 2026-12-22 (21:48 to 21:54 UTC for pce953), from
the project root, with the committed benches/lib (the RF point of benches/lib/rf.tcl: 20 steps a
period, segments of 160 periods restarted from the extrapolated state, settle limit 0.5%),
on this machine with `nproc` = 8; signoff ran eight corners at a time, each ngspice process on
one thread. rect_ldcf is not drawn yet, so these are schematic runs (64 um pairs in 8 fingers,
C_c 2.0 pF, C_S halves 8.0 pF); the extracted block will cost more (section above: about ten
times the PSP instances of the schematic for the same pairs).

A corner's time is its sweep's wall time (the run folder's netlist to its points table), one
single-threaded process, so about its core time; the whole run took 38.8 core-minutes of user
time (GNU `time` on the signoff command) for 11 corners.

| corner | wall s | segments | points | RF periods | pce_peak % | p1v dBm | span25 dB | pdel_err % |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 206 | 65 | 31 | 11680 | 60.20 | -3.38 | 10.44 | 3.12 |
| tt_0 | 233 | 65 | 33 | 13120 | 63.00 | -3.29 | 10.94 | 3.42 |
| tt_85 | 189 | 60 | 32 | 9920 | 52.31 | -3.58 | 9.25 | 2.68 |
| ss_0 | 265 | 70 | 32 | 15040 | 59.59 | -2.90 | 10.10 | 3.37 |
| ss_85 | 254 | 74 | 33 | 14080 | 48.17 | -3.17 | 8.30 | 2.77 |
| ff_0 | 216 | 61 | 31 | 11840 | 66.01 | -3.70 | 11.98 | 3.73 |
| ff_85 | 184 | 55 | 30 | 9600 | 56.34 | -4.03 | 10.47 | 2.63 |
| sf_0 | 219 | 63 | 32 | 12160 | 61.76 | -3.20 | 10.96 | 3.50 |
| sf_85 | 212 | 61 | 31 | 11520 | 50.99 | -3.45 | 9.27 | 2.78 |
| fs_0 | 201 | 57 | 31 | 11200 | 63.93 | -3.31 | 10.85 | 3.42 |
| fs_85 | 204 | 61 | 31 | 11200 | 52.51 | -3.68 | 9.16 | 2.65 |

- pce953: about 3.5 core-minutes a corner, 39 core-minutes for the 11 corners, on the schematic;
  the worst run, ss_0, 265 s, so the bench's `minutes` is 10 (twice that, rounded up). Against
  the plan's target of 3 minutes a sweep on the extracted netlist it is over already on the
  schematic; scaled by the extraction cost above it would pass signoff's 30-minute limit for a
  run, so the rectifier's drawn pairs, period count and step must be weighed again when it is
  drawn; the sizing study reports its own core-minutes.
- source: one run of 100 periods per corner, under a second each (0.0088% at tt_27 from `signoff
  sim signoff/rectifier.toml source --schematic --corner tt_27`); `minutes` = 1.
- About 70% of a sweep's periods go to the low end and to the p1v crossing, where the storage
  rail's midpoint settles over microseconds (benches/lib/rf.tcl restarts it where its drift is
  zero).
