* vth_sweep: V_th of sg13_hv_pmos and sg13_hv_nmos against V_sb, one corner per run, for the
* body-effect fit (the LDCF paper, Section II-A, equations (2) and (3)).
* A template: sizing/vth_sweep.tcl fills in @MOS@ @HBT@ @RES@ @CAP@ (the kit's corner
* sections) and @TEMP@, and runs it in build/sizing/CORNER/ beside the kit's .spiceinit, whose
* source path finds the corner libraries and whose OSDI lines load the PSP models.
*
* Devices: one finger of the rectifier's pairs, w=8u ng=1, l=0.40u (PMOS) and l=0.45u (NMOS).
* Source at 0, drain at |V_ds| = 0.1 V (linear region: the pairs conduct with a small V_ds),
* body at -V_sb, V_sb = V_s - V_b as in the LDCF paper: V_sb > 0 is the LDCF direction for
* the PMOS (body below source, junction forward), V_sb < 0 reverse; for the NMOS V_sb > 0 is
* reverse. Each VB source runs from 0 to the body node, so `alter VB dc = V_sb` puts -V_sb on it.
*
* Constant-current V_th: the V_gs at which |I_d| = i0 W/L, i0 = 100 nA (2.0 uA for the PMOS,
* 1.78 uA for the NMOS), from a .dc sweep of V_gs in 2 mV steps, linearly interpolated (meas).
* The body current |I_b| at that same V_gs is printed with it: the fit stops where it grows.
* Each point prints `DEV_point = V_sb V_th I_b`; the off-grid check points print `DEV_check`.
* At V_sb = 0 (both) and V_sb = 1/6 V (PMOS) the I_d(V_gs) curve is written to elr_*.txt for
* the max-gm linear extrapolation, the second method, which the driver computes.

.control
set num_threads=1
.endc

.lib cornerMOShv.lib @MOS@
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@

.param w_p=8u l_p=0.40u w_n=8u l_n=0.45u i0=100n vds=0.1
.csparam w_p={w_p}
.csparam l_p={l_p}
.csparam w_n={w_n}
.csparam l_n={l_n}
.csparam i0={i0}
.csparam vds={vds}

XMP dp gp 0 bp sg13_hv_pmos w={w_p} l={l_p} ng=1
VDP 0 dp {vds}
VGP gp 0 0
VBP 0 bp 0

XMN dn gn 0 bn sg13_hv_nmos w={w_n} l={l_n} ng=1
VDN dn 0 {vds}
VGN gn 0 0
VBN 0 bn 0

.control
let itp = i0*w_p/l_p
let itn = i0*w_n/l_n
echo "sizes = w_p $&w_p l_p $&l_p w_n $&w_n l_n $&l_n"
echo "bias = vds $&vds itp $&itp itn $&itn"

* PMOS: V_sb from -1.5 V to 0 in 50 mV, 0 to +0.8 V in 25 mV (the forward end is resolved
* finer, where the junction turns on)
let k = 0
while k < 63
  if k < 30
    let vsb = -1.5 + k*0.05
  else
    let vsb = (k - 30)*0.025
  end
  alter vbp dc = $&vsb
  dc vgp 0 -2.5 -0.002
  let idm = abs(i(vdp))
  let ibm = abs(i(vbp))
  meas dc vth find v(gp) when idm=$&itp
  meas dc ib find ibm when idm=$&itp
  echo "pmos_point = $&vsb $&vth $&ib"
  if k = 30
    wrdata elr_pmos_0.txt idm
  end
  destroy all
  let k = k + 1
end

* NMOS: V_sb from 0 to 1.5 V in 50 mV (reverse only: its body is its source in both rectifiers)
let k = 0
while k < 31
  let vsb = k*0.05
  alter vbn dc = $&vsb
  dc vgn 0 2.5 0.002
  let idm = abs(i(vdn))
  let ibm = abs(i(vbn))
  meas dc vth find v(gn) when idm=$&itn
  meas dc ib find ibm when idm=$&itn
  echo "nmos_point = $&vsb $&vth $&ib"
  if k = 0
    wrdata elr_nmos_0.txt idm
  end
  destroy all
  let k = k + 1
end

* Check points off the fit's grid, compared with the fit by the tests: the PMOS at 1/6 V (one
* cell's V_sb when the six cells share a 1.0 V rail) and at -0.725 V, the NMOS at 0.725 V.
let k = 0
while k < 3
  if k = 0
    let vsb = 1/6
  else
    let vsb = -0.725
  end
  if k < 2
    alter vbp dc = $&vsb
    dc vgp 0 -2.5 -0.002
    let idm = abs(i(vdp))
    let ibm = abs(i(vbp))
    meas dc vth find v(gp) when idm=$&itp
    meas dc ib find ibm when idm=$&itp
    echo "pmos_check = $&vsb $&vth $&ib"
    if k = 0
      wrdata elr_pmos_cell.txt idm
    end
  else
    let vsb = 0.725
    alter vbn dc = $&vsb
    dc vgn 0 2.5 0.002
    let idm = abs(i(vdn))
    let ibm = abs(i(vbn))
    meas dc vth find v(gn) when idm=$&itn
    meas dc ib find ibm when idm=$&itn
    echo "nmos_check = $&vsb $&vth $&ib"
  end
  destroy all
  let k = k + 1
end
quit
.endc
.end
