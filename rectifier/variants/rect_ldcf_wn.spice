* rect_ldcf_wn: rect_ldcf (rectifier/rect_ldcf.spice) with each NMOS pair twice as wide,
* xpair_n_wn (128 um per device), for the p_1v study (sizing/p1v_study.tcl, attempt c).
* Everything else as rect_ldcf.
.include xpair_n_wn.spice
.include ../../cells/xpair_p_rect.spice
.include ../../cells/cmim_cc.spice
.include ../../cells/cmim_cs.spice

.subckt rect_ldcf_wn RFP RFN VDD VMID VSS
* cell p1: L = VMID, H = A
XCX_p1 X_p1 RFP cmim_cc
XCY_p1 Y_p1 RFN cmim_cc
XMN_p1 X_p1 Y_p1 VMID VMID A VSS xpair_n_wn
XMP_p1 X_p1 Y_p1 A VMID xpair_p_rect
* cell p2: L = A, H = B
XCX_p2 X_p2 RFP cmim_cc
XCY_p2 Y_p2 RFN cmim_cc
XMN_p2 X_p2 Y_p2 A A B VSS xpair_n_wn
XMP_p2 X_p2 Y_p2 B A xpair_p_rect
* cell p3: L = B, H = VDD
XCX_p3 X_p3 RFP cmim_cc
XCY_p3 Y_p3 RFN cmim_cc
XMN_p3 X_p3 Y_p3 B B VDD VSS xpair_n_wn
XMP_p3 X_p3 Y_p3 VDD B xpair_p_rect
* cell n1: L = VSS, H = C
XCX_n1 X_n1 RFP cmim_cc
XCY_n1 Y_n1 RFN cmim_cc
XMN_n1 X_n1 Y_n1 VSS VSS C VSS xpair_n_wn
XMP_n1 X_n1 Y_n1 C VSS xpair_p_rect
* cell n2: L = C, H = D
XCX_n2 X_n2 RFP cmim_cc
XCY_n2 Y_n2 RFN cmim_cc
XMN_n2 X_n2 Y_n2 C C D VSS xpair_n_wn
XMP_n2 X_n2 Y_n2 D C xpair_p_rect
* cell n3: L = D, H = VMID
XCX_n3 X_n3 RFP cmim_cc
XCY_n3 Y_n3 RFN cmim_cc
XMN_n3 X_n3 Y_n3 D D VMID VSS xpair_n_wn
XMP_n3 X_n3 Y_n3 VMID D xpair_p_rect
XCS_top VDD VMID cmim_cs
XCS_bot VMID VSS cmim_cs
.ends rect_ldcf_wn
