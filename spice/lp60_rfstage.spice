.subckt lp60_rfstage rf_in rf_out gate gate_b iso_l pd_l ibias vb1 det_base det_sink det rep vb2 vdd vddl gnd
* mid, det_vdet, rep_vdet and base3 are probe pins of the core, for the benches only.
xcore rf emit coll cell la lb gate gate_b iso_l pd_l ibias vb1 base2 vb2 det_base det_sink det rep rf_out
+ vdd vddl gnd mid det_vdet rep_vdet lc_top base3 coll3 vdd_dump din dtank lp60_core

* LUMPED INDUCTORS
xlb rf_in rf lp60_inductor l=140p
xle emit emit_wire lp60_inductor l=8p
xlc lc_top coll lp60_inductor l=460p
xl2 la lb lp60_inductor l=140p
xldin dtank gnd lp60_inductor l=100p      ; input damper's tank, with Cdin at 60 GHz

* WIRE INDUCTANCE ESTIMATES
* Layout must keep these runs within the lengths given here.
xwire_emit emit_wire gnd lp60_wire len=4    ; Q1 emitter to ground, 4 um, 2 pH
xwire_base2 base2 vb2 lp60_wire len=4       ; Q2 base to its decoupling cap, 4 um, 2 pH
xwire_cell coll cell lp60_wire len=4        ; collector to switch cell, 4 um, 2 pH
xwire_lc_top lc_top vdd lp60_wire len=34    ; Lc top and its bypass to the vdd rail, 34 um, 17 pH
xwire_coll3 coll3 vdd_dump lp60_wire len=4  ; Q3 collector to its bypass, 4 um, 2 pH
xwire_dump vdd_dump vdd lp60_wire len=20    ; Q3's bypass to the vdd rail, 20 um, 10 pH
xwire_din rf_in din lp60_wire len=20        ; input pad to the damper, 20 um, 10 pH

.ends lp60_rfstage
