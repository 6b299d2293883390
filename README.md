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
                 | Q2 (CB), base at vb2         data_test,        pd_l                |
                 Le |                           pd_test)          |                   v
                   +--- lp60_switch_cell (C2, L2, M1 beside C4) <-------------------- +
                   |                                              v
                   +--Cc-- lp60_detector (main) ----- det ---> lp60_comparator --> cmp_out
             vdd --Cc----- lp60_detector (replica) -- rep --->  (25 mV offset)      to lp60_selftest

 lp60_bias: PTAT reference, start-up, level shifter for pd_l, mirrors
            -> vb1 (Q1 base), vb2 (Q2 base), det_base, det_sink, icmp (comparator)
```

## Results

Every figure below is on the schematics (kind models: the leaf cells' xschem netlists with
the lumped inductors and wire estimates above them), not on an extracted layout, which does not
exist yet. The figures come from the `bash .ci/run` of commit 600b166 in a clean clone with an
empty HOME (`signoff run signoff/labpulse60.toml`, verdict SIGNOFF OPEN, 39 minutes on 8
cores), and the worst corner is given. The same figures came out of the earlier full run of
commit 5ec43bc, where only the self-test had no value.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| gain, on-state S21 at 60 GHz | >= 6 dB | 9.47 dB | 8.61 dB (slow) | met |
| isolation at 60 GHz | >= 20 dB | 24.36 dB | 23.98 dB (fast) | met |
| stability_k, 1 to 110 GHz, both states | > 1 | 11.18 | 10.88 (fast) | met |
| stability_b1, 1 to 110 GHz, both states | > 0 | 2.4e-4 | 1.9e-4 (fast) | met, thin (at 1 GHz) |
| input_match, S11 58 to 62 GHz (stretch) | <= -7 dB | -21.7 dB | -17.4 dB (slow) | met |
| envelope_rise, 10 to 90% | <= 120 ps | 29.4 ps | 38.9 ps (slow) | met |
| envelope_fall, 90 to 10% | <= 120 ps | 23.2 ps | 29.2 ps (slow) | met |
| wake, Ic within 2% after pd falls | <= 50 ns | 24.1 ns | 27.4 ns (slow) | met |
| startup, Ic after the supply ramp | >= 3 mA | 5.99 mA | 4.40 mA (slow) | met |
| power_on, both rails (typical only) | <= 25 mW | 14.07 mW | | met |
| power_down_current, both rails (fast, 85 C only) | <= 10 uA | | 2.74 uA (fast) | met |
| detector_difference, mean - 3 sigma of 20 samples | >= 50 mV | 75.4 mV | 70.6 mV (fast) | met (detectors driven from a stand-in for the stage, see below) |
| comparator_decisions, 20 samples | 1 | 1 | 1 | met |
| detector_quiescent_low, 20 samples | >= 0.15 V | | 0.1537 V (slow) | met, thin |
| detector_quiescent_high, 20 samples | <= 0.30 V | | 0.2867 V (fast) | met |
| main_typical, least on-bit gain of a 2.5 Gb/s burst | >= 6 dB | 9.54 dB | | met |
| main, the same at every corner | >= 6 dB | 9.54 dB | 8.61 dB (slow) | met |
| selftest, pass on one -15 dBm CW tone from power-down | 1 | 1 | 1 at slow and fast | met |
| model_agreement, model_bit_ratio (stretch) | | | | not built (pending) |
| logic_bench, logic_reset, flow rows | | | | not built (pending) |

The self-test ends with st_done and st_pass high about 242 ns after st_start at every corner.
The burst's least on bit over its largest off bit (onoff_db) is 24.1 dB at typical. Still
pending, and listed in `signoff/pending`: the envelope model, the sequencer's own bench, reset
test and OpenROAD flow, the drawn core with its extracted rows and its analog configuration,
the four planted faults, the crossings and the datasheet. The det bench feeds the detectors
from a 140 ohm source with the swing of a 6 dB stage at -15 dBm, not from the real stage; the
self-test bench is where the real stage drives them.

## Set-up and use

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45, xschem, Icarus Verilog and Yosys must be
on the machine, and so must `signoff`, the project's sign-off tool. `signoff run` ends in one
verdict line, and only a last line of `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

```
bash .ci/run                                                       # installs, builds, runs the tests
make all && signoff sim signoff/labpulse60.toml burst --corner typical   # the whole-circuit burst at typical
```

The test command is `make test`: the Python tests, then `signoff run` on every configuration
in `signoff/`. `.ci/run` installs the Python packages (numpy, scipy, scikit-rf, matplotlib,
pytest) and the Debian packages it uses before calling it.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf blocks, netlisted to build/netlist/ by `make netlists` |
| spice/ | the levels above the leaves: inductor and wire models, lp60_core, lp60_rfstage, lp60_modulator, the sequencer hook-ups |
| benches/ | one ngspice deck a bench |
| rtl/ | lp60_selftest.sv |
| flow/ | the Yosys mapping of the sequencer onto kit cells |
| python/labpulse/ | raw-file reader, envelope and edges, stability factors, bench post scripts |
| signoff/ | labpulse60.toml, the locked limits, the pending list |
| doc/ | design notes and the design review |
| tests/ | pytest; cases/ written here |
