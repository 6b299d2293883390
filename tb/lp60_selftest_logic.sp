labpulse60 self-test sequencer in Icarus around the envelope model, case $CASE
.lib $KIT_MODELS mos_tt
.include $STDCELL
.include lp60_selftest_cosim.spice
.temp $CELSIUS
.param vddl=$VDDL

* SUPPLY AND PINS
vsupl vddl 0 {vddl}
vclk st_clk 0 pulse(0 {vddl} 1n 50p 50p 1.95n 4n)
vrst st_rst_n 0 pwl($RESET)
vstart st_start 0 pwl($START)
vpd pd 0 $PD
viso iso 0 $ISO
vdata data 0 0

* -20 DBM CW TONE INTO A MATCHED INPUT
* The model takes the envelope, so the tone is its amplitude, held from the start.
vrf rf_emf 0 63.2m
rsource rf_emf rf_in 50
rinput rf_in 0 50

* SEQUENCER AND MACRO
xsequencer st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl 0 lp60_selftest_cosim
nmacro data pd iso data_test pd_test test_en rf_in rf_out det rep cmp_out lp60_macro
.model lp60_macro lp60_envelope $PARAMETERS
rload rf_out 0 50

.control
set num_threads=1
$PRE_OSDI
save v(st_done) v(st_pass) v(test_en) v(data_test) v(cmp_out) v(rep) v(rf_out)
tran 20p $STOP
$MEASURES
.endc
.end
