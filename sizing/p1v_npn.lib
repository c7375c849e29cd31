* p1v_npn: the parasitic n+/pwell/NBL NPN of an NMOS in an NBL-isolated pwell, for the p_1v
* study's own-gate variant (sizing/p1v_study.tcl; architecture section 1, Own-gate NMOS; design
* review R21). Emitter: one n+ drain or source of the NMOS, of area a and perimeter p; base:
* the pwell (the NMOS's body); collector: the NBL under the pwell (the tub's ISO).
* The emitter-base junction is the kit's n+ to p-well diode, dantenna (diodes.lib: darea per
* um2, dperim per um, dcorner per corner, 4 corners), so the collector current is
* beta x I_s(a, p) x exp(V_BE / (n V_T)) with beta stated by the caller, and the base current is
* that junction's own current: it doubles the junction that the MOS model already holds, as the
* added pnpMPA doubles the PMOS's p+ to nwell junction (architecture section 1, Parasitic PNP):
* pessimistic for PCE. No series resistance: more current, the pessimistic side again.
* The reverse gain (NBL as emitter) is a hundredth: the NBL sits at the cell's DC_out, above
* every n+ in its tub but the RF node's upper swing.
.subckt p1v_npn c b e a=1p p=4u beta=10
Q1 c b e p1v_npn_q
.model p1v_npn_q npn (level=1 tnom=27
+ is='beta * (2.315e-19 * a * 1e12 + 3.851e-21 * p * 1e6 + 4 * 6.502e-21)'
+ nf=1.009 bf='beta' br=0.01 nr=1.009 xti=5.039 eg=1.11
+ ikf='beta * 1.434e-7 * a * 1e12' vaf=100)
.ends p1v_npn
