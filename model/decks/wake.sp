labpulse60 model fit, Q1's current after the pd pin falls
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_inductor.spice
.include $ROOT/spice/lp60_wire.spice
.include $ROOT/spice/lp60_rfstage.spice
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
xdriver data pd 0 0 0 gate pd_l vddl 0 lp60_driver
xbias pd_l vb1 det_base det_sink icmp vdd vddl 0 lp60_bias
rsource rf_in 0 50
xstage rf_in rf_out gate vb1 det_base det_sink det rep vdd 0 lp60_rfstage
rload rf_out 0 50
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(pd) l.xstage.xle.l1#branch
tran 10p 160n 0 50p
write wake.raw v(pd) l.xstage.xle.l1#branch
.endc
.end
