detector pair and comparator behind the real stage, quiescent then off and on at -15 dBm
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
* data is low until 1.8 ns and high after, pd stays low. The off state comes first, as in
* the self-test, so the run never waits for the hold caps to discharge.
vpd_level pd_level 0 0
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 pwl(0 0 1.8n 0 1.82n {vddl})
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, -15 DBM TONE FROM 0.3 NS, 50 OHM LOAD
vrf rf_emf 0 sin(0 112.5m 60e9 0.3n)
rsource rf_emf rf_in 50
xanalog rf_in rf_out data pd 0 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

* Trapezoidal steps fixed at 12 a carrier period (the loose truncation tolerance keeps them
* fixed) read the difference 2.8% under gear steps of 0.2 ps at slow_hot, the side that makes
* the row harder to meet, in 0.7 of the points of 16 a period.
.option method=trap trtol=50 reltol=1e-3 vntol=1e-5 abstol=1e-10

.control
set num_threads=1
save v(xanalog.det) v(xanalog.rep) v(decision) v(vddl) v(xanalog.det_base)
save v(xanalog.xstage.det_vdet) v(xanalog.xstage.rep_vdet)
tran 10p 5.3n 0 1.3889p
meas tran det_q avg v(xanalog.det) from=0.05n to=0.3n
meas tran rep_q avg v(xanalog.rep) from=0.05n to=0.3n
meas tran det_off avg v(xanalog.det) from=1.3n to=1.8n
meas tran rep_off avg v(xanalog.rep) from=1.3n to=1.8n
meas tran det_on avg v(xanalog.det) from=4.8n to=5.3n
meas tran rep_on avg v(xanalog.rep) from=4.8n to=5.3n
meas tran out_off find v(decision) at=1.8n
meas tran out_on find v(decision) at=5.3n
meas tran rail find v(vddl) at=5.3n

* follower collector to base at DC, and the largest VCE with RF
* The base feed carries only the follower's base current, so each base sits on det_base at DC.
let vcb_det = v(xanalog.xstage.det_vdet) - v(xanalog.det_base)
let vcb_rep = v(xanalog.xstage.rep_vdet) - v(xanalog.det_base)
meas tran vcb_det_dc avg vcb_det from=0.05n to=0.3n
meas tran vcb_rep_dc avg vcb_rep from=0.05n to=0.3n
let vce_det = v(xanalog.xstage.det_vdet) - v(xanalog.det)
let vce_rep = v(xanalog.xstage.rep_vdet) - v(xanalog.rep)
meas tran vce_det_max max vce_det
meas tran vce_rep_max max vce_rep

let quiescent_min_v = min(det_q, rep_q)
let quiescent_max_v = max(det_q, rep_q)
let diff_mv = 1000*((det_on - rep_on) - (det_off - rep_off))
let decisions_ok = (out_on gt rail/2) * (out_off lt rail/2)
let vcb_min_v = min(vcb_det_dc, vcb_rep_dc)
let vce_max = max(vce_det_max, vce_rep_max)
print quiescent_min_v quiescent_max_v diff_mv decisions_ok vcb_min_v vce_max
.endc
.end
