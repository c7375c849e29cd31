cmim: capacitance of each cap_cmim array against its design value
* Figures: c_cc_pf, c_ccs_pf and c_cs_pf, each array's capacitance between its ports;
* c_cc_err_pct, c_ccs_err_pct and c_cs_err_pct, each against its design value; c_err_pct, the
* largest of the three magnitudes.
*
* Design value: the count of units times one unit's C by the kit's cap_cmim formula at its
* typical values (capacitors_mod.lib, cmim_core: 1.5 fF/um2 of area, 40 aF/um of perimeter).
* The counts and the unit's sides are those of cells/sizes.tcl (tests/cap.test holds the two
* equal). The row binds at tt_27, where the model's temperature terms vanish (TNOM 27) and its
* cap_carea is the typical 1.5 fF/um2.
*
* Measurement: each array's PLUS is driven with 1 V of AC at 1 MHz and its MINUS held at AC
* ground through a 0 V source, whose current is j w C V: C = Im(I) / (2 pi f). At 1 MHz the
* kit's 55 mOhm series resistance of each unit moves the result by under 1e-9.
*
* What extraction adds: Magic's capacitance extraction gives the units (one cap_cmim each) plus
* three wiring capacitors. TopMetal1 over the Metal5 sheet where no MIM lies between (the
* MIM.b gaps), and the fringe from the TopMetal1 sheet's edge down to the Metal5 that rims it,
* are a capacitor from PLUS to MINUS, in parallel with the units: it is part of the drawn array, and this measurement counts it. Each plate's
* capacitance to the substrate is not: it loads PLUS or MINUS against VSS, not one port
* against the other, so the block's own benches see it and this one does not. The 0 V source
* on MINUS shorts MINUS to ground and the substrate is ground, so no current of the substrate
* capacitors flows through it. With Magic's "c" extraction (`signoff sim signoff/primitives.toml
* cmim`, 2026-12-23) the arrays measure 1.0039, 2.0075 and 8.0279 pF against 1.0005, 2.0010
* and 8.0041 pF, so c_err_pct is 0.34 at tt_27, set by cmim_cc.

.csparam unit_w = 12.86
.csparam unit_l = 12.86
.csparam n_cc = 4
.csparam n_ccs = 8
.csparam n_cs = 32

Vpcc pcc 0 dc 0 ac 1
Xcc pcc mcc cmim_cc
Vmcc mcc 0 dc 0

Vpccs pccs 0 dc 0 ac 1
Xccs pccs mccs cmim_ccs
Vmccs mccs 0 dc 0

Vpcs pcs 0 dc 0 ac 1
Xcs pcs mcs cmim_cs
Vmcs mcs 0 dc 0

.control
set num_threads=1
save i(vmcc) i(vmccs) i(vmcs)
ac lin 1 1meg 1meg
let f0 = 1e6
let c_unit = 1.5e-15 * unit_w * unit_l + 40e-18 * 2 * (unit_w + unit_l)
let c_cc = imag(i(vmcc)) / (2 * pi * f0)
let c_ccs = imag(i(vmccs)) / (2 * pi * f0)
let c_cs = imag(i(vmcs)) / (2 * pi * f0)
let c_cc_pf = c_cc / 1e-12
let c_ccs_pf = c_ccs / 1e-12
let c_cs_pf = c_cs / 1e-12
let c_cc_design_pf = n_cc * c_unit / 1e-12
let c_ccs_design_pf = n_ccs * c_unit / 1e-12
let c_cs_design_pf = n_cs * c_unit / 1e-12
let c_cc_err_pct = 100 * (c_cc_pf - c_cc_design_pf) / c_cc_design_pf
let c_ccs_err_pct = 100 * (c_ccs_pf - c_ccs_design_pf) / c_ccs_design_pf
let c_cs_err_pct = 100 * (c_cs_pf - c_cs_design_pf) / c_cs_design_pf
let a_cc = abs(c_cc_err_pct)
let a_ccs = abs(c_ccs_err_pct)
let a_cs = abs(c_cs_err_pct)
let a_two = (a_cc + a_ccs + abs(a_cc - a_ccs)) / 2
let c_err_pct = (a_two + a_cs + abs(a_two - a_cs)) / 2
print c_cc_pf c_ccs_pf c_cs_pf
print c_cc_design_pf c_ccs_design_pf c_cs_design_pf
print c_cc_err_pct c_ccs_err_pct c_cs_err_pct
print c_err_pct
destroy all
.endc
.end
