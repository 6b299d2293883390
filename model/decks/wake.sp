labpulse60 model fit, Q1's current after the pd pin falls
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_analog.spice
.include $STDCELL

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
vpd_level pd_level 0 pwl(0 {vddl} 10n {vddl} 10.05n 0)
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 0
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, NO RF
rsource rf_in 0 50
xanalog rf_in rf_out data pd 0 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

.control
set num_threads=1
save v(pd) l.xanalog.xstage.xle.l1#branch
tran 10p 160n 0 50p
write wake.raw v(pd) l.xanalog.xstage.xle.l1#branch
.endc
.end
