* The gate netlist is written by `make gates` from the RTL.
.include ../build/netlist/lp60_selftest_gates.spice

.subckt lp60_sequencer st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd
xgates st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd lp60_selftest_gates
.ends lp60_sequencer
