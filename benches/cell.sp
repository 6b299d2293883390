labpulse60 switch cell impedance at 60 GHz, both data states, on the core
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include spice/lp60_core.spice
.include sg13g2_stdcell.spice
.param state=1

* SUPPLIES AND GATE DRIVE
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vlevel level 0 {state*vddl}
xsource data level vddl 0 sg13g2_buf_4
xdriver data 0 0 0 0 0 gate gate_b pd_l iso_l vddl 0 lp60_driver

* CORE WITH THE CELL PORT DRIVEN THROUGH ITS WIRE
* The cascode's collector is left on Lc and not joined to the cell, so the probe sees the
* cell, its drawn wiring, L2 and the wire estimate alone. The 1 Gohm resistor only gives the
* probe node a DC path.
itest 0 probe dc 0 ac 1
rdc probe 0 1g
xwire probe cell lp60_wire len=20
* The steer driver gets no ibias and Q3's base stays grounded, so Q3 is off.
xcore rf emit coll cell la lb gate gate_b iso_l pd_l 0 0 base2 vdd 0 0 det rep out vdd vddl 0 mid det_vdet rep_vdet vdd
+ 0 vdd vdd 0 0 lp60_core
xl2 la lb lp60_inductor l=140p
xlc vdd coll lp60_inductor l=460p
rrf rf 0 50
rout out 0 50

.control
set num_threads=1
ac lin 81 40e9 80e9
let z = v(probe)
let r_parallel = 1/real(1/z)
meas ac z_on_ohm find r_parallel at=60e9

alterparam state=0
reset
ac lin 81 40e9 80e9
let z = v(probe)
let z_mag = mag(z)
meas ac z_off_ohm find z_mag at=60e9
meas ac trap_ghz min_at z_mag
let trap_ghz = trap_ghz/1e9
print trap_ghz
.endc
.end
