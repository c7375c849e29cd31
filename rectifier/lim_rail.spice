* lim_rail: the storage rail's shunt limiter of architecture section 1, written apart from the
* layout, from the primitive cells and the kit's hv devices.
* Reference: the bases of the 1:8 npn13G2 pair (one unit against eight, no dummies) sit on the
* REF tap of an rhigh divider from VDD. Side B has the emitter resistor, and both sides share
* the tail resistor (Brokaw, R_tail / R_e = 3). The sides' collector currents are equal where
* REF is the pair's zero-TC base voltage, so the knee is about V_BG (R_top + R_bot) / R_bot =
* 1.04 V x 22/6, raised by what SG's pull-down asks of the amplifier.
* Error amplifier: NMOS cascodes (gates on NC) hold each HBT's V_CE under 1.6 V. PMOS diodes
* take the two collector currents, side A is copied into SG and side B, through an NMOS
* mirror, out of it. Above the knee side A wins and SG rises. PMOS cascodes (gates on PC)
* keep the copies' drains within 3.3 V of VDD. The dominant pole is at SG: C_SG (2 pF) on
* the node's resistance, R_pd (1.9 MOhm) in parallel with the mirror outputs. Two cmim_cc in
* series from VDD to REF and one from REF to VSS make the divider capacitive at the loop's
* crossover, so the bases' own capacitance on the divider's 0.9 MOhm adds no pole there.
* Two cmim_ccs in series (1 pF) from VDD to SG carry a fast rise of the rail to the shunt;
* R_pd takes the current that they carry on a slow rise (0.3 uA at 0.3 V/us) at 0.6 V, under
* the shunt's threshold.
* Shunt: two stacked hv NMOS from VDD to VSS, the upper one's gate on SHC.
* Unstarted, R_pd holds SG at VSS and the shunt is off. The reference draws its current from
* the divider tap alone, so there is no dead state to start from. A bench holds the shunt
* off with a source on SG.
* VSS is the substrate and the tile's ground. With SG held at VSS and the rail at 5.4 V, no
* drain-source voltage passes 3.2 V and no HBT's V_CE 1.1 V (the design note, "Device stress").
* the primitive cells' schematics, the very cells signoff/primitives.toml signs off
.include ../cells/npn18_n1.spice
.include ../cells/niso_casc.spice
.include ../cells/niso_shunt.spice
.include ../cells/rdiv_rhigh_lim.spice
.include ../cells/rdiv_rppd_lim.spice
.include ../cells/rdiv_rhigh_pd.spice
.include ../cells/cmim_cc.spice
.include ../cells/cmim_ccs.spice

.subckt lim_rail VDD SG VSS
* divider and its capacitive twin
XDIV VDD SHC NC PC REF VSS rdiv_rhigh_lim
XCF1 VDD CFM cmim_cc
XCF2 CFM REF cmim_cc
XCRB REF VSS cmim_cc
* delta-Vbe pair, emitter and tail resistors
XQ CA CB REF TAIL EB VSS npn18_n1
XRE EB TAIL VSS rdiv_rppd_lim
* HBT cascodes, each NBL tub on its own drain
XNA DA NC CA CA DA VSS niso_casc
XNB DB NC CB CB DB VSS niso_casc
* PMOS diodes and their copies
XPA DA DA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
XPB DB DB VDD VDD sg13_hv_pmos w=4u l=2u ng=2
XPA2 PA2 DA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
XPB2 PB2 DB VDD VDD sg13_hv_pmos w=4u l=2u ng=2
XPCA SG PC PA2 PA2 sg13_hv_pmos w=4u l=0.4u ng=2
XPCB ND PC PB2 PB2 sg13_hv_pmos w=4u l=0.4u ng=2
* NMOS mirror of side B
XND ND ND VSS VSS sg13_hv_nmos w=2u l=2u ng=2
XNM SG ND VSS VSS sg13_hv_nmos w=2u l=2u ng=2
* dominant pole and pull-down
XCSG SG VSS cmim_ccs
XRPD SG VSS rdiv_rhigh_pd
* rail to shunt gate, for fast rises
XCX1 VDD CXM cmim_ccs
XCX2 CXM SG cmim_ccs
* shunt
XMS1 MID SG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMS2 VDD SHC MID MID VDD VSS niso_shunt
.ends lim_rail
