labpulse60 model fit, envelope of a 400 ps data pulse on a CW 60 GHz tone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_inductor.spice
.include $ROOT/spice/lp60_wire.spice
.include $ROOT/spice/lp60_rfstage.spice
.include $STDCELL

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* DATA PULSE THROUGH A KIT BUFFER AND THE DRIVER
vlevel level 0 pulse(0 {vddl} 100p 20p 20p 400p 10n)
xsource data level vddl 0 sg13g2_buf_4
xdriver data 0 0 0 0 gate pd_l vddl 0 lp60_driver

* BIAS AND COMPARATOR
xbias pd_l vb1 det_base det_sink icmp vdd vddl 0 lp60_bias
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

* STAGE, -25 DBM SOURCE AND LOAD
vrf rf_emf 0 sin(0 35.6m 60e9)
rsource rf_emf rf_in 50
xstage rf_in rf_out gate vb1 det_base det_sink det rep vdd 0 lp60_rfstage
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(data)
tran 0.4p 1.3n 0 0.4p
write stage_edge.raw v(rf_out) v(data)
.endc
.end
