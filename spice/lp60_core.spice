.subckt lp60_core rf emit coll cell la lb gate gate_b iso_l pd_l ibias vb1 base2 vb2 det_base det_sink det rep out
+ vdd vddl gnd mid det_vdet rep_vdet lc_top base3 coll3 vdd_dump din dtank

* CASCODE AND SWITCH CELL
xcascode rf emit coll vb1 base2 vb2 vdd lc_top gnd mid base3 coll3 vdd_dump din dtank lp60_cascode
xcell cell la lb gate gnd lp60_switch_cell

* STEER DRIVER OF THE HIGH-ISOLATION MODE
* Drawn beside Q3, so its output reaches Q3's base directly.
xsteer gate gate_b iso_l pd_l ibias vb2 base3 vdd vddl gnd lp60_steer

* OUTPUT SERIES CAP
* Transforms the 50 ohm load up to about 230 ohm at the collector.
xcout coll out cap_cmim w=4.32e-6 l=4.32e-6 m=1

* DETECTOR AND REPLICA
xdetector coll det_base det_sink det vdd gnd det_vdet lp60_detector
xreplica vdd det_base det_sink rep vdd gnd rep_vdet lp60_detector

.ends lp60_core
