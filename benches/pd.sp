labpulse60 whole circuit, power-down current of both rails with the sequencer as kit cells
.include spice/lp60_modulator.spice
.include spice/lp60_sequencer_gates.spice

* SUPPLIES
* The bench's own pin buffers sit on vbench, so that vdd and vddl carry the macro alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* PINS THROUGH KIT BUFFERS
* pd high, data low, sequencer out of reset and idle with its clock stopped.
vpd_level pd_level 0 {vddl}
xpd_buffer pd pd_level vbench 0 sg13g2_buf_4
vdata_level data_level 0 0
xdata_buffer data data_level vbench 0 sg13g2_buf_4
vclk_level clk_level 0 0
xclk_buffer st_clk clk_level vbench 0 sg13g2_buf_4
vrst_level rst_level 0 pwl(0 0 5n 0 5.02n {vddl})
xrst_buffer st_rst_n rst_level vbench 0 sg13g2_buf_4
vstart_level start_level 0 0
xstart_buffer st_start start_level vbench 0 sg13g2_buf_4

* MACRO, NO RF, 50 OHM SOURCE AND LOAD
rsource rf_in 0 50
xmacro rf_in rf_out data pd 0 st_clk st_rst_n st_start st_done st_pass vdd vddl 0 lp60_modulator
rload rf_out 0 50

.control
set num_threads=1
save i(vdd) i(vddl)
* Taken from a transient, because ngspice would silently turn a failed operating point into
* a transient one and leave the self-biased reference in whichever state it found.
tran 1n 400n
meas tran vdd_ua avg i(vdd) from=300n to=400n
meas tran vddl_ua avg i(vddl) from=300n to=400n
let vdd_ua = -vdd_ua*1e6
let vddl_ua = -vddl_ua*1e6
let current_ua = vdd_ua + vddl_ua
print current_ua vdd_ua vddl_ua
.endc
.end
