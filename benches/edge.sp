labpulse60 envelope edges, 400 ps data pulse on a CW 60 GHz tone, both modes
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include sg13g2_stdcell.spice
.param mode=0

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* DATA PULSE THROUGH A KIT BUFFER
vlevel level 0 pulse(0 {vddl} 100p 20p 20p 400p 10n)
xsource data level vddl 0 sg13g2_buf_4

* MODE THROUGH A KIT BUFFER
vmode mode_level 0 {mode*vddl}
xmode iso mode_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, -25 DBM SOURCE AND LOAD
* The run starts from the operating point, so the bias is settled when the tone begins.
vrf rf_emf 0 sin(0 35.6m 60e9)
rsource rf_emf rf_in 50
xanalog rf_in rf_out data 0 iso 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(data) v(rf_emf) v(xanalog.xstage.coll) v(xanalog.xstage.mid) v(xanalog.xstage.emit)
tran 0.4p 1.3n 0 0.4p
write edge.raw v(rf_out) v(data)
let vce_q1 = v(xanalog.xstage.mid) - v(xanalog.xstage.emit)
let vce_q2 = v(xanalog.xstage.coll) - v(xanalog.xstage.mid)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
let vce_max = vce_q2_max
if vce_q1_max > vce_q2_max
  let vce_max = vce_q1_max
end
print vce_max

* HIGH-ISOLATION MODE
alterparam mode = 1
reset
tran 0.4p 1.3n 0 0.4p
write edge_iso.raw v(rf_out) v(data)
.endc
.end
