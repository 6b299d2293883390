labpulse60 RF stage S-parameters, both data states and both modes, supplies through a package inductance, ground through a shared return
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include sg13g2_stdcell.spice
.include build/netlist/lp60_bias.spice
.include build/netlist/lp60_driver.spice
.include build/netlist/lp60_comparator.spice
.param state=1 mode=0 package=0 ground=0 ground_r=1u

* SUPPLIES THROUGH THE PACKAGE
* Each rail has a bond of its own, 0.2 ohm in series with the swept inductance.
vdd vdd_pin board {vdd}
rvdd_bond vdd_pin vdd_bond 0.2
lvdd_bond vdd_bond vdd {package}
vddl vddl_pin board {vddl}
rvddl_bond vddl_pin vddl_bond 0.2
lvddl_bond vddl_bond vddl {package}

* DATA AND MODE THROUGH KIT BUFFERS
vlevel level 0 {state*vddl}
xsource data level vddl 0 sg13g2_buf_4
vmode mode_level 0 {mode*vddl}
xmode iso mode_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER, AND ITS PORTS
xanalog rf_in rf_out data 0 iso 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
v1 rf_in board dc 0 ac 1 portnum 1 z0 50
v2 rf_out board dc 0 ac 0 portnum 2 z0 50

* GROUND RETURN
* The ports and the supplies return to the board, and the macro's ground (node 0) reaches it
* through the return. Its first cases are ideal, 1 uohm and no inductance.
lground board return {ground}
rground return 0 {ground_r}

.control
set num_threads=1
op
let vce_q1 = v(xanalog.xstage.mid) - v(xanalog.xstage.emit)
let vce_q2 = v(xanalog.xstage.coll) - v(xanalog.xstage.mid)
let ic_ma = -i(vdd)*1000
let ground_ma = i(lground)*1000
print vce_q1 vce_q2 ic_ma ground_ma

* SWEEPS
* One file a case, sp_MODE_STATE_CASE.raw: cases 0 to 3 are the package inductances with an
* ideal ground, 4 to 7 the returns of 2 and 5 pH with 0 and 1 nH on the supplies.
set index = 0
foreach ground 0 2p 5p
  alterparam ground = $ground
  if $ground = 0
    set packages = ( 0 0.1n 0.3n 1n )
  else
    alterparam ground_r = 0.05
    set packages = ( 0 1n )
  end
  foreach package $packages
    alterparam package = $package
    foreach mode 0 1
      alterparam mode = $mode
      foreach state 1 0
        alterparam state = $state
        reset
        sp lin 219 1e9 110e9
        set name = "sp_{$mode}_{$state}_{$index}.raw"
        write $name S_1_1 S_1_2 S_2_1 S_2_2
      end
    end
    let next = $index + 1
    set index = "$&next"
  end
end
.endc
.end
