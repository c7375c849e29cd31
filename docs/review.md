# Review table

One row for each finding of the design review of the first release's plan, and for each case
of the second review of the plan: the test or run that shows it fixed, or the part still to
build it. A row names a run only where that run was made.

| id | finding, in short | status | shown by, or still to build |
|---|---|---|---|
| R1 | the monitor spans the whole storage rail, which nothing held to 4.2 V | to build | rows rail_10dbm (rectifier) and vpair_rail, vce_hbt (monitor), on signoff/pending until their benches run |
| R2 | a hysteresis switch in R_top never turns on; one that lowers the tap oscillates | to build | bod_monitor: hv NMOS across the lowest R_bot segment, source at VSS, gated by the complement of PG_raw; hand check of both trips with the trip bench |
| R3 | xpair_n on the shared substrate shorts the rails | fixed | `xpair_n_rect` is an NBL-isolated pair (ports B, ISO) with its own substrate ring (VSS); `signoff run signoff/primitives.toml` passes drc, lvs and pex on it, and the planted fault tests/faults/nbl_dropped.patch makes lvs fail with "the ports B and VSS are shorted (that net is the substrate's)"; an open nwell ring over the NBL, which extraction can't see, is caught by the ring-closure check `make isoring` (impkit/isoring.tcl, tests/isoring.test), and the planted fault tests/faults/nbl_ring_side_deleted.patch fails it in `signoff run signoff/primitives.toml --only faults` ("open to the substrate") |
| R4 | one HBT unit on the 1x side gives a trip sigma near 2.5% | fixed in part | `npn18_n8`: 8 npn13G2 units against 64, common centroid, a ring of 38 dummies (impkit::npn_pair); passes drc, lvs and pex in `signoff run signoff/primitives.toml --only drc,lvs,pex`; tests hbt-n-under and hbt-cc-*; the fault tests/faults/npn_unit_missing.patch is caught by lvs; trip_rise_mc and hyst_mc wait for the monitor |
| R5 | a ramp that starts near the trip never sees the zero-current state | to build | the trip bench ramps 0 to 4.2 V and back with no .ic or .nodeset on monitor nodes; start-up path and its release fault |
| R6 | extraction has no vertical PNP of the LDCF junctions | built | pce953 reads $SIGNOFF_NETLIST and adds the kit's pnpMPA for each PMOS p+ terminal, emitter at the terminal, base at the body, collector at VSS, area and perimeter those the PSP model takes there (benches/lib/netlist.tcl, with_pnps); test pce-pnp-insert on the fixture tests/fixtures/pcebench/pair.spice; the schematic run `signoff sim signoff/rectifier.toml pce953 --schematic --corner tt_27` added 24; stress (with and without, case 3) is still to build |
| R7 | corners by sweeps overrun the CI budget | measured in part | pce953 steps available power on a fixed 1 dB grid extended a bounded count of steps (max_up 45, max_down 6), refines each crossing by at most 6 bisections and the peak by at most 8 points, every count fixed (benches/lib/pcesweep.tcl); tests pce-sweep-synth, pce-sweep-nospan, pce-sweep-no1v; docs/budget.md gives the core-minutes of source and pce953 on the schematic; the extracted rectifier is not drawn yet |
| R8 | narrow fingers make about 240 extracted instances and 100 s a point | measured | 8 fingers of 8 um (R12); docs/budget.md, section "Extraction cost", run `tclsh benches/extcost/run.tcl 3`: one extracted DDCC cell holds 36 MOS and 308 R and C, 9.44 core-s for 400 ns against 0.96 on the schematic; scaled to six cells and 100 periods, 14.9 s a point at period/40 and 8.5 s at period/20 (`--step-div 20`), both over the 6 s target; at most 40 or 70 periods fit, so pce953 sets its period count and step from its own measured runs |
| R12 | hv fingers of 16 um lie outside the models' valid width, 0.30 to 10 um | fixed | impkit::mos_check refuses w over the model bound hv_finger_w_max (impkit/rules.tcl, the kit's hv MOS parameter file); tests lib-{xpair,mos}-w-over-model and -w-on-model-drc; xpair_n_rect, xpair_p_rect and pbody_rect drawn as 8 fingers of 8 um pass drc, lvs and pex in `signoff run signoff/primitives.toml --only drc,lvs,pex` |
| R9 | one ngspice process keeps every vector of a sweep | built | each RF point runs its own single-threaded ngspice process that saves only RFP, RFN, their currents, VDD and the state nodes, and ends with the point (benches/lib/rf.tcl); no plot outlives its point |
| R10 | 64/96 um and 3 pF fall short after extraction at ss_0 with the wcs MIM | measured | the sizing study (sizing/results/size_rect.md, `make size-study`) ran W_n and W_p from 32 to 96 um and C_c from 1 to 3 pF at ss_0, ss_85, ff_0, ff_85, sf_0, fs_85 and tt_27 with the wcs and bcs MIM; the extraction cost measured on one drawn cell is a gain of 0.03 dB of V_DC, so no loss is taken off and none credited; the baseline 64/64 um, 2 pF stays best, least margin -1.10 dB (p_1v at ss_0) |
| R11 | `make layout` built only cells/, and the twin had an impkit row | fixed in part | `make layout` builds every cells/NAME.tcl (all five drawn cells in 1.5 s wall time on this machine, `time make layout` from an empty build/mag); blocks and `lef write` join it when drawn; the twin stays under monitor:spec:twin on signoff/pending |
| S1 | PG_raw may drop out on a full rail while rise_v, hyst_mv and false_pg all pass | not built yet | locked row monitor:spec:pg_single (trip.pg_raw_bad_edges at most 0), on signoff/pending until the trip bench counts every PG_raw edge, read before the debounce, other than one rise and one fall in each full ramp from 0 V to 4.2 V and back (a missing edge counts) |
| S2 | tile ground undefined: GND-grounded neighbours short the negative rail, VSS-referenced RF overstresses C_c | built in part | README, section Ground: the tile's ground and the substrate are VSS, GND an internal midpoint; the RF benches drive RFP and RFN DC-referenced to VSS; rect_ldcf and rect_sb stack each C_c of cells p2 and p3 as two cmim_ccs in series, the cells whose C_c stands over 3.3 V at +10 dBm in the sizing study's C_c check with the substrate PNPs (rectifier/cc_volts.tcl: p3 4.27 V, p2 3.49 V, p1 2.78 V at ff_0; test block-stack-order); the stress bench that checks every pair is still to build (vpair_10dbm) |
| S3 | an added pnpMPA doubles the clamp junction the PMOS model has, which eases rail_10dbm | not built yet | rule for stress: rail_10dbm and vpair_10dbm hold with and without the added PNPs and report the worse figure (with the PNP's junction current kept apart from the model's where the kit allows); listed under rectifier:spec:rail_10dbm and vpair_10dbm |
| R13 | without a limiter the LDCF rail sits near 5 V at +10 dBm at ss_0, and no size of the pairs moves it | measured, limiter to build | the sizing study: V_DC at +10 dBm on the schematic without the substrate PNPs 5.30 V at ss_0 (4.02 V with them), 4.63 to 5.35 V over the seven corners, the largest instantaneous rail 5.39 V (ff_0), the largest voltage across a C_c 5.25 V (XCX_p3, ff_0), so C_c must be stacked; lim_rail is listed in signoff/rectifier.toml, its drc, lvs and pex on signoff/pending |
| R14 | P for 1.0 V stalls at ss_0 and sizing alone may not reach -4 dBm | measured | sizing/results/p1v_study.md (`make p1v`, 2026-12-23, every point under the valid-state rule): at V_DC = 1.0 V at ss_0 the channels' forward conduction takes 71% of the delivered power, set by gate drive (0.20 V over V_th for the NMOS, 0.30 V for the PMOS, at the peak of the current); three attempts: own-gate NMOS -3.36 dBm with the tub bipolars (-3.44 without, the worse counts), NMOS body at a third of the cell's DC -1.73 dBm, NMOS twice as wide -2.66 dBm, against the base -2.90 dBm; the best, a, is 0.64 dB short and its 1.0 V point holds cells n1, n3 and p1 reversed by about 0.05 V along the tag's path; the row stays unmet at ss_0; the sizing study's one-at-a-time moves of W and C_c are in sizing/results/size_rect.md |
| R15 | one 1 dB step of available power moves delivered power by up to 5 dB, so crossings interpolated across it are coarse | fixed | pce953 bisects each crossing of 1.0 V and 25% and refines the peak until the bracket spans at most 0.25 dB delivered (benches/lib/pcesweep.tcl); test pce-sweep-synth; in the schematic runs of docs/budget.md (RF benches on the schematic) each 1 dB grid step moved delivered power by 1.23 to 3.68 dB (the grid points of the 11 corners' points tables, 2026-12-23) |
| R16 | on thick-oxide devices the SB peer peaks above LDCF and its rail reaches 8 V | to build | rect_sb's schematic is written (rectifier/rect_sb.spice); peer953 and limit, and each block's lim_rail, are still to build |
| R17 | a comparator on the rail swings it by volts | drawn and signed off alone, not placed | lim_rail is a linear shunt regulator whose dominant pole is its shunt gate, SG (about 45 kHz at tt_27 on the schematic, a 2 pF MIM and R_pd of about 1.9 MOhm); its rows are in signoff/rectifier.toml, and `signoff sim signoff/rectifier.toml lim` on the extracted cell of the lean form with its divider of 22 segments (2026-12-24, 03:20 to 03:31 UTC) gave a phase margin of 109.7 to 114.9 degrees at every corner, worst over R_out 1.5 and 3 kOhm, 100 uA and 1 mA of shunt and the wcs and bcs C_S, a knee of 3.866 to 4.032 V, the rail at 1 mA at most 4.146 V and the fast start from 0 V at most 4.149 V (ss_0), every row met (the lim_rail design note); rail_10dbm reads the largest instantaneous rail (locked text), on signoff/pending; lim_rail is not placed in rect_ldcf and rect_sb (F5) |
| R18 | no bench starts cold at +10 dBm, and a dead "shunt on" state would stop a -15 dBm cold start | built on lim_rail alone | lim_rail has nothing to start: its pair takes its current from the divider tap, and R_pd holds SG at VSS with no current; the lim bench's slow start (EMF ramped to 6.2 V in 20 us behind 1.5 kOhm, no .ic) keeps the shunt under 0.07 uA below 0.9 x knee at every corner on the extracted cell, and its fast start (100 ns) peaks at 4.149 V at most (ss_0; the run of R17); stress with RF switched on from 0 V, and the start-up fault, wait for lim_rail in the block |
| R20 | with one limiter in both blocks vlim_below_peer measures the limiter's slope | to build | one identical lim_rail, the row reported as built with the cores' figures beside it |
| R21 | the own-gate NMOS forward-biases its pwell/NBL junction and its n+/pwell/NBL NPN, which no bench models | measured | attempt a of the p_1v study, scored with the tub PNP (the kit's pnpMPA scaled to the tub) and the n+/pwell/NBL NPN (sizing/p1v_npn.lib, a stated gain of 10) added: -3.36 dBm with them, -3.44 without, the worse reported; peak PCE falls from 59.1% to 45.9% with them (runs dt.ss_0, dtbj.ss_0 of 2026-12-23 in sizing/results/p1v_study.md); not taken into the block |
| R19 | the rail limiter brings npn13G2 onto a 4 V rail, and only the monitor held V_CE to 1.6 V | built in part | lim_rail's cascodes hold each HBT's V_CE at most 1.08 V in a DC sweep of the schematic to 5.4 V with SG at VSS at tt_27, ss_0, ff_85 and fs_0 (the lim_rail design note, "Device stress"); lim_rail passes drc, lvs and pex in signoff/rectifier.toml; the locked row rectifier:spec:vce_10dbm (stress.vce_max_v at most 1.6 V) stays on signoff/pending until the stress bench exists and lim_rail is in the block |
| R22 | N = 2 against 16 gives a trip sigma near 2% before resistor and mirror mismatch | fixed in part | N = 8 in `npn18_n8`; the generator refuses N under 8 naming R22 (test hbt-n-under); the trip's Monte Carlo waits for the monitor |
| P1 | (found building the benches) ngspice takes any node named gnd as its ground, node 0, even a port of a subcircuit: the storage rail's midpoint, GND in the architecture, would be shorted to VSS in every simulation | fixed | the midpoint port is named VMID in rectifier/rect_ldcf.spice and rect_sb.spice; test pce-gnd-trap: a 1 kOhm divider through a subcircuit port draws 1 mA from 1 V when the port is gnd (its lower resistor shorted) and 0.5 mA when it is vmid |
| R24 | coupling capacitors cut tenfold hardly move PCE against delivered power, so spec:pce_peak may not catch the fault | listed, not caught | the patch tests/faults/cc_tenfold.patch cuts every C_c tenfold in the schematic and the layout alike (units of 4.03 um, 25.0 fF); in the faults check of the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") peak953 on its extracted block gave a peak of 48.37% (ss_85) to 65.40% (ff_0), over the row's 35% at all eleven corners; it stays a listed fault with these figures (signoff/pending); neither the design nor the row is changed to catch it |
| R25 | one pair's gates on the wrong phase is caught only where the clean peak is lowest | caught by span_25 | the patch tests/faults/gates_wrong_phase.patch gives the NMOS pair of cell n1 its XB bar from X, in the layout (a Metal4 link between its bars) and in the schematic alike; in the faults check of the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") its entry gates_wrong_phase_span is caught (pce953: 6.60 dB at ss_85, 7.26 at sf_85, 7.63 at tt_85 against at least 8); gates_wrong_phase_pce is not (peak953: 38.93% at ss_85 to 49.61% at ff_0), nor can gates_wrong_phase_p1v and dc_link_open_p1v catch while p_1v is unmet; all three stay listed with their figures (signoff/pending, R37) |
| R26 | attempts a and b of the p_1v study scored states with a reversed cell | fixed | the valid-state rule in benches/lib/rf.tcl (rf::valid_point): every settled point reports its six cell steps; a point with a cell reversed anew at V_DC of 0.3 V or more is replaced by a run along the tag's path (RF on from 0 V, the EMF ramped over 160 periods within the run, then settled), whose state stands; at most two a corner; tests pce-valid-*; pce953, the sizing study and the p_1v study go through it; attempts a and b run again under it: sizing/results/p1v_study.md (`make p1v`, 2026-12-23): a gives -3.36 dBm (dtbj.ss_0, the worse of -3.44 without the tub bipolars and -3.36 with them, as before the rule), b gives -1.73 dBm, 1.17 dB worse than the base's -2.90 dBm, so its earlier -3.46 dBm came from the reversed state; along the tag's path b's cell p1 runs reversed by 2.56 V at its 1.0 V point |
| R27 | rdiv's `minutes = 0.01` timed out under load | fixed | every bench's `minutes` is at least five times its measured worst run and at least 1 (signoff/primitives.toml, signoff/rectifier.toml); the worst runs and the commands that measured them are in docs/budget.md, section "Bench guards" |
| R28 | the full sweep on the extracted rectifier would cost about ten times the schematic | built | the short form as three benches, p1v953, peak953 and pce953 (benches/lib/short.tcl), guided by the schematic's full sweep of each corner (benches/guide, `make guide`), searching in delivered power with the block's own map of available power: 23,520 periods and 43 core-minutes for the eleven corners in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI"); on the netlist of 13:07 UTC the benches gave the full sweep's figures within 0.12 points and 0.084 dB at tt_27 and ss_0, the full sweeps 9,920 and 12,320 periods a corner (docs/budget.md, "Against the full sweep and a stale guide") |
| R29 | the benches' targets leave no room in CI's budget | met on 8 cores | in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") the longest fault stream took 25.7 minutes (peak953 on gates_wrong_phase's block), the rectifier's sign-off 32.2 and all of CI 33.1, against 30, 35 and 45; both blocks are in `make layout`; on 2 cores the sign-off would take about 61 minutes by the periods run, a stated risk (docs/budget.md, "Sign-off and CI against the budget"); the CI run of commit 3c26df5, with two more ngspice processes on the machine, took 30.3 minutes on that stream and 38.4 on the sign-off, over both budgets (docs/budget.md, "Before the split", last paragraph) |
| R30 | a short settle window passes a drift that the midpoint's time constant hides | built | every point, in the full sweep and the short form, settles only when V_DC's extrapolation to zero drift (Aitken over three windows a quarter of the segment apart) leaves under the limit to come, and so does the storage rail's midpoint's where its approach extrapolates (rf::settled; tests pce-settled, pce-settled-mid, pce-point-*, pce-aitken): on the extracted block at ss_0 a point near the peak whose V_DC moved 0.05% in its first segment fell 0.85% over the next 340 periods with the midpoint, and had read a peak of 60.36% against its neighbours' 59.3%; under 0.1 V of V_DC only the move over the last tenth counts (pce-settled-floor); the short form with another corner's guide (ss_0's at tt_27) gives the same figures within 0.10 points and 0.03 dB at about the same cost (docs/budget.md) |
| R31 | a really reversed cell makes every point rerun until a time-out | built | a run along the tag's path stands whatever its cells do, and a point whose reversed cells were not rectifying in its start stands without a rerun (pce-valid-inherited, pce-valid-idle); the runs are bounded at two a corner, a third fails the run at once (pce-valid-third); a crossing outside the range prints the range's end with a line (tests short-never, short-p1v); a bench's climbed first point stands on the tag's path and later points start from it, so dc_link_open's block, whose cells n2 and n3 stand reversed there, completed all eleven corners of p1v953 in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") (F2) |
| R32 | a rerun at the point's power that disagreed failed a healthy block | fixed | the run along the tag's path ramps the EMF from 0 V within the run (test pce-ramp-deck) and replaces the point; the bench fails only when that run does not settle (pce-valid-ramp-unsettled); every corner of `signoff sim signoff/rectifier.toml pce953 --schematic` completes under the rule (docs/budget.md) |
| R33 | the short form's pdel_agree never sees the ends of the range | built | the short form always runs a point at or under -15 dBm delivered and one at or over +10 dBm (short::end; test short-figures checks both ends) |
| R34 | no row held the load's power against V_DC^2 / R_L | built | locked row pout_agree: pce953 prints pout_err_pct, the worst point's difference between the mean of v times i through the load's own probe (VIL) and V_DC^2 / R_L (power::load); tests pce-pout-r (0 within rounding), pce-pout-probe (2%), pce-pout-wrong-rl (100%) and the unreadable samples; on the schematic worst 0.185% at ss_0 (its lowest point, V_DC 0.6 mV), under 0.001% at the 1.0 V crossing; the hand calculation at one point is in docs/budget.md |
| F1 | (found running the valid-state rule) at the top of the range at 85 C the negative rail's lowest cell n1 runs reversed on the tag's path too, its node C up to 0.35 V below VSS | measured, to build | the schematic sweeps of docs/budget.md (RF benches on the schematic) at tt_85, ss_85, ff_85 and fs_85: the run along the tag's path gives the settled start's steps within 10 mV (n1 from -0.02 to -0.35 V, at fs_85 n2 -0.013 V too); n1's NBL tub (ISO at C) then stands forward-biased against its pwell and the substrate at VSS; the stress bench (vpair_10dbm, rail_10dbm) and lim_rail, which holds the rail under that power, are to show it gone or harmless |
| F2 | (found in the fault check of 2026-12-23) on dc_link_open's block cells n2 and n3 reverse above its peak, and the single short-form bench, whose points started from the nearest point run, started each point there from a lower point's healthy state, so each counted as reversed anew: 9 of the 11 corners ended on a third run along the tag's path, which fails the run | fixed by the climb | each bench now climbs to its first point along the tag's path and starts its later points from it; in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") p1v953 on dc_link_open's block completed every corner with no rerun, its block reaching 1.0 V at -4.00 (ss_85) to -5.50 dBm (ff_0), lower than the clean block at every corner, so the entry dc_link_open_p1v stays listed (signoff/pending) |
| R35 | the first budget of the split did not follow from the measured figures | met on 8 cores but for the sign-off, which passed its 35 minutes in the last two CI runs | architecture section 8's budget (a fault stream at most 30 minutes, the rectifier's sign-off 35, CI 45 on 8 cores) measured in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI"): streams of 12.0 to 25.7 minutes, sign-off 32.2, CI 33.1; each bench's periods and seconds a corner on the clean block and on each faulty block it serves are in docs/budget.md, "The extracted rectifier in CI"; a 2-core machine would take about 61 minutes for the sign-off, a stated risk; with the lim bench in the spec check (CI run of commit 9a52df6, 2026-12-24, 00:14 UTC, the machine running CI alone) the longest stream took 21.9 minutes, the sign-off 33.4 (spec 655 s against 380) and CI 33.6; the CI run of commit 078f21c, with other runs beside it, took 38.4 minutes for the sign-off, over 35 (docs/budget.md, "With lim_rail's bench"); the CI run of commit 0c87d30 (2026-12-24, 04:50 UTC, the machine running CI alone, the lean lim_rail) took 35.4 minutes for the sign-off, over its 35, with the longest stream at 23.8 and CI at 36.6; its faults check, which runs no lim bench, took 1440 s against 1223 to 1317 s in three earlier runs of the same benches (docs/budget.md, "With lim_rail's bench"); the CI run of commit 604f204 (06:14 UTC, alone, docs only against 0c87d30) took 39.0 minutes for the sign-off, with the longest stream at 27.5 and CI at 39.9; the same benches' faults check has taken 1223 to 1664 s, so the sign-off budget waits for cheaper points |
| R36 | split, peak953 and p1v953 start at the guide's available power, far from the place on a block whose input differs | built, one listed miss | each bench climbs from 0 V along the tag's path until the measured delivered power reaches its place (short::first; tests short-climb-stops, short-climb-first, short-climb-bound, short-climb-top); in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") cc_tenfold's block took six climbing segments, the clean block one; the benches against the full sweep of the same netlist at tt_27 and ss_0 are within 0.12 points and 0.084 dB; with a stale guide pce953's span at ss_0 (tt_27's guide) lies 0.108 dB under the full sweep's, past the 0.1 dB the check allows: a listed miss (docs/budget.md, "Against the full sweep and a stale guide") |
| R37 | gates_wrong_phase's extracted block keeps its peak and reaches 1.0 V at lower power, so only span_25 sees it | built | the entry gates_wrong_phase_span (fails spec:span_25) is caught in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") (6.60 dB at ss_85, 7.26 at sf_85, 7.63 at tt_85); gates_wrong_phase_pce (peak 38.93 to 49.61%) and gates_wrong_phase_p1v (1.0 V at -3.33 to -4.18 dBm, lower than the clean block at 9 of 11 corners) stay listed misses with these figures on signoff/pending |
| R38 | p_1v's out-of-reach record set unlike figures side by side and left attempts without netlist, corner or baseline | recorded, row open | the rectifier user guide, section "P for 1.0 V": each attempt with its netlist, corner, run and baseline on the same netlist and corner (attempt a -0.46 dB on the schematic, -0.56 dB as a netlist edit of the extracted block, -3.61 dBm, still 0.39 dB short), why attempt a was not drawn, what limits the drawn block (NMOS forward conduction, 41.7% of the delivered power at 0.20 V of overdrive) and why gates_wrong_phase's block reaches 1.0 V 0.28 dB lower (its reversed cell n1 leaves five cells at larger steps and smaller drops), from `tclsh sizing/p1v_extracted.tcl --all` on the CI run's netlists (tests tests/p1v_extracted.test); p_1v stays on signoff/pending with -3.05 dBm at ss_0; no out_of_reach record is written |
| R39 | split benches could drop the substrate PNPs or carry a wrong load unseen | built | p1v953, peak953 and pce953 are command benches on one library (benches/lib/short.tcl) that adds the PNPs (`pcesweep::prepare`) and prints each bench's own pdel_err_pct and pout_err_pct, bound by the locked rows pdel_agree_p1v, pout_agree_p1v, pdel_agree_peak, pout_agree_peak, pdel_agree and pout_agree; in the CI run of commit d07a837 (2026-12-23, 16:01 UTC, docs/budget.md, "The extracted rectifier in CI") the worst were 2.14%, 0.0009%, 2.69%, 0.0014%, 2.76% and 0.017%; the figure names are held to the limits' rows by test short-figure-names |
| F3 | (found running the three benches on the schematic) a crossing's bracket was lost when a climbed scout that read V_DC high was firmed, so p1v953 failed at 5 of 11 corners and pce953 at 6 of `signoff sim signoff/rectifier.toml BENCH --schematic`, though never on the extracted block in CI | fixed | short::crossing searches again from the points run, at most max_lost (2) times (tests short-bracket-lost, short-bracket-lost-bound); the same sims then completed every corner (the schematic record of the rectifier user guide's table); a run that completed before is unchanged |
| F4 | (found at the corner crossings) slow MOS with the best-case MIM is the block's hardest case | listed | `make crossings` on the CI run's netlist: p_1v misses at 7 of 8 crossings, worst -3.04 dBm at ss_bcs_0 (0.01 dB over ss_0), and ss_bcs_85 holds the least peak (48.35%) and span (8.48 dB) margins of every corner run; on signoff/pending (in the row of p_1v) to join the locked corners |
| F5 | (found placing lim_rail in rect_ldcf) the drawn limiter triples the RF benches' cost a period, and an npn13G2 that is off sends ngspice's operating point into gmin stepping | measured; the placement waits for a cheaper reference | lim_rail placed right of rect_ldcf's outer ring (commit 131d5e9; drc, lvs and pex of the three cells passed in `signoff run signoff/rectifier.toml --only drc,lvs,pex`, 2026-12-23, 21:39 UTC) made the extracted rect_ldcf 5,714 lines against 2,850 (662 devices against 376, 1,957 capacitors against 404). One 60-period segment of pce953 at tt_27 (r25_c_s1 of `signoff sim signoff/rectifier.toml pce953 --corner tt_27`, 1,208 time points, ngspice's `rusage all`) took 21.5 s of analysis against 5.6 s on the netlist of the CI run of commit d07a837: 8.9 s in the operating point, which needed true gmin stepping, and 12.6 s in the transient. Timing-only edits of that netlist in a scratch folder: without the 38 dummy HBTs (every terminal on VSS) the operating point converged in 51 iterations and the transient took 12.3 s; without all 110 HBTs the transient took 8.1 s. One npn13G2 with every terminal at 0 V, or with only its collector at 1 V, needs gmin stepping in ngspice's operating point on its own ("The temperature limiting function received NaN"). At three times the cost a period the longest fault stream (25.7 min in the CI run of commit d07a837) would pass CI's 60 minutes, so the placement was taken back (commit d52635f): rect_ldcf and rect_sb are as before, and lim_rail's figures are of lim_rail alone. Next: a leaner limiter; a form with one unit against eight and no dummies, R_tail/R_e of 3, R_pd of four rhigh segments and a divider of 44 holds every row of lim on the schematic and is drawn on the branch lim-lean (commit 78ee399), where each extracted corner took 115 to 152 s against 191 to 654 s, but the shunt's current runs 73 to 80 Ohm from the VDD port and 32 to 35 Ohm from VSS along the channel's Metal3 tracks, which the lower loop gain no longer hides (slope 200 to 230 Ohm, the rail at 1 mA 4.287 V at ss_85), so wide straps to the shunt come first (the lim_rail design note, "Known limits"). The bench side is ready: a bench holds the shunt off with `hold_off 1` (tests pce-hold-deck, pce-hold-no-node, pce-hold-node), and no substrate PNP stands on a PMOS terminal on its body's net, which lim_rail's cascodes and rect_sb's PMOS have (an emitter shorted to its base left ngspice a singular collector node; test pce-pnp-body-tied); the lean form, with the shunt on tracks of its own (VDDH, VSSH) that meet VDD and VSS only at the landings and a divider of 22 segments, meets every lim row on the extracted cell (R17) and is the committed lim_rail; placed in rect_ldcf in a scratch copy (drc, lvs and pex passed, 2026-12-24), one 60-period segment of pce953 at tt_27 (f25_0_s1, 1,208 time points) took 10.9 to 11.1 s of transient against 7.0 to 8.0 s for the same segment of the block without it, one deck at a time on an idle machine, and 13.5 s with the first lean form's 62 r3_cmc segments, of which those segments made 4.8 s; its operating point met a singular matrix before gmin stepping converged, which the RF benches count as a failed run; at about 1.5 times the cost a period the longest fault stream would take about 33 minutes and the sign-off about 45, so the placement still waits, for cheaper points (docs/budget.md, "lim_rail in the block") |
| F6 | (found running the lim bench on the extracted layout) the V-I curve's DC sweep at ss_0 ran past the bench's 25 minutes | fixed | every point of the sweep went into gmin stepping (the off npn13G2 of F5), and the on sweep stopped at 2.79 V; the three curves are now slow transient ramps from 0 V (5 ms, time step capped at 2 mV of the on ramp), and the whole bench took 236 s at ss_0 on the extracted cell; on the schematic at tt_27 the ramps and the DC sweeps gave a knee of 3.938 against 3.934 V, the rail at 1 mA 3.986 against 3.985 V, a slope of 36.3 against 36.9 Ohm, 0.229 against 0.228 uA at 1.0 V and 16.77 against 16.72 uA at 0.9 x knee (`signoff sim signoff/rectifier.toml lim --schematic --corner tt_27`, the DC sweeps with the bench as at commit c4c0279, 2026-12-23, 22:15 and 22:26 UTC) |
| F7 | (found running the lim bench over mismatch) the one-unit reference spreads the knee by about 0.1 V (sigma) over mismatch, so the rail's 4.2 V holds at the corners only | measured, listed | `signoff sim signoff/rectifier.toml lim --schematic --corner tt_27 --samples 40` (2026-12-24, 03:58 UTC, the schematic of commit 2ddbd06): knee sigma 97 mV over 38 samples, 3.692 to 4.076 V, and 2 samples whose 0.9 x knee lay past the bench's 3.7 V ramp (knee over 4.11 V); with one group's mismatch at a time (scratch copies, mm_ok=0 on the others, 04:02 to 04:19 UTC) the HBTs gave 74 mV, the hv MOS 42 mV and the resistors 16 mV; the hand calculation for the HBTs (each npn13G2 instance's area spread 10%, whatever its size, so the pair's offset is 2.6 mV x sqrt(1 + 1/8) and the knee moves 22 times it) gives 61 mV; the first form (8 units against 64, commit 607674a) gave 43 mV over 40 samples (04:20 UTC); the lim rows and rail_10dbm are judged at the corners, where they hold, but a knee one sigma over ss_85's 4.032 V passes 4.09 V and its rail at 1 mA 4.2 V; the one-unit pair was taken for its simulation cost (F5), and more units at the same current push V_BE under the model's valid range, so the reference needs a new balance of units, current and cost (the lim_rail design note, "Mismatch") |
| F8 | four statements claimed more than the runs show: the bare rail at +10 dBm, every junction reverse biased, lim_rail placed, the span's top kept | corrected | the rectifier user guide, the lim_rail note, lim_i09's comment, rail_10dbm's pending row |
| F9 | vpair_10dbm's row and the user guide named no miss of the built block: without the added PNPs cell p1's C_c, not stacked, passes 3.3 V at the 0 C corners run | corrected | vpair_10dbm's pending row, the rectifier user guide |
