labpulse60 whole circuit, production self-test on one CW tone, started from power-down
.include spice/lp60_modulator.spice
.include spice/lp60_sequencer_cosim.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
* pd stays high and data low, so the self-test itself must wake the stage.
vpd_level pd_level 0 {vddl}
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 0
xdata_buffer data data_level vddl 0 sg13g2_buf_4
vclk_level clk_level 0 pulse(0 {vddl} 0.5n 50p 50p 1.95n 4n)
xclk_buffer st_clk clk_level vddl 0 sg13g2_buf_4
vrst_level rst_level 0 pwl(0 0 1n 0 1.05n {vddl})
xrst_buffer st_rst_n rst_level vddl 0 sg13g2_buf_4
vstart_level start_level 0 pwl(0 0 1.5n 0 1.55n {vddl})
xstart_buffer st_start start_level vddl 0 sg13g2_buf_4

* MACRO, -20 DBM CW SOURCE, 50 OHM LOAD
* The tone sets where the self-test trips. At -20 dBm the comparator's own threshold trips 5 to
* 9 dB under each corner's nominal gain, so a stage 12 dB low fails at every corner. The tester's
* tone comes on at 45 ns, 20 ns before the OFF sample's comparator level is taken, and stays on
* through ON, PD and WAKE, so the stage wakes from PD with the tone present.
vrf rf_emf 0 sin(0 63.2m 60e9 45n)
rsource rf_emf rf_in 50
xmacro rf_in rf_out data pd 0 st_clk st_rst_n st_start st_done st_pass vdd vddl 0 lp60_modulator
rload rf_out 0 50

* ngspice cuts trtol to xtrtol (default 1) once an XSPICE event-driven instance is present,
* which triples the time points on the carrier, so xtrtol is set to ngspice's ordinary trtol.
* The step control is ngspice's default (trapezoidal, trtol = 7, reltol = 1e-3), chosen by
* measuring whole runs, with the absolute tolerances set for signals of tens of millivolts.
.option method=trap xtrtol=7 trtol=7 reltol=1e-3 vntol=1e-5 abstol=1e-10

.control
set num_threads=1
save v(st_done) v(st_pass) v(xmacro.xanalog.det) v(xmacro.xanalog.rep) v(xmacro.cmp_out) v(xmacro.test_en)
tran 10p 179n
meas tran done_v find v(st_done) at=178.5n
meas tran pass_v find v(st_pass) at=178.5n
meas tran t_done when v(st_done)=0.5 rise=1
let pass = (done_v gt 0.5) * (pass_v gt 0.5)
print pass
.endc
.end
