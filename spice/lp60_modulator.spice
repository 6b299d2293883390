.include lp60_core.spice
.include lp60_analog.spice

.subckt lp60_modulator rf_in rf_out data pd iso st_clk st_rst_n st_start st_done st_pass vdd vddl gnd

* ANALOG MACRO
xanalog rf_in rf_out data pd iso data_test pd_test test_en cmp_out vdd vddl gnd lp60_analog

* SELF-TEST
* lp60_sequencer comes from the deck, as the RTL in d_cosim or as kit cells at transistor level.
xsequencer st_clk st_rst_n st_start cmp_out test_en data_test pd_test st_done st_pass vddl gnd lp60_sequencer
.ends lp60_modulator
