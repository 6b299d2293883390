labpulse60 switch cell impedance at 60 GHz, both data states
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include sg13g2_stdcell.spice
.param state=1

* SUPPLY AND GATE DRIVE
vddl vddl 0 {vddl}
vlevel level 0 {state*vddl}
xsource data level vddl 0 sg13g2_buf_4
xdriver data 0 0 0 0 gate pd_l vddl 0 lp60_driver

* CELL WITH ITS WIRE AND L2 AS IN THE STAGE
* The 1 Gohm resistor only gives the probe node a DC path.
itest 0 probe dc 0 ac 1
rdc probe 0 1g
xwire probe cell lp60_wire len=20
xcell cell la lb gate 0 lp60_switch_cell
xl2 la lb lp60_inductor l=122p
cw_cell cell 0 5f
cw_la la 0 3f
cw_lb lb 0 3f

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
