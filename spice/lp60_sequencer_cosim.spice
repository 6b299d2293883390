.include lp60_selftest_cosim.spice

.subckt lp60_sequencer st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd
xrtl st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd lp60_selftest_cosim
.ends lp60_sequencer
