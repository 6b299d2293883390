labpulse60 off state in both modes kicked between reactive terminations, supplies through 1 nH, ground through 5 pH
.include spice/lp60_core.spice
.include spice/lp60_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param mode=0

* SUPPLIES THROUGH THE PACKAGE
vdd vdd_pin board {vdd}
rvdd_bond vdd_pin vdd_bond 0.2
lvdd_bond vdd_bond vdd 1n
vddl vddl_pin board {vddl}
rvddl_bond vddl_pin vddl_bond 0.2
lvddl_bond vddl_bond vddl 1n

* DATA LOW AND MODE THROUGH KIT BUFFERS
vlevel level 0 0
xsource data level vddl 0 sg13g2_buf_4
vmode mode_level 0 {mode*vddl}
xmode iso mode_level vddl 0 sg13g2_buf_4

* MACRO WITHOUT THE SEQUENCER
* Both terminations are lossless but for 0.5 ohm. They come from the off-state S-parameters of
* a copy whose input pad is wired to the damper's tank, past its resistor (K 0.12 near 17 GHz
* with this ground and supply): its output sees 2.2 nH, and the source is the series
* capacitance that closes its input loop there. The kick is 10 mV for 20 ps.
vkick kick board pulse(0 10m 100p 5p 5p 20p 100n)
rsource kick source 0.5
csource source rf_in 0.71p
xanalog rf_in rf_out data 0 iso 0 0 0 decision vdd vddl 0 lp60_analog
xload decision_buffered decision vddl 0 sg13g2_buf_1
lload rf_out board 2.2n

* GROUND RETURN
* The ports and the supplies return to the board, and the macro's ground reaches it through 5 pH.
lground board return 5p
rground return 0 0.05

* The late window holds picovolts once the kick has died away, so the absolute tolerances sit far
* below the simulator's defaults. Trapezoidal steps add no numerical damping that could hide a
* growing ring, and a loose truncation tolerance keeps them at 1.5 ps, 30 a period at 22 GHz.
.option method=trap trtol=50 vntol=1e-12 abstol=1e-15

.control
set num_threads=1
save v(rf_out)
foreach mode 0 1
  alterparam mode = $mode
  reset
  tran 1p 6n 0 1.5p
  meas tran early_max max v(rf_out) from=1n to=2n
  meas tran early_min min v(rf_out) from=1n to=2n
  meas tran late_max max v(rf_out) from=5n to=6n
  meas tran late_min min v(rf_out) from=5n to=6n
  let early_uv = (early_max - early_min)*1e6
  let late_uv = (late_max - late_min)*1e6
  let ring_ratio_mode = late_uv/early_uv
  print early_uv late_uv ring_ratio_mode
  set ratio$mode = "$&ring_ratio_mode"
end
* The larger of the two modes
let ring_ratio = $ratio0
if $ratio1 gt ring_ratio
  let ring_ratio = $ratio1
end
print ring_ratio
.endc
.end
