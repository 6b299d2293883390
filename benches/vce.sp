labpulse60 peak VCE of Q2 and both detector followers at the largest input, -10 dBm CW, data high
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include spice/lp60_core.spice
.include spice/lp60_rfstage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
vpd_level pd_level 0 0
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 {vddl}
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER
xdriver data pd 0 0 0 gate pd_l vddl 0 lp60_driver
xbias pd_l vb1 det_base det_sink icmp vdd vddl 0 lp60_bias
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

* STAGE, -10 DBM CW SOURCE, 50 OHM LOAD
vrf rf_emf 0 sin(0 0.2 60e9)
rsource rf_emf rf_in 50
xstage rf_in rf_out gate vb1 det_base det_sink det rep vdd 0 lp60_rfstage
rload rf_out 0 50

.control
set num_threads=1
save v(xstage.coll) v(xstage.mid) v(xstage.emit) v(det) v(rep) v(xstage.det_vdet) v(xstage.rep_vdet)
* The detectors' hold caps settle in about 2 ns, so the peaks are taken over the last nanosecond.
tran 1p 3n 0 1p
let vce_q2 = v(xstage.coll) - v(xstage.mid)
let vce_q1 = v(xstage.mid) - v(xstage.emit)
let vce_det = v(xstage.det_vdet) - v(det)
let vce_rep = v(xstage.rep_vdet) - v(rep)
meas tran vce_q2_max max vce_q2 from=2n to=3n
meas tran vce_q1_max max vce_q1 from=2n to=3n
meas tran vce_det_max max vce_det from=2n to=3n
meas tran vce_rep_max max vce_rep from=2n to=3n
let vce_follower_max = max(vce_det_max, vce_rep_max)
print vce_q2_max vce_q1_max vce_follower_max
.endc
.end
