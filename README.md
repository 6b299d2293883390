# labpulse60

labpulse60 is a 60 GHz on-off-keying modulator and driver macro for a pulsed-radar sensor on
IHP SG13G2. A cascode of two npn13G2 runs at a steady 6 mA while a switched-impedance cell at
the common-base collector tunes the output tank (data high) or shorts it (data low), so the
carrier is gated at up to 2.5 Gb/s with no step in the stage current. A PTAT reference with
power-down biases the stage, and a detector pair, a comparator and a SystemVerilog sequencer
give a production self-test on one CW tone. With the iso pin high, the data also steers the
stage current from Q2 into a dump device Q3, so the off state has no gain at any frequency and the
isolation at 60 GHz exceeds 40 dB.

```
                 vdd 1.8 V                                   vddl 1.2 V
                    |
                    Lc                          data, pd, iso -----+
 rf_in --Lb--Cin-+  |                                              v
                 | coll ---Cout--- rf_out      lp60_selftest --> lp60_driver --gate----+
            Q1 (CE) |                          (test_en,          |                   |
                 | Q2 (CB), Q3 (dump)           data_test,        pd_l                |
                 Le |                           pd_test)          |                   v
                   +--- lp60_switch_cell (C2, L2, M1 beside C4) <-------------------- +
                   |                                              v
                   +--Cc-- lp60_detector (main) ----- det ---> lp60_comparator --> cmp_out
             vdd --Cc----- lp60_detector (replica) -- rep --->  (25 mV offset)      to lp60_selftest

 lp60_core (drawn): the cascode with Q3 and the bypasses, the steer driver, the switch cell, Cout
            and both detectors
 lp60_bias: PTAT reference with a re-armed start-up, level shifter for pd_l, a temperature-flat
            current, and Q1's mirror diode at Q1's own density -> vb1, det_base, det_sink, icmp,
            ibias
 lp60_steer (drawn in lp60_core): lifts Q3's base while iso is high and data low, drops Q2's
            base while iso is high
```

## Results

The RF core (cascode with the dump device Q3 and its steer driver, the input damper, switch
cell, Cout, the detector pair, Q2's base feed and decap, and the damped bypasses at the top of
Lc and on Q3's collector) is drawn, and every bench in `signoff/labpulse60.toml` simulates its extracted
layout, with the bias, driver and comparator as schematics and the inductors and wire-inductance estimates
(which follow the drawn runs) as lumped models outside the core. The sp bench feeds vdd and
vddl each through 0, 0.1, 0.3 and 1 nH in series with 0.2 ohm, and adds a ground return of 2
and 5 pH (0.05 ohm) shared by the RF ports and the macro at 0 and 1 nH, in both data states and
both modes. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row at the four
corners with the run that made it, the off-state peaks, the self-test's trip gain at each
corner, and the envelope model's parameters.

| Row | Limit | Typical | Slow | Slow_hot | Fast | From |
|---|---|---|---|---|---|---|
| gain, on-state S21 at 60 GHz | >= 6 dB | 10.31 | 9.13 | 6.53 | 11.01 | extracted core |
| isolation at 60 GHz | >= 20 dB | 21.63 | 20.99 | 20.48 | 21.50 | extracted core |
| stability_k, least K with 0 to 1 nH on the supplies and 0 to 5 pH of ground return, both modes | > 1 | 1.19 | 1.17 | 1.33 | 1.22 | extracted core |
| kick_ring (the project's own), off state after a kick, both modes | <= 0.01 | 1.4e-3 | 1.8e-3 | 1.3e-3 | 1.1e-3 | extracted core |
| envelope rise / fall, 10 to 90% | <= 120 ps | 35.3 / 24.8 | 41.8 / 29.9 | 43.9 / 33.8 | 30.9 / 24.2 | extracted core |
| wake, Ic within 2% after the pd pin falls | <= 50 ns | 27.9 | 31.9 | 29.9 | 26.9 | transistors |
| detector_difference, mean - 3 sigma of 20 samples | >= 50 mV | 176 | 139 | 74.5 | 208 | transistors, real stage |
| main, least on-bit gain of a 2.5 Gb/s burst | >= 6 dB | 10.65 | 9.38 | 6.66 | 11.38 | whole circuit |
| selftest, pass on one -20 dBm CW tone from power-down | 1 | 1 | 1 | 1 | 1 | whole circuit |
| power_on, both rails | <= 25 mW | 18.6 | | | | transistors |
| model_agreement, model against transistors | <= 1 dB | 0.07 | 0.10 | 0.08 | 0.03 | model |
| model_bit_ratio, 2.5 Gb/s PRBS7 (stretch) | >= 18 dB | 22.7 | 22.2 | 21.7 | 22.5 | model |
| logic_bench, logic_reset | 0 | 0, 0 | | | | model and RTL |
| flow violations, setup and hold slack | 0, >= 0 ns | 0, 0.88, 0.11 | | | | OpenROAD flow |

The high-isolation mode (iso high) is held by rows of the project's own:

| Row | Limit | Typical | Slow | Slow_hot | Fast | From |
|---|---|---|---|---|---|---|
| iso_gain, on-state S21 at 60 GHz | >= 6 dB | 10.09 | 8.91 | 6.25 | 10.81 | extracted core |
| iso_isolation at 60 GHz, ideal ground | >= 40 dB | 56.4 | 57.1 | 46.2 | 54.7 | extracted core |
| iso_isolation_ground, with 2 and 5 pH of ground return | >= 30 dB | 41.1 | 39.9 | 36.2 | 41.7 | extracted core |
| iso_off_peak, largest off-state \|S21\|, 1 to 110 GHz | < 1 | 0.21 | 0.22 | 0.28 | 0.19 | extracted core |
| iso_rise / iso_fall, 10 to 90% | <= 120 ps | 22.2 / 37.1 | 36.4 / 40.8 | 30.3 / 42.2 | 22.1 / 24.9 | extracted core |
| iso_power, both rails | <= 25 mW | 18.9 | | | | transistors |
| iso_burst, least on-bit gain of a 2.5 Gb/s burst | >= 6 dB | 10.32 | 9.17 | 6.25 | 11.07 | whole circuit |

Every figure in the tables comes from the CI run of commit fc1140f (`bash .ci/run` in a clean
clone with an empty HOME, 17.8 minutes on 8 cores, 124.7 CPU-minutes of user plus system time
with the install and pytest). It ended `SIGNOFF OPEN` for labpulse60 (32 of 32 rows) and `SIGNOFF PASS`
for lp60_core, with every planted fault caught but one (a Q1 emitter strap drawn short, the switch
cell's DC block drawn with a tenth of its side, Q1's emitter inductor netlisted in nH, Q2's base
wire netlisted to vdd as in the first design, the steer driver's drop sink drawn at a tenth of
its width, the input pad's run taken past the damper's resistor, caught by stability_k and by
kick_ring, and the self-test's WAKE sample dropped). Q3's damping resistor shorted by its ground
sheet is no longer caught by any row since the input damper went in, and is listed as a miss in
`signoff/pending`. The datasheet has the other rows.

The default mode keeps an off-state gain of 13 to 15 dB near 21 GHz, which the sp bench prints
and the datasheet states; the high-isolation mode has none (at most -11.2 dB). The mode's largest
input is -13 dBm, 3 dB under the default mode's, because the drop on Q2's base adds to its VCE.
Both inputs keep Q2 under its 1.6 V at the corners and crossings, where fast transistors are
always hot, but with fast transistors at -40 C Q2 goes past 1.6 V at them. The gain rows are
small-signal S21 for nominal devices, and the burst rows are taken at -25 dBm. At slow_hot the
gain falls under 6 dB at -10 dBm in the default mode, and it can fall under 6 dB in a part whose
bias mirrors set Q1's current low through mismatch. Outside the self-test st_rst_n is held
low and st_clk still (datasheet, Pins).
The crossings of the specification's ranges are run once by `make crossings`, outside CI, and
every row held there (design notes, Crossings).

Every row of the specification and of the high-isolation mode is built and met. The CI run
took 124.7 CPU-minutes, over the budget of 120, and the self-test trips only 1.4 dB under the
nominal gain at slow_hot; both stand in `signoff/pending`.
`signoff/pending` lists what is not built yet, the bias, driver and comparator layouts (the
lock holds a limits file for each, with no configuration yet), and the planted fault that no
row sees.

## Set-up and use

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45, xschem, Magic, KLayout, Netgen, Icarus
Verilog, Yosys, OpenVAF and OpenROAD with its flow scripts in `$FLOW_HOME` must be on the
machine, and so must `signoff`, the project's sign-off tool. `signoff run` ends in one
verdict line, and only a last line of `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

```
bash .ci/run                                                       # installs, builds, runs the tests
make all && signoff sim signoff/labpulse60.toml burst --corner typical   # the whole-circuit burst at typical
make crossings                                                     # each block's shortest bench at the crossings
make layout-png                                                    # doc/lp60_core_layout.png from the built GDS
make datasheet                                                     # the datasheet's plots and the Touchstone files
make flow                                                          # the sequencer through the stock OpenROAD flow
```

The test command is `make test`: the Python tests, then `signoff run` on every configuration
in `signoff/`. `.ci/run` installs the Python packages (numpy, scipy, scikit-rf, matplotlib,
pytest) and the Debian packages it uses before calling it.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf blocks drawn by hand, netlisted to build/netlist/ by `make netlists` |
| spice/ | the levels above the leaves: inductor and wire models, lp60_core, lp60_rfstage, lp60_analog (the macro less its sequencer, which every deck instantiates), lp60_modulator, the sequencer hook-ups |
| layout/ | the Magic Tcl script of lp60_core and its KLayout helpers, built to build/gds/ by `make layout` |
| crossings/ | the configuration of the crossings, kept out of signoff/ because CI runs that folder whole |
| benches/ | one ngspice deck a bench |
| rtl/ | lp60_selftest.sv |
| tb/ | the sequencer's bench around the envelope model, and its Icarus reset test |
| model/ | lp60_envelope.va, the Verilog-A envelope model, and the bench that fits it at each corner |
| flow/ | the sequencer's OpenROAD flow, and its Yosys mapping onto kit cells for the power-down bench |
| python/labpulse/ | raw-file reader, envelope and edges, stability factors, model fits, bench post scripts, datasheet plots |
| signoff/ | labpulse60.toml, lp60_core.toml, the locked limits, the pending list |
| doc/ | the datasheet with its plots, design notes and the design review |
| tests/ | pytest; cases/ written here, faults/ the planted faults' patches |
