.subckt lp60_selftest_cosim st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd

* INPUT BUFFERS
xclk clk_buf st_clk vddl gnd sg13g2_buf_1
xrst rst_buf st_rst_n vddl gnd sg13g2_buf_1
xstart start_buf st_start vddl gnd sg13g2_buf_1
xcmp cmp_buf cmp_out vddl gnd sg13g2_buf_1

* The threshold sits at half the rail with no band between, because an unknown
* level on st_clk would reach the sequencer as an extra clock edge.
aread [%vd(clk_buf gnd) %vd(rst_buf gnd) %vd(start_buf gnd) %vd(cmp_buf gnd)]
+ [clk_d rst_d start_d cmp_d] lp60_logic_in
.model lp60_logic_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p

* SEQUENCER
* The model delay stands for the clock-to-output time of the kit's flip-flops (about 0.2 ns at
* typical), which the output buffers then add to.
asequencer [clk_d rst_d start_d cmp_d] [en_d data_d pd_d done_d pass_d] lp60_sequencer
.model lp60_sequencer d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/rtl/lp60_selftest.vvp"]

* OUTPUT BUFFERS
adrive [en_d data_d pd_d done_d pass_d] [%vd(en_a gnd) %vd(data_a gnd) %vd(pd_a gnd) %vd(done_a gnd) %vd(pass_a gnd)]
+ lp60_logic_out
.model lp60_logic_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=30p t_fall=30p
xen test_en en_a vddl gnd sg13g2_buf_2
xdata data_test data_a vddl gnd sg13g2_buf_2
xpd pd_test pd_a vddl gnd sg13g2_buf_2
xdone st_done done_a vddl gnd sg13g2_buf_2
xpass st_pass pass_a vddl gnd sg13g2_buf_2
.ends
