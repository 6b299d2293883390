detector pair and comparator, quiescent then on and off at -15 dBm
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* POWER-DOWN RELEASED
vpdin pd_in 0 0
xpd pd_l pd_in vddl 0 sg13g2_buf_4

* BIAS
xbias pd_l vb1 vb2 det_base det_sink icmp vdd vddl 0 lp60_bias

* COLLECTOR NODE
* The stage is replaced by its collector node: 140 ohm with the swing that the
* specification's least gain (6 dB) gives at -15 dBm, and a tenth of it (20 dB
* isolation) in the off state. Both sources start on a whole cycle, so their sum
* drops from 188 mV to 19 mV without a phase step.
.param swing=0.1878
vtone tone_a 0 sin(0 {swing} 60g 3n)
voff tone_b tone_a sin(0 {-0.9*swing} 60g 9n)
rnode tone_b coll 140

* DETECTORS AND COMPARATOR
xdet coll det_base det_sink det vdd 0 lp60_detector
xrep vdd det_base det_sink rep vdd 0 lp60_detector
xcmp det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
save v(det) v(rep) v(decision) v(vddl) v(xdet.vdet) v(xrep.vdet)
tran 1p 25n 0 1p
meas tran det_q avg v(det) from=2n to=3n
meas tran rep_q avg v(rep) from=2n to=3n
meas tran det_on avg v(det) from=8n to=9n
meas tran rep_on avg v(rep) from=8n to=9n
meas tran det_off avg v(det) from=24n to=25n
meas tran rep_off avg v(rep) from=24n to=25n
meas tran out_on find v(decision) at=9n
meas tran out_off find v(decision) at=25n
meas tran rail find v(vddl) at=25n
let vce_det = v(xdet.vdet) - v(det)
let vce_rep = v(xrep.vdet) - v(rep)
meas tran vce_det_max max vce_det
meas tran vce_rep_max max vce_rep
let vce_max = max(vce_det_max, vce_rep_max)
let quiescent_min_v = min(det_q, rep_q)
let quiescent_max_v = max(det_q, rep_q)
let diff_mv = 1000*((det_on - rep_on) - (det_off - rep_off))
let decisions_ok = (out_on gt rail/2) * (out_off lt rail/2)
print quiescent_min_v
print quiescent_max_v
print diff_mv
print decisions_ok
print vce_max
.endc
.end
