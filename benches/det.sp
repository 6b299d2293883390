detector pair and comparator behind the real stage, quiescent then off and on at -15 dBm
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include spice/lp60_core.spice
.include spice/lp60_rfstage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
* data is low until 5.5 ns and high after, pd stays low. The off state comes first, as in
* the self-test, so the run never waits for the hold caps to discharge.
vpd_level pd_level 0 0
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 pwl(0 0 5.5n 0 5.52n {vddl})
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER
xdriver data pd 0 0 0 gate pd_l vddl 0 lp60_driver
xbias pd_l vb1 det_base det_sink icmp vdd vddl 0 lp60_bias
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

* STAGE, -15 DBM TONE FROM 2 NS, 50 OHM LOAD
vrf rf_emf 0 sin(0 112.5m 60e9 2n)
rsource rf_emf rf_in 50
xstage rf_in rf_out gate vb1 det_base det_sink det rep vdd 0 lp60_rfstage
rload rf_out 0 50

.control
set num_threads=1
save v(det) v(rep) v(decision) v(vddl) v(xstage.det_vdet) v(xstage.rep_vdet) v(det_base)
tran 1p 9.5n 0 1p
meas tran det_q avg v(det) from=1n to=2n
meas tran rep_q avg v(rep) from=1n to=2n
meas tran det_off avg v(det) from=5n to=5.5n
meas tran rep_off avg v(rep) from=5n to=5.5n
meas tran det_on avg v(det) from=9n to=9.5n
meas tran rep_on avg v(rep) from=9n to=9.5n
meas tran out_off find v(decision) at=5.5n
meas tran out_on find v(decision) at=9.5n
meas tran rail find v(vddl) at=9.5n

* follower collector to base at DC, and the largest VCE with RF
* The base feed carries only the follower's base current, so each base sits on det_base at DC.
let vcb_det = v(xstage.det_vdet) - v(det_base)
let vcb_rep = v(xstage.rep_vdet) - v(det_base)
meas tran vcb_det_dc avg vcb_det from=1n to=2n
meas tran vcb_rep_dc avg vcb_rep from=1n to=2n
let vce_det = v(xstage.det_vdet) - v(det)
let vce_rep = v(xstage.rep_vdet) - v(rep)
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
