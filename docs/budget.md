# Budgets

## Extraction cost (design review R8)

What was run: `tclsh benches/extcost/run.tcl 3` from the project root, on 2026-12-22
(`date -Iseconds` 2026-12-22T14:10:38+00:00, with `EXTCOST_RECOPY=1` after `signoff extract
signoff/primitives.toml xpair_n_rect xpair_p_rect`), on a machine with `nproc` = 8 (AMD
EPYC, load average 0.00 at the start), ngspice-45. Each ngspice run uses one thread
(`OMP_NUM_THREADS=1`, `set num_threads=1`). It ran each netlist three times. The full output is
in `build/extcost/result.txt`.

The bench (`benches/extcost/ddcc_cell.sp`) is **one** DDCC cell (LDCF paper, Section II-A,
Fig. 3). The coupling caps are ideal, C_c = 2 pF, RFP to X and RFN to Y. `xpair_n_rect` has
XA=X, XB=Y, S=B=DC_in (the bench ground), ISO=DC_out and VSS=DC_in where the netlist has that
port. `xpair_p_rect` has XA=X, XB=Y, S=DC_out and B=DC_in (LDCF). R_L = 10 kOhm and C_S = 5 pF
sit from DC_out to DC_in. The source is a differential sine at 953 MHz, 0.6 V peak on each
side, with 25 Ohm in each leg. Models: `cornerMOShv.lib` section `mos_tt`, 27 C. The transient
is 400 ns (381 RF periods) with a fixed maximum step of period/40 = 26.23 ps, which gives 15,258
accepted timepoints and none rejected on both netlists. Only `v(dc_out)` is saved. V_DC is the
time average of DC_out - DC_in over 360 to 400 ns. On both netlists it moved 0.003% from the
320 to 360 ns window, so the run is settled.

core-seconds are user+sys CPU of the ngspice process (GNU `time`), as the median of three
runs, with the range of the three in brackets. The counts are for the two pair netlists together
and leave out the bench's own 9 elements.

| netlist | MOS | R | C | elements | nodes | matrix eqns | core-s, 400 ns | ms per cell-period | V_DC |
|---|---|---|---|---|---|---|---|---|---|
| schematic (`cells/xpair_{n,p}_rect.spice`) | 4 (ng=4 each) | 0 | 0 | 4 | 8 | 38 | 0.99 (0.97-1.02) | 2.60 | 0.7629 V |
| extracted R-C (`build/extracted/`, copied to `build/extcost/ext_*`) | 20 (one per 16 um finger, 4 of them dummies) | 109 | 95 | 224 | 79 | 219 | 5.55 (5.41-5.62) | 14.6 | 0.7676 V |

- V_DC differs by +0.61% (extracted above schematic). This shows no fault in the cells.
- The extracted run costs 5.7 times the schematic run. That is the same ratio as the PSP
  instance count (20 against 4). The 204 wiring R and C cost little by comparison.
- Cost is linear in simulated time. In a hand check, a 100 ns run of the extracted deck took
  1.47 core-s, about one quarter of the 400 ns run.

**Per-point cost at 953 MHz.** One extracted cell costs 14.6 ms of CPU per RF period. A pce953
point is the whole rectifier: two rails of three cells, so 6 cells, settled over about 100
periods (architecture, Section 5). Scaling this measurement by cell count gives about
**8.7 core-s per point** on the extracted netlist. That figure is an estimate: no full rectifier
was simulated. The same scaling gives about 1.5 s per point on the schematic.

**Against the target** "a 953 MHz point at most 6 s on one core, on the extracted netlist":

- The measured run, one cell for 400 ns, took 5.55 s. It is inside the target, but only just
  (the slowest of the three runs took 5.62 s).
- A full-rectifier point at period/40 and 100 periods would be **outside** the target, at about
  8.7 s. It would fit in 6 s with about 69 periods per point, or with a coarser step.
- Hand check, not part of `run.tcl`: with a maximum step of period/20, the extracted 400 ns run
  took 3.08 core-s, and V_DC was 0.76760 V against 0.76756 V at period/40.
- Another lever: the four dummy fingers in each cell add 20% of the MOS evaluations and do
  nothing.

The hand check with period/20 was made on the earlier extraction, before xpair_n_rect had its
substrate ring (VSS); that ring adds no MOS. The pce953 bench (a later issue) sets its step and
period count from these figures and measures its own worst run (design review R7).
