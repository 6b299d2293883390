labpulse60 model comparison, wake-up then a 2.5 Gb/s burst on the transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_analog.spice
.include $STDCELL

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
* The burst bench's pattern: pd falls at 2 ns, and 1111111 000000 1 00 runs from 56 ns.
vpd_level pd_level 0 pwl(0 {vddl} 2n {vddl} 2.02n 0)
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 pwl(0 0 56n 0 56.02n {vddl} 58.8n {vddl} 58.82n 0 61.2n 0 61.22n {vddl} 61.6n {vddl} 61.62n 0)
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, -25 DBM SOURCE FROM 52 NS, 50 OHM LOAD
vrf rf_emf 0 sin(0 35.6m 60e9 52n)
rsource rf_emf rf_in 50
xanalog rf_in rf_out data pd 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(rf_emf) v(data)
tran 10p 63.2n 54n
write transistor_burst.raw v(rf_out) v(rf_emf) v(data)
.endc
.end
