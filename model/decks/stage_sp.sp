labpulse60 model fit, S21 of the stage at 60 GHz in both data states and, data low, in the high-isolation mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_analog.spice
.include $STDCELL
.param state=1 mode=0

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* DATA AND MODE THROUGH KIT BUFFERS
vlevel level 0 {state*vddl}
xsource data level vddl 0 sg13g2_buf_4
vmode mode_level 0 {mode*vddl}
xmode iso mode_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, AND ITS PORTS
xanalog rf_in rf_out data 0 iso 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 3 59e9 61e9
let s21_db = db(S_2_1)
meas sp gain_on_db find s21_db at=60e9

alterparam state=0
reset
sp lin 3 59e9 61e9
let s21_db = db(S_2_1)
meas sp gain_off_db find s21_db at=60e9

alterparam mode=1
reset
sp lin 3 59e9 61e9
let s21_db = db(S_2_1)
meas sp gain_off_iso_db find s21_db at=60e9
.endc
.end
