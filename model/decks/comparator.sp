labpulse60 model fit, comparator threshold and delay, with the bias and stage that it sits among
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lp60_inductor.spice
.include $ROOT/spice/lp60_wire.spice
.include $ROOT/spice/lp60_rfstage.spice
.include $STDCELL

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* MACRO WITHOUT THE SEQUENCER, PINS LOW, NO RF
* The detector pair runs on its own nets so that the comparator's inputs can be driven.
xdriver 0 0 0 0 0 0 gate gate_b pd_l iso_l vddl 0 lp60_driver
xbias pd_l vb1 det_base det_sink icmp ibias vdd vddl 0 lp60_bias
rsource rf_in 0 50
xstage rf_in rf_out gate gate_b iso_l pd_l ibias vb1 det_base det_sink det_stage rep_stage vb2 vdd vddl 0 lp60_rfstage
rload rf_out 0 50

* COMPARATOR INPUTS ON THE DETECTOR'S QUIESCENT LEVEL
* A slow triangle from -20 to +60 mV and back gives the threshold as the mean of its two
* crossings. Steps to +60 mV and to -60 mV then give the delay either way, with about the
* overdrive of the self-test at its weakest corner.
vrep rep 0 0.2
vdiff det rep pwl(0 -20m 50n -20m 450n 60m 850n -20m 900n -60m 900.1n 60m 1000n 60m 1000.1n -60m)
xcomparator det rep icmp pd_l decision vddl 0 lp60_comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(det) v(rep) v(decision)
tran 100p 1100n 0 100p
write comparator.raw v(det) v(rep) v(decision)
.endc
.end
