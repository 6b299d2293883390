.include lp60_rfstage.spice
.include lp60_inductor.spice
.include lp60_wire.spice

* The macro less its sequencer: what every bench and the modulator share.
.subckt lp60_analog rf_in rf_out data pd iso data_test pd_test test_en cmp_out vdd vddl gnd

* DRIVER AND SELECT
xdriver data pd iso data_test pd_test test_en gate gate_b pd_l iso_l vddl gnd lp60_driver

* BIAS
xbias pd_l vb1 det_base det_sink icmp ibias vdd vddl gnd lp60_bias

* RF PATH
* The steer driver of the high-isolation mode is drawn inside the core.
xstage rf_in rf_out gate gate_b iso_l pd_l ibias vb1 det_base det_sink det rep vb2 vdd vddl gnd lp60_rfstage

* SELF-TEST COMPARATOR
xcomparator det rep icmp pd_l cmp_out vddl gnd lp60_comparator
.ends lp60_analog
