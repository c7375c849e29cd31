rdiv: divider ratios of rdiv_rhigh_trip and rdiv_rppd_ptat against the ratio drawn
* Each divider stands across its own DC source, bottom end at ground; the ratio of each tap to
* the top is compared with the count of segments drawn: TAP/TOP = 17/28 and HYS/TOP = 2/28 on
* the trip divider, M/A = 4/8 on the PTAT one. ratio_err_pct is the worst of the three errors,
* |measured - drawn| / drawn in %. itrip_ua is the trip divider's current from 4.2 V.
* The same measurement runs on twins made of ideal resistors in segment counts, wired the same
* way: their worst error, ref_err_pct, must be nil (a tap measured against the wrong count, or
* a swapped tap, gives several percent), or the run stops with an error.
* The PTAT divider takes 1 V: its segments are equal and carry one current, so the ratio
* hardly moves with the level.

Vtrip top 0 4.2
Xtrip top tap hys 0 rdiv_rhigh_trip
Vptat a 0 1.0
Xptat a m 0 rdiv_rppd_ptat

* the twins: one ideal resistor for each run of segments between two ports
Vtrip_r top_r 0 4.2
Rtop_r top_r tap_r 11
Rmid_r tap_r hys_r 15
Rhys_r hys_r 0 2
Vptat_r a_r 0 1.0
Rtail_r a_r m_r 4
Re_r m_r 0 4

.control
set num_threads=1
op
let tap_err_pct = 100*abs(v(tap)/v(top) - 17/28)/(17/28)
let hys_err_pct = 100*abs(v(hys)/v(top) - 2/28)/(2/28)
let m_err_pct = 100*abs(v(m)/v(a) - 4/8)/(4/8)
let ratio_err_pct = tap_err_pct
if hys_err_pct > ratio_err_pct
  let ratio_err_pct = hys_err_pct
end
if m_err_pct > ratio_err_pct
  let ratio_err_pct = m_err_pct
end
let ref_err_pct = 100*abs(v(tap_r)/v(top_r) - 17/28)/(17/28)
let ref_hys = 100*abs(v(hys_r)/v(top_r) - 2/28)/(2/28)
let ref_m = 100*abs(v(m_r)/v(a_r) - 4/8)/(4/8)
if ref_hys > ref_err_pct
  let ref_err_pct = ref_hys
end
if ref_m > ref_err_pct
  let ref_err_pct = ref_m
end
let itrip_ua = -1e6*i(vtrip)
print tap_err_pct hys_err_pct m_err_pct
print ratio_err_pct
print ref_err_pct
print itrip_ua
if ref_err_pct > 1e-6
  echo "Error: rdiv: the ideal twins measure off their segment counts, so the measurement is wrong"
end
.endc
.end
