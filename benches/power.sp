labpulse60 whole circuit, on-state power in both modes with the carrier on and data toggling at 2.5 Gb/s
.include spice/lp60_modulator.spice
.include spice/lp60_sequencer_cosim.spice

* SUPPLIES
* The bench's own pin buffers sit on vbench, so that vdd and vddl carry the macro alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* PINS THROUGH KIT BUFFERS
* pd falls at 2 ns, and data toggles 1010 from 60 ns, which is the driver's worst pattern. iso
* rises at 70 ns for the high-isolation mode.
vpd_level pd_level 0 pwl(0 {vddl} 2n {vddl} 2.02n 0)
xpd_buffer pd pd_level vbench 0 sg13g2_buf_4
vdata_level data_level 0 pulse(0 {vddl} 60n 20p 20p 380p 800p)
xdata_buffer data data_level vbench 0 sg13g2_buf_4
viso_level iso_level 0 pwl(0 0 70n 0 70.02n {vddl})
xiso_buffer iso iso_level vbench 0 sg13g2_buf_4

* SEQUENCER IDLE, CLOCK STOPPED
vclk_level clk_level 0 0
xclk_buffer st_clk clk_level vbench 0 sg13g2_buf_4
vrst_level rst_level 0 pwl(0 0 1n 0 1.02n {vddl})
xrst_buffer st_rst_n rst_level vbench 0 sg13g2_buf_4
vstart_level start_level 0 0
xstart_buffer st_start start_level vbench 0 sg13g2_buf_4

* MACRO, -15 DBM SOURCE FROM 56 NS, 50 OHM LOAD
vrf rf_emf 0 sin(0 112.5m 60e9 56n)
rsource rf_emf rf_in 50
xmacro rf_in rf_out data pd iso st_clk st_rst_n st_start st_done st_pass vdd vddl 0 lp60_modulator
rload rf_out 0 50

* ngspice cuts trtol to xtrtol (default 1) once an XSPICE event-driven instance is present,
* which triples the time points on the carrier. The sequencer's bridges need no such accuracy,
* so the step control is ngspice's default (trapezoidal, trtol = 7, reltol = 1e-3).
* The idle sequencer's leakage is counted by the pd bench, where it stands as kit cells.
.option method=trap xtrtol=7 trtol=7 reltol=1e-3 vntol=1e-5 abstol=1e-10

.control
set num_threads=1
save i(vdd) i(vddl) v(vdd) v(vddl)
tran 10p 80n 50n
* ten data periods in each mode, from one rising data edge to another
let supply_w = -i(vdd)*v(vdd) - i(vddl)*v(vddl)
meas tran on_w avg supply_w from=61.6n to=69.6n
meas tran vdd_ma avg i(vdd) from=61.6n to=69.6n
meas tran vddl_ma avg i(vddl) from=61.6n to=69.6n
let on_mw = on_w*1000
let vdd_ma = -vdd_ma*1000
let vddl_ma = -vddl_ma*1000
meas tran on_iso_w avg supply_w from=72n to=80n
let on_iso_mw = on_iso_w*1000
print on_mw vdd_ma vddl_ma on_iso_mw
.endc
.end
