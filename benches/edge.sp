labpulse60 envelope edges, 400 ps data pulse on a CW 60 GHz tone
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include spice/lp60_core.spice
.include spice/lp60_rfstage.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* DATA PULSE THROUGH A KIT BUFFER AND THE DRIVER
vlevel level 0 pulse(0 {vddl} 100p 20p 20p 400p 10n)
xsource data level vddl 0 sg13g2_buf_4
xdriver data 0 0 0 0 gate pd_l vddl 0 lp60_driver

* BIAS
xbias pd_l vb1 det_base det_sink icmp vdd vddl 0 lp60_bias
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

* STAGE, -25 DBM SOURCE AND LOAD
* The run starts from the operating point, so the bias is settled when the tone begins.
vrf rf_emf 0 sin(0 35.6m 60e9)
rsource rf_emf rf_in 50
xstage rf_in rf_out gate vb1 det_base det_sink det rep vdd 0 lp60_rfstage
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(data) v(rf_emf) v(xstage.coll) v(xstage.mid) v(xstage.emit)
tran 0.4p 1.3n 0 0.4p
write edge.raw v(rf_out) v(data)
let vce_q1 = v(xstage.mid) - v(xstage.emit)
let vce_q2 = v(xstage.coll) - v(xstage.mid)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
let vce_max = vce_q2_max
if vce_q1_max > vce_q2_max
  let vce_max = vce_q1_max
end
print vce_max
.endc
.end
