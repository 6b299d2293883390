labpulse60 peak VCE of Q2 and both detector followers at the largest input of each mode, data high
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param mode=0

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
vpd_level pd_level 0 0
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 {vddl}
xdata_buffer data data_level vddl 0 sg13g2_buf_4
vmode_level mode_level 0 {mode*vddl}
xmode_buffer iso mode_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, CW SOURCE, 50 OHM LOAD
* -10 dBm in the default mode and -13 dBm in the high-isolation mode, whose drop on Q2's base adds
* to Q2's VCE.
vrf rf_emf 0 sin(0 {0.2 - 0.0584*mode} 60e9)
rsource rf_emf rf_in 50
xanalog rf_in rf_out data pd iso 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

.control
set num_threads=1
save v(xanalog.xstage.coll) v(xanalog.xstage.mid) v(xanalog.xstage.emit) v(xanalog.det) v(xanalog.rep) v(xanalog.xstage.det_vdet) v(xanalog.xstage.rep_vdet)
* The detectors' hold caps settle in about 2 ns, so the peaks are taken over the last nanosecond.
tran 1p 3n 0 1p
let vce_q2 = v(xanalog.xstage.coll) - v(xanalog.xstage.mid)
let vce_q1 = v(xanalog.xstage.mid) - v(xanalog.xstage.emit)
let vce_det = v(xanalog.xstage.det_vdet) - v(xanalog.det)
let vce_rep = v(xanalog.xstage.rep_vdet) - v(xanalog.rep)
meas tran vce_q2_max max vce_q2 from=2n to=3n
meas tran vce_q1_max max vce_q1 from=2n to=3n
meas tran vce_det_max max vce_det from=2n to=3n
meas tran vce_rep_max max vce_rep from=2n to=3n
let vce_follower_max = max(vce_det_max, vce_rep_max)
print vce_q2_max vce_q1_max vce_follower_max

* HIGH-ISOLATION MODE
alterparam mode = 1
reset
tran 1p 3n 0 1p
let vce_q2 = v(xanalog.xstage.coll) - v(xanalog.xstage.mid)
meas tran vce_q2_iso_max max vce_q2 from=2n to=3n
print vce_q2_iso_max
.endc
.end
