labpulse60 model fit, envelope of a 400 ps data pulse on a CW 60 GHz tone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_analog.spice
.include $STDCELL

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* DATA PULSE THROUGH A KIT BUFFER
vlevel level 0 pulse(0 {vddl} 100p 20p 20p 400p 10n)
xsource data level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, -25 DBM SOURCE AND LOAD
vrf rf_emf 0 sin(0 35.6m 60e9)
rsource rf_emf rf_in 50
xanalog rf_in rf_out data 0 0 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(rf_emf) v(data)
tran 0.4p 1.6n 0 0.4p
write stage_edge.raw v(rf_out) v(rf_emf) v(data)
.endc
.end
