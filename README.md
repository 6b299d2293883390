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

RESULTS_TABLE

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
