# labpulse60

labpulse60 is a 60 GHz on-off-keying modulator and driver macro for a pulsed-radar sensor on
IHP SG13G2. A cascode of two npn13G2 runs at a steady 6 mA while a switched-impedance cell at
the common-base collector tunes the output tank (data high) or shorts it (data low), so the
carrier is gated at up to 2.5 Gb/s with no step in the stage current. A PTAT reference with
power-down biases the stage, and a detector pair, a comparator and a SystemVerilog sequencer
give a production self-test on one CW tone.

```
                 vdd 1.8 V                                   vddl 1.2 V
                    |
                    Lc                          data, pd ----------+
 rf_in --Lb--Cin-+  |                                              v
                 | coll ---Cout--- rf_out      lp60_selftest --> lp60_driver --gate----+
            Q1 (CE) |                          (test_en,          |                   |
                 | Q2 (CB), base on vdd         data_test,        pd_l                |
                 Le |                           pd_test)          |                   v
                   +--- lp60_switch_cell (C2, L2, M1 beside C4) <-------------------- +
                   |                                              v
                   +--Cc-- lp60_detector (main) ----- det ---> lp60_comparator --> cmp_out
             vdd --Cc----- lp60_detector (replica) -- rep --->  (25 mV offset)      to lp60_selftest

 lp60_core (drawn): the cascode, the switch cell, Cout and both detectors
 lp60_bias: PTAT reference with a re-armed start-up, level shifter for pd_l, a temperature-flat
            current, and Q1's mirror diode at Q1's own density -> vb1, det_base, det_sink, icmp
```

## Results

The RF core (cascode, switch cell, Cout and the detector pair) is drawn, and every bench in
`signoff/labpulse60.toml` simulates its extracted layout, with the bias, driver and comparator
as schematics and the inductors and wire-inductance estimates as lumped models outside the
core. The figures below come from the `bash .ci/run` of commit acccf5a in a clean clone with an
empty HOME (30 minutes on 8 cores). It ended `SIGNOFF OPEN` for labpulse60, where 17 of 23
rows passed and the six that fail are the model, logic and flow rows of `signoff/pending`, and
`SIGNOFF PASS` for lp60_core (zero DRC errors, an LVS match, core_gain met, its fault caught).

| Row | Limit | Typical | Slow | Slow_hot | Fast | From |
|---|---|---|---|---|---|---|
| gain, on-state S21 at 60 GHz | >= 6 dB | 10.96 | 9.77 | 7.20 | 11.58 | extracted core |
| isolation at 60 GHz | >= 20 dB | 23.28 | 22.01 | 21.12 | 23.66 | extracted core |
| stability_k, 1 to 110 GHz, both states | > 1 | 4.24 | 3.57 | 3.66 | 5.08 | extracted core |
| stability_b1, 1 to 110 GHz, both states | > 0 | 1.6e-5 | 1.9e-5 | 1.9e-5 | 1.3e-5 | extracted core |
| input_match, S11 58 to 62 GHz (stretch) | <= -7 dB | -10.45 | -9.81 | -9.23 | -11.45 | extracted core |
| envelope_rise, 10 to 90% | <= 120 ps | 34.1 | 40.8 | 42.7 | 30.2 | extracted core |
| envelope_fall, 90 to 10% | <= 120 ps | 27.4 | 32.0 | 35.7 | 26.9 | extracted core |
| wake, Ic within 2% after the pd pin falls | <= 50 ns | 27.7 | 31.7 | 29.8 | 26.7 | transistors |
| startup, Ic after the supply ramp | >= 3 mA | 6.14 | 5.25 | 5.37 | 7.09 | transistors |
| power_on, both rails (typical only) | <= 25 mW | 16.3 | | | | transistors |
| power_down_current, both rails (fast only) | <= 10 uA | | | | 2.75 | transistors |
| detector_difference, mean - 3 sigma of 20 samples | >= 50 mV | 177 | 142 | 78.6 | 206 | transistors, real stage |
| comparator_decisions, 20 samples | 1 | 1 | 1 | 1 | 1 | transistors, real stage |
| detector_quiescent_low, 20 samples | >= 0.15 V | 0.202 | 0.192 | 0.188 | 0.197 | transistors |
| detector_quiescent_high, 20 samples | <= 0.30 V | 0.255 | 0.239 | 0.252 | 0.266 | transistors |
| main_typical, least on-bit gain of a 2.5 Gb/s burst | >= 6 dB | 10.73 | | | | whole circuit |
| main, the same at every corner | >= 6 dB | 10.73 | 9.51 | 6.96 | 11.46 | whole circuit |
| selftest, pass on one -15 dBm CW tone from power-down | 1 | 1 | 1 | 1 | 1 | whole circuit |
| core_gain (lp60_core alone) | >= 6 dB | 10.96 | | 7.20 | | extracted core |
| model_agreement, model_bit_ratio (stretch) | | | | | | not built (pending) |
| logic_bench, logic_reset, flow rows | | | | | | not built (pending) |

"transistors" and "whole circuit" figures also run the extracted core. The core_gain row ran at
every corner of lp60_core's configuration; its worst figure (slow_hot) and typical are shown.
The same corners' figures with `--schematic` (the core's schematic, which carries no wiring
since the core was drawn) are not the design: the cell is tuned for its drawn wiring, and the
schematic misses isolation by about 9 dB. The design notes give them.

The crossings of the specification's ranges (slow and cold at 1.89 V, fast and hot at 1.71 V,
and passives against transistors) are run once by `make crossings`, outside CI. Every row held
there, Q1's current stayed within 20% of 6 mA, and the peak VCE of Q2 at the largest input
(-10 dBm) stayed at or under 1.54 V, under the 1.6 V of vce_max. The vce bench has no row, so
`signoff run` skips it and it runs only in that target. The self-test ends with st_done and
st_pass high 176.9 ns into its bench, and takes 16 to 18 minutes a corner.

Still pending, and listed in `signoff/pending`: the envelope model with its fit and comparison,
the sequencer's own bench, reset test and OpenROAD flow, the model's and the logic's planted
faults, and the datasheet. The two planted faults of this stage (a Q1 emitter strap drawn short
in the layout, and the switch cell's DC block drawn with a tenth of its side) are caught in CI.

## Set-up and use

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45, xschem, Magic, KLayout, Netgen, Icarus
Verilog and Yosys must be on the machine, and so must `signoff`, the project's sign-off tool. `signoff run` ends in one
verdict line, and only a last line of `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

```
bash .ci/run                                                       # installs, builds, runs the tests
make all && signoff sim signoff/labpulse60.toml burst --corner typical   # the whole-circuit burst at typical
make crossings                                                     # each block's shortest bench at the crossings
make layout-png                                                    # doc/lp60_core_layout.png from the built GDS
```

The test command is `make test`: the Python tests, then `signoff run` on every configuration
in `signoff/`. `.ci/run` installs the Python packages (numpy, scipy, scikit-rf, matplotlib,
pytest) and the Debian packages it uses before calling it.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf blocks drawn by hand, netlisted to build/netlist/ by `make netlists` |
| spice/ | the levels above the leaves: inductor and wire models, lp60_core, lp60_rfstage, lp60_modulator, the sequencer hook-ups |
| layout/ | the Magic Tcl script of lp60_core and its KLayout helpers, built to build/gds/ by `make layout` |
| crossings/ | the configuration of the crossings, kept out of signoff/ because CI runs that folder whole |
| benches/ | one ngspice deck a bench |
| rtl/ | lp60_selftest.sv |
| flow/ | the Yosys mapping of the sequencer onto kit cells |
| python/labpulse/ | raw-file reader, envelope and edges, stability factors, bench post scripts |
| signoff/ | labpulse60.toml, lp60_core.toml, the locked limits, the pending list |
| doc/ | design notes, the design review and the layout picture |
| tests/ | pytest; cases/ written here, faults/ the planted faults' patches |
