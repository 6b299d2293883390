wake-up of the macro after its pd pin falls, Q1's current to within 2%
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
vpd_level pd_level 0 pwl(0 {vddl} 10n {vddl} 10.05n 0)
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 0
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, NO RF
* The sequencer's outputs are idle, so the driver follows the pins.
rsource rf_in 0 50
xanalog rf_in rf_out data pd 0 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

.control
set num_threads=1
* Q1's current is read as the current of its emitter inductor, which carries it all at DC.
save v(pd) v(vddl) l.xanalog.xstage.xle.l1#branch
tran 10p 160n 0 50p
meas tran rail find v(vddl) at=5n
meas tran t_release when v(pd)=0.5*rail fall=1
meas tran ic_final avg l.xanalog.xstage.xle.l1#branch from=150n to=160n
let band = abs(l.xanalog.xstage.xle.l1#branch - ic_final) - 0.02*abs(ic_final)
meas tran t_settled when band=0 cross=last
let settle_ns = (t_settled - t_release)*1e9
let ic_final_ma = ic_final*1000
print ic_final_ma
print settle_ns
.endc
.end
