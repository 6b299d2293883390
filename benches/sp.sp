labpulse60 RF stage S-parameters, both data states
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include spice/lp60_core.spice
.include spice/lp60_rfstage.spice
.include sg13g2_stdcell.spice
.include build/netlist/lp60_bias.spice
.include build/netlist/lp60_driver.spice
.include build/netlist/lp60_comparator.spice
.param state=1

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* DATA THROUGH A KIT BUFFER AND THE DRIVER
vlevel level 0 {state*vddl}
xsource data level vddl 0 sg13g2_buf_4
xdriver data 0 0 0 0 gate pd_l vddl 0 lp60_driver

* BIAS
xbias pd_l vb1 det_base det_sink icmp vdd vddl 0 lp60_bias
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

* STAGE AND PORTS
xstage rf_in rf_out gate vb1 det_base det_sink det rep vdd 0 lp60_rfstage
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let vce_q1 = v(xstage.mid) - v(xstage.emit)
let vce_q2 = v(xstage.coll) - v(xstage.mid)
let vce_max = vce_q2
if vce_q1 > vce_q2
  let vce_max = vce_q1
end
let ic_ma = -i(vdd)*1000
print vce_q1 vce_q2 vce_max ic_ma

* ON STATE
sp lin 219 1e9 110e9
write sp_on.raw S_1_1 S_1_2 S_2_1 S_2_2
let s21_db = db(S_2_1)
meas sp gain_ngspice_db find s21_db at=60e9
set gain_on = $&gain_ngspice_db

* OFF STATE
alterparam state=0
reset
sp lin 219 1e9 110e9
write sp_off.raw S_1_1 S_1_2 S_2_1 S_2_2
let s21_db = db(S_2_1)
meas sp off_ngspice_db find s21_db at=60e9
let isolation_ngspice_db = $gain_on - off_ngspice_db
print isolation_ngspice_db
.endc
.end
