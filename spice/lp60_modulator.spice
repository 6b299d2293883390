.include lp60_rfstage.spice
.include lp60_core.spice
.include lp60_inductor.spice
.include lp60_wire.spice

.subckt lp60_modulator rf_in rf_out data pd st_clk st_rst_n st_start st_done st_pass vdd vddl gnd

* RF PATH
xrf rf_in rf_out gate vb1 det_base det_sink det rep vdd gnd lp60_rfstage

* BIAS
xbias pd_l vb1 det_base det_sink icmp vdd vddl gnd lp60_bias

* DRIVER AND SELECT
xdriver data pd data_test pd_test test_en gate pd_l vddl gnd lp60_driver

* SELF-TEST
* lp60_sequencer comes from the deck, as the RTL in d_cosim or as kit cells at transistor level.
xcomparator det rep icmp pd_l cmp_out vddl gnd lp60_comparator
xsequencer st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd lp60_sequencer
.ends lp60_modulator
