* rect_ldcf: the double-rail, three-stage DDCC rectifier of architecture section 1, with
* lower-DC-feeding (LDCF) self-body bias (the LDCF paper, Section III, Fig. 6).
* Written apart from the layout, from the primitive cells. Each cell has a low DC node L, the
* NMOS pair's source and body, and a high node H, the PMOS pair's source; the NMOS pair's NBL
* tub (ISO) ties to H, so its pwell-NBL junction stands one cell's DC. Each PMOS body ties to L,
* the cell's lower DC node (DC_in on the positive rail, DC_out on the mirrored negative rail).
* Positive rail VMID -> A -> B -> VDD, negative rail VSS -> C -> D -> VMID. C_c couples RFP to each
* cell's X and RFN to its Y (bottom plate, MINUS, on the driven RF side); in cells p2 and p3,
* whose X and Y stand over 3.3 V at +10 dBm (rectifier/cc_volts.tcl), each C_c is two cmim_ccs in
* series, the midpoint MX or MY set by the equal units; C_S is two equal halves,
* VDD to VMID and VMID to VSS, so no MIM carries the whole V_DC. VSS is the substrate and the
* tile's ground. VMID is the storage rail's midpoint, the net the architecture calls GND:
* ngspice takes a node named gnd as its ground, node 0, even as a port of a subcircuit, so the
* midpoint is never named so. R_L is the bench's.
* the primitive cells' schematics, the very cells signoff/primitives.toml signs off
.include ../cells/xpair_n_rect.spice
.include ../cells/xpair_p_rect.spice
.include ../cells/cmim_cc.spice
.include ../cells/cmim_ccs.spice
.include ../cells/cmim_cs.spice

.subckt rect_ldcf RFP RFN VDD VMID VSS
* cell p1: L = VMID, H = A
XCX_p1 X_p1 RFP cmim_cc
XCY_p1 Y_p1 RFN cmim_cc
XMN_p1 X_p1 Y_p1 VMID VMID A VSS xpair_n_rect
XMP_p1 X_p1 Y_p1 A VMID xpair_p_rect
* cell p2: L = A, H = B
XCXA_p2 X_p2 MX_p2 cmim_ccs
XCXB_p2 MX_p2 RFP cmim_ccs
XCYA_p2 Y_p2 MY_p2 cmim_ccs
XCYB_p2 MY_p2 RFN cmim_ccs
XMN_p2 X_p2 Y_p2 A A B VSS xpair_n_rect
XMP_p2 X_p2 Y_p2 B A xpair_p_rect
* cell p3: L = B, H = VDD
XCXA_p3 X_p3 MX_p3 cmim_ccs
XCXB_p3 MX_p3 RFP cmim_ccs
XCYA_p3 Y_p3 MY_p3 cmim_ccs
XCYB_p3 MY_p3 RFN cmim_ccs
XMN_p3 X_p3 Y_p3 B B VDD VSS xpair_n_rect
XMP_p3 X_p3 Y_p3 VDD B xpair_p_rect
* cell n1: L = VSS, H = C
XCX_n1 X_n1 RFP cmim_cc
XCY_n1 Y_n1 RFN cmim_cc
XMN_n1 X_n1 Y_n1 VSS VSS C VSS xpair_n_rect
XMP_n1 X_n1 Y_n1 C VSS xpair_p_rect
* cell n2: L = C, H = D
XCX_n2 X_n2 RFP cmim_cc
XCY_n2 Y_n2 RFN cmim_cc
XMN_n2 X_n2 Y_n2 C C D VSS xpair_n_rect
XMP_n2 X_n2 Y_n2 D C xpair_p_rect
* cell n3: L = D, H = VMID
XCX_n3 X_n3 RFP cmim_cc
XCY_n3 Y_n3 RFN cmim_cc
XMN_n3 X_n3 Y_n3 D D VMID VSS xpair_n_rect
XMP_n3 X_n3 Y_n3 VMID D xpair_p_rect
XCS_top VDD VMID cmim_cs
XCS_bot VMID VSS cmim_cs
.ends rect_ldcf
