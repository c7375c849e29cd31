# impkit

impkit is a Magic Tcl library of layout primitives for IHP SG13G2, proved on a far-field RF
harvester front end: a double-rail, three-stage DDCC rectifier with lower-DC-feeding (LDCF)
self-body bias, its source-to-body (SB) peer, and a brown-out monitor on the storage rail.
Every device is painted from the kit's Magic layers by `impkit/` (`package require impkit`
inside Magic started with the kit's magicrc); no kit cell or macro is used.

## Two commands

    make         # the main job: builds every layout, then signs off every block
    make test    # the tests: tcltest suites, every layout, the three sign-offs, the open list

Both need PDK_ROOT set to the folder that holds the ihp-sg13g2 kit; the Makefile sets
PDK=ihp-sg13g2.
`.ci/run` installs what the project uses and calls `make test`. Other views: `make layout`
(build/mag/*.mag: the primitives, then rect_ldcf, rect_sb and lim_rail from them), `make blocks`
(the three blocks alone), `make signoff`, `make sizing`,
`make guide` (after a change to the rectifier's schematic or the RF benches' code, which a test
asks for), `make isoring`, `make crossings` (the three RF benches at the corner crossings of
benches/crossings.toml, outside CI), `make rectable` (the figures table of docs/rectifier.md
from the run records in docs/runs); `make suite T=NAME.test` runs one tcltest file.

## Tools the project needs

Magic, ngspice, tclsh with tcllib, GNU make and patch, and `signoff`, the sign-off command of
this machine (`signoff help`). The project writes no DRC, LVS or extraction of its own:
`signoff run signoff/NAME.toml` judges primitives, rectifier and monitor against the locked
specification. Only a last line **SIGNOFF PASS** is signed off. **SIGNOFF OPEN** means that
every failure is a listed row of `signoff/pending`, the one list of what is not met or not
built yet; `make test` prints it, and no release is cut while it holds a row.

## Ground

The tile's ground and the p-substrate are VSS, the bottom of the storage rail; GND is an
internal midpoint of the storage rail (between the two C_S halves), not the tile's ground. A
neighbour that shares the substrate grounds at VSS. In every netlist the midpoint is the port
VMID: ngspice takes any node named gnd as its own ground, node 0, even a subcircuit's port, so a
port named GND would short the midpoint to VSS in simulation (test pce-gnd-trap).

## Layout

    impkit/     the library: impkit.tcl (microns, 5 nm grid, paint, ports), rules.tcl (kit rule
                values by rule name), mos.tcl, well.tcl, cap.tcl, res.tcl, hbt.tcl, route.tcl;
                block.tcl (the rectifier's floorplan and wiring from placed primitives);
                isoring.tcl, the ring-closure check of NBL tubs (`make isoring`)
    cells/      NAME.tcl draws build/mag/NAME.mag; NAME.spice is its schematic; sizes.tcl
    rectifier/  rect_ldcf and rect_sb: .spice the schematics, .tcl the layout drivers (block.tcl,
                shared); lim_rail, the storage rail's limiter (not yet placed in the two); sizes.tcl
                and cc_volts.tcl, written by the sizing study
    sizing/     the body-effect fit of sg13_hv (`make sizing`), the sizing study, its results
    signoff/    the three configurations, the locked limits and corners, pending
    benches/    ngspice decks and tclsh drivers; lib/ holds the RF benches' code (netlist
                reader and PNP insertion, one RF point, the PCE sweep and its short form, the
                guide, the power methods); p1v953.tcl, peak953.tcl and pce953.tcl, the short
                form's three benches; guide/ their guides (`make guide`); sweep.tcl runs the full
                sweep or a bench outside signoff; feedr.tcl the RF feeds' resistance;
                crossings.tcl the corner crossings; lim.tcl and lib/lim.tcl the limiter's bench
    tests/      tcltest suites, faults/*.patch (planted faults), fixtures
    docs/       review.md (the design review's findings and what shows each fixed), budget.md (what
                each bench, sign-off and CI costs, with the runs that measured it), rectifier.md
                (the user guide of rect_ldcf: ports, placement, figures at every corner, faults,
                crossings and P for 1.0 V), runs/ (the records of the runs its table is made from),
                lim_rail.md (the limiter's design note and figures)
