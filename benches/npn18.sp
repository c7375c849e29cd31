npn18: delta-Vbe of the 1:8 npn13G2 pair at equal collector currents, over (kT/q) ln 8
* Figures: dvbe_ratio, V_BE of side A (8 units) minus V_BE of side B (64 units), both at the
* same total collector current, over (kT/q) ln 8 at the run's temperature: the hand
* calculation is the bound itself (row npn18_dvbe, 0.97 to 1.03). Also vbe_a_v and vbe_b_v,
* dvbe_mv and ideal_mv (the hand calculation), temp_c (the temperature the run used) and
* ic_err_ppm, how far the two collector currents still differ.
*
* Forcing equal collector currents: the cell has one base port B (the monitor's Brokaw cell
* ties the bases), so the sides differ only at their emitters. B is held at 1.2 V and each
* side's collectors are joined to it through a 0 V source, which reads the collector current
* and makes each side a diode-connected transistor (V_CB = 0). An ideal current source pulls
* each side's emitters. An emitter carries the collector current plus the base current, so
* the emitter sources are set again from the collector currents read (twice, a fixed count):
* the collector currents then agree to well under 1 ppm. (An ideal amplifier that holds the
* collectors at B with their currents forced gives the same figure to 1e-4, but its loop
* sends ngspice's operating point into thousands of gmin steps.)
*
* Bias: 80 uA a side, 10 uA in each A unit and 1.25 uA in each B unit. The kit's model is
* valid for V_BE of 0.65 to 0.96 V (sg13g2_hbt_mod.lib). At this bias both sides are inside it
* at 0 and 27 C (0.67 to 0.77 V); at 85 C side A is at 0.648 to 0.665 V and side B falls to
* 0.58 to 0.60 V, under the range. Keeping side B above 0.65 V at 85 C takes about 12 uA a B
* unit, 100 uA an A unit, where the series resistance of emitter and base (re = 28.5 Ohm a
* unit) and the onset of high injection add about 2.4 mV to delta-Vbe and the ratio reaches
* 1.06 to 1.09 at every corner (`signoff sim signoff/primitives.toml npn18 --at
* ia_side=800u`). The lower bias is where the figure measures the ratio of emitter areas
* rather than the series resistance. At 85 C no bias meets 1.03: the model's emission
* coefficient nf = 1.018 grows by tnf = 1.5e-4 a kelvin to 1.027, and its reverse Early term
* (ver = 5.3 V, on the base-emitter charge, which differs by delta-Vbe between the sides)
* adds about 0.6%, so the ratio is 1.033 even at 1 uA an A unit (`--at ia_side=8u --corner
* tt_85`). The substrate VSS is the lowest node (0 V), so no junction to it is forward
* biased.
.param ia_side = 80u
.csparam ia = {ia_side}

Xdut ca cb b ea eb vss npn18_n8
Vss vss 0 0
Vb b 0 1.2
Vca b ca 0
Vcb b cb 0
Iea ea 0 {ia_side}
Ieb eb 0 {ia_side}
* the run's temperature as a node voltage, for (kT/q) ln 8
Btc tc 0 V=temper

.control
set num_threads=1
op
* each op makes a new plot, so the values carried from one to the next are variables
set ia_s = "$&ia"
set iea_s = "$&ia"
set ieb_s = "$&ia"
repeat 2
  let iea_n = $iea_s * $ia_s / i(vca)
  let ieb_n = $ieb_s * $ia_s / i(vcb)
  set iea_s = "$&iea_n"
  set ieb_s = "$&ieb_n"
  alter @iea[dc] = $iea_s
  alter @ieb[dc] = $ieb_s
  op
end
let ic_err_ppm = 1e6 * (i(vca) - i(vcb)) / $ia_s
let k_b = 1.380649e-23
let q_e = 1.602176634e-19
let temp_c = v(tc)
let ideal_mv = 1e3 * k_b * (temp_c + 273.15) / q_e * ln(8)
let vbe_a_v = v(b) - v(ea)
let vbe_b_v = v(b) - v(eb)
let dvbe_mv = 1e3 * (vbe_a_v - vbe_b_v)
let dvbe_ratio = dvbe_mv / ideal_mv
print temp_c
print vbe_a_v vbe_b_v
print dvbe_mv ideal_mv
print ic_err_ppm
print dvbe_ratio
destroy all
.endc
.end
