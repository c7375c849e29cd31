# rect_ldcf

rect_ldcf is a differential-drive cross-coupled (DDCC) rectifier for a far-field RF tag at 953
MHz. It has two rails of three cells each, fed in parallel from RFP and RFN through their own
coupling capacitors C_c, and a storage capacitor C_S in two halves. Each cell holds an NMOS pair
in its own NBL tub and a PMOS pair in its own nwell, both of thick-oxide (hv) devices. The PMOS
bodies take the lower-DC-feeding (LDCF) self-body bias of the LDCF paper (Section III): each
PMOS body ties to its cell's lower DC node, which lowers the PMOS threshold while the device
conducts. rect_sb is the same block with every body at its source, the paper's source-to-body
peer, drawn for comparison.

The block is built from impkit's primitives (`xpair_n_rect`, `xpair_p_rect`, `cmim_cc`,
`cmim_ccs`, `cmim_cs`) by `rectifier/rect_ldcf.tcl`, and `make layout` draws it. Its bounding
box is 68,144 um2, most of it the MIM arrays.

## Ports

| port | direction | what it is |
|---|---|---|
| RFP | input | RF input, positive side. Each cell's X takes it through C_c. |
| RFN | input | RF input, negative side. Each cell's Y takes it through C_c. |
| VDD | output | top of the storage rail. The load goes from VDD to VSS. |
| VMID | inout | midpoint of the storage rail, between the two C_S halves. Leave it unconnected. |
| VSS | ground | bottom of the storage rail, the p-substrate and the tile's ground. |

V_DC is VDD - VSS. The figures below are into a 10 kOhm load from VDD to VSS.

## Placing it beside a receiver

- Tie your block's substrate and ground to VSS. VSS is the most negative node of the rectifier,
  so every well and tub junction of the block stays reverse biased. VMID is not a ground. It
  floats between the two C_S halves.
- RFP and RFN may be held at VSS in DC by the antenna or balun. The benches drive them from a
  source centre-tapped at VSS. The C_c of the two upper cells of the positive rail are two MIM
  units in series, because their plates stand over 3.3 V against VSS at +10 dBm.
- The RF feed comes in on TopMetal2 buses, 6 um wide, under and over the block. The worst
  branch from a port to a C_c plate is 0.41 Ohm.
- Never name VMID `gnd` in a netlist. ngspice takes any node named gnd as its ground, even a
  subcircuit port, and would short the midpoint to VSS.
- Without the rail limiter (lim_rail, not built yet) the rail reaches about 5 V at +10 dBm
  delivered. A block on that rail must stand it until the limiter is placed.
- The extraction does not see the vertical PNP under each PMOS p+ terminal (p+, nwell,
  substrate). The benches add the kit's pnpMPA for each, so your own simulations of the block
  should add them too.

## Figures after extraction

The block is measured by three benches on its extracted R-C netlist with the substrate PNPs
added: p1v953 (the delivered power for 1.0 V), peak953 (the peak PCE) and pce953 (the span of
delivered power with PCE of at least 25%, and both ends of the range from -15 to +10 dBm). Each
also gives its worst disagreement between the two measures of delivered power (pdel_agree) and
of load power (pout_agree); the table gives pce953's, whose points cover the whole range. Each
value is given with its margin to the specification's bound, and the schematic's value under
the same bench beside it, so the cost of the wiring can be seen.

<!-- rectable: begin -->
<!-- rectable: end -->

At every corner the extracted block keeps at least 13.7 points of margin on the peak and 0.81
dB on the span (ss_85 for both). P for 1.0 V is met only at ff_85. It is the open row of the
block, and its record is the last section below.

## Planted faults

The specification's faults are planted in a copy of the project by signoff, schematic and layout
alike, and each is run on its row's bench at every corner (the faults check of the same CI run).

| entry | patch | aimed at | result |
|---|---|---|---|
| dc_link_open_lvs | the DC link from cell n2 to cell n3 (node D) left out of the layout | lvs of rect_ldcf | caught |
| gates_wrong_phase_span | the NMOS pair of cell n1 with both gates on X, layout and schematic | span_25 | caught: 6.60 dB at ss_85, 7.26 at sf_85, 7.63 at tt_85 |
| gates_wrong_phase_pce | the same | pce_peak | not caught: 38.93% (ss_85) to 49.61% (ff_0) |
| cc_tenfold | every C_c unit cut from 250 fF to 25 fF, layout and schematic | pce_peak | not caught: 48.37% (ss_85) to 65.40% (ff_0) |
| gates_wrong_phase_p1v | the same as gates_wrong_phase_span | p_1v | can't catch while p_1v is unmet: -3.33 (ss_0) to -4.18 dBm (ff_85) |
| dc_link_open_p1v | the same as dc_link_open_lvs | p_1v | can't catch while p_1v is unmet: -4.00 (ss_85) to -5.50 dBm (ff_0) |

Each corner's figures of the faulty blocks are in the budget document (section "Faulty blocks").
The entries that are not caught stay on the open list with these figures.

- cc_tenfold is not caught because C_c is nearly lossless. A smaller C_c divides the RF voltage
  more, so the block needs about 9 dB more available power for 1.0 V (13.25 against 4.38 dBm at
  tt_27 in the signoff run of 2026-12-23, 08:29 UTC, the budget document, section "The short
  form on the extracted rectifier"), but PCE against the power that reaches the block's terminals hardly moves. A row on available power would see
  it. The specification's rows are on delivered power.
- gates_wrong_phase_pce is not caught because the wrong-phase block keeps a peak of 38.9% or
  more at every corner. Its cell n1 stands reversed (by 0.57 V at its 1.0 V point at ss_0), and
  the other five cells carry the rail with a lower peak and a narrower span. The span falls under 8 dB at the three slow or hot
  corners, so gates_wrong_phase_span catches it.
- The two p_1v entries can't turn a passing row into a failing one while the clean block misses
  p_1v. Both faulty blocks also reach 1.0 V at lower delivered power than the clean block at
  most corners (the wrong-phase block at 9 of 11, higher only at sf_85 by 0.11 dB and tt_85 by
  0.004 dB; the open-link block at every corner), so neither would catch with p_1v met.

## Corner crossings

The eleven corners of the specification move the MIM, resistor and HBT corners with the MOS
corner (wcs with ss, bcs with ff). The crossings below set them the other way, which the
specification's ranges also allow, and run the three benches once on the same extracted netlist,
outside CI. Each crossing takes the guide of the locked corner with its MOS process and
temperature.

<!-- crossings: begin -->
<!-- crossings: end -->

## P for 1.0 V

<!-- p1v record -->
