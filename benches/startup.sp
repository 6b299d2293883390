start-up of the reference with the supplies ramped and power-down held low, then a dip of vdd
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES RAMPED FROM ZERO
* vdd dips to 0.5 V for 200 ns once the reference runs, long enough for it to collapse,
* so the start-up branch must kick it again with pd still low.
vsup vdd 0 pwl(0 0 100n 0 1.1u {vdd} 1.5u {vdd} 1.52u 0.5 1.72u 0.5 1.74u {vdd})
vsupl vddl 0 pwl(0 0 100n 0 1.1u {vddl})

* PINS THROUGH KIT BUFFERS
* The pin buffers sit on vddl, so their outputs rise with the ramp and pd stays low.
vpd_level pd_level 0 0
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
* Q1's current is read as the current of its emitter inductor, which carries it all at DC.
save l.xanalog.xstage.xle.l1#branch
tran 1n 2.3u 0 1n
meas tran ic avg l.xanalog.xstage.xle.l1#branch from=1.4u to=1.5u
meas tran ic_in avg l.xanalog.xstage.xle.l1#branch from=1.65u to=1.7u
meas tran ic_dip avg l.xanalog.xstage.xle.l1#branch from=2.2u to=2.3u
let ic_ma = ic*1000
let ic_during_dip_ma = ic_in*1000
let ic_after_dip_ma = ic_dip*1000
print ic_ma ic_during_dip_ma ic_after_dip_ma
.endc
.end
