labpulse60 whole circuit, wake-up then a 2.5 Gb/s burst in each mode
.include spice/lp60_modulator.spice
.include spice/lp60_sequencer_cosim.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* PINS THROUGH KIT BUFFERS
* pd falls at 2 ns. The burst is 1111111 000000 1 00 from 56 ns, so the first one follows
* a long zero, and the lone one follows six zeros. iso rises at 63 ns, and the same burst runs
* again from 65 ns in the high-isolation mode, once Q2's base has dropped (RC 1.5 ns).
vpd_level pd_level 0 pwl(0 {vddl} 2n {vddl} 2.02n 0)
xpd_buffer pd pd_level vddl 0 sg13g2_buf_4
vdata_level data_level 0 pwl(0 0 56n 0 56.02n {vddl} 58.8n {vddl} 58.82n 0 61.2n 0 61.22n {vddl} 61.6n {vddl} 61.62n 0
+ 65n 0 65.02n {vddl} 67.8n {vddl} 67.82n 0 70.2n 0 70.22n {vddl} 70.6n {vddl} 70.62n 0)
xdata_buffer data data_level vddl 0 sg13g2_buf_4
viso_level iso_level 0 pwl(0 0 63n 0 63.02n {vddl})
xiso_buffer iso iso_level vddl 0 sg13g2_buf_4

* SEQUENCER HELD IN RESET, CLOCK STOPPED
vclk_level clk_level 0 0
xclk_buffer st_clk clk_level vddl 0 sg13g2_buf_4
vrst_level rst_level 0 0
xrst_buffer st_rst_n rst_level vddl 0 sg13g2_buf_4
vstart_level start_level 0 0
xstart_buffer st_start start_level vddl 0 sg13g2_buf_4

* MACRO, -25 DBM SOURCE FROM 55 NS, A NANOSECOND AHEAD OF THE FIRST BIT, 50 OHM LOAD
vrf rf_emf 0 sin(0 35.6m 60e9 55n)
rsource rf_emf rf_in 50
xmacro rf_in rf_out data pd iso st_clk st_rst_n st_start st_done st_pass vdd vddl 0 lp60_modulator
rload rf_out 0 50

* ngspice cuts trtol to xtrtol (default 1) once an XSPICE event-driven instance is present,
* which triples the time points on the carrier. The sequencer's bridges need no such accuracy,
* so the ordinary truncation tolerance is restored.
.option xtrtol=7

.control
set num_threads=1
save v(rf_out) v(rf_emf) v(data)
* Steps follow the local truncation error: large through the wake-up, about two a
* picosecond once the tone is on.
tran 10p 72.2n 54n
write burst.raw v(rf_out) v(rf_emf) v(data)
.endc
.end
