labpulse60 model fit, detector pair against the collector swing, input stepped from -36 to -12 dBm
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_analog.spice
.include $STDCELL

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS, DATA HIGH
vpd_level pd_level 0 0
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 {vddl}
xdata_buffer data data_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, SOURCE STEPPED IN 6 DB STEPS EVERY 2 NS, 50 OHM LOAD
* Each step is one more source in series, started on a whole number of carrier periods so
* that the phase runs on. EMF amplitudes are 10.0, 20.0, 39.9, 79.6 and 158.9 mV.
vstep1 rf_emf step1 sin(0 10.02m 60e9 1n)
vstep2 step1 step2 sin(0 9.98m 60e9 3n)
vstep3 step2 step3 sin(0 19.92m 60e9 5n)
vstep4 step3 step4 sin(0 39.66m 60e9 7n)
vstep5 step4 0 sin(0 79.33m 60e9 9n)
rsource rf_emf rf_in 50
xanalog rf_in rf_out data pd 0 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
rload rf_out 0 50

* Trapezoidal steps fixed at 16 a carrier period, because the points set the detector curve.
.option method=trap trtol=50 reltol=1e-3 vntol=1e-5 abstol=1e-10

.control
set num_threads=1
save v(xanalog.det) v(xanalog.rep) v(xanalog.xstage.coll) v(rf_out) v(rf_emf)
tran 10p 11n 0 1.0417p
write detector_sweep.raw v(xanalog.det) v(xanalog.rep) v(xanalog.xstage.coll) v(rf_out) v(rf_emf)
.endc
.end
