.subckt lp60_rfstage rf_in rf_out gate vb1 det_base det_sink det rep vdd gnd
xcore rf emit coll cell la lb gate vb1 base2 vdd det_base det_sink det rep rf_out vdd gnd lp60_core

* LUMPED INDUCTORS
xlb rf_in rf lp60_inductor l=140p
xle emit emit_wire lp60_inductor l=8p
xlc vdd coll lp60_inductor l=600p
xl2 la lb lp60_inductor l=122p

* WIRE INDUCTANCE ESTIMATES
* Layout must keep these runs within the lengths given here.
xwire_emit emit_wire gnd lp60_wire len=20   ; Q1 emitter to ground, 20 um, 10 pH
xwire_base2 base2 vdd lp60_wire len=10      ; Q2 base to its decoupling cap and vdd, 10 um, 5 pH
xwire_cell coll cell lp60_wire len=20       ; collector to switch cell, 20 um, 10 pH

* WIRE CAPACITANCE ESTIMATES
* These stand for the core's wiring until the core is drawn and extracted.
cw_rf rf gnd 5f
cw_emit emit gnd 3f
cw_coll coll gnd 10f
cw_cell cell gnd 5f
cw_la la gnd 3f
cw_lb lb gnd 3f
cw_out rf_out gnd 5f
.ends lp60_rfstage
