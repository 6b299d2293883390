Design notes
============

These notes keep the design's numbers that are not in the schematics, and every design failure
met on the way with its symptom, cause and fix. Figures name the run that made them. A run
called ``sim BENCH CORNER`` is ``signoff sim signoff/labpulse60.toml BENCH --corner CORNER`` on
the schematics of this revision; a run called scratch was made by hand outside the benches and
is not repeated in CI.

RF stage
--------

Q1 and Q2 are npn13G2 with Nx = 3. A scratch fT-versus-Ic sweep at VCE = 0.7 V peaks near
6.5 mA for Nx = 3 (4.5 mA for Nx = 2, 9 mA for Nx = 4), and at VCE = 1.0 V Nx = 3 is within 2%
of its peak at 6 mA, so Nx = 3 sits at peak fT at the stage current.

* Input: Cin 0.4 pF, Q1 base fed from vb1 through a 2.02 kohm rppd (about 1.1 ns with Cin and
  C_pi), Lb 180 pH, Le 15 pH plus the 10 pH emitter wire estimate.
* Q2 base decoupling 1.5 pF, reached through the base wire estimate (10 um).
* Output: Lc 600 pH, Cout 28 fF, which transforms the 50 ohm load to R_coll of about 230 ohm.
* Switch cell: C2 1 pF, L2 122 pH plus the 10 pH collector-to-cell wire estimate, M1
  sg13_lv_nmos 75 um in 38 fingers (Ron about 8 ohm, Coff about 48 fF), C4 5 fF, 9.8 kohm rppd
  bleeds on la and lb, and C5 0.3 pF from the gate to ground.

Wire inductance estimates (0.5 pH per um, lp60_wire) are placed outside the core from the first
schematic on: 20 um in Q1's emitter path, 10 um between Q2's base and its decoupling cap, and
20 um between the collector and the cell.

Cell impedance at 60 GHz
~~~~~~~~~~~~~~~~~~~~~~~~

From ``benches/cell.sp`` (the cell with its wire, L2 and the real driver), scratch runs at the
three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_on (parallel form)
     - Z_off
     - Trap minimum
   * - typical
     - 173 ohm
     - 5.37 ohm
     - 60.5 GHz
   * - slow
     - 155 ohm
     - 5.14 ohm
     - 60.0 GHz
   * - fast
     - 170 ohm
     - 5.68 ohm
     - 61.0 GHz

The stage pulls the trap down by about 0.5 GHz. L2 was swept from 116 to 125 pH and 122 pH gave
the best worst-case isolation over the three corners, so the trap is centred over the corners
and not at typical.

Gain budget
~~~~~~~~~~~

The stage's gain into 50 ohm at the collector (G50) is 11.6 dB at typical, 10.8 dB at slow and
12.5 dB at fast (scratch sp runs at 6 mA). The budget
G = G50 (R_coll/50) (R_node/(R_coll + R_node))^2 at the slow corner, with R_coll = 198 ohm
(Cout 10% high) and R_node = 155 ohm in parallel with the 2.7 kohm loss of Lc (147 ohm), gives
10.8 + 6.0 - 7.4 = 9.4 dB. Note that this budget was worked from the first cut's simulated G50
and Z_on, not before the schematic. It reads about 1 dB above the simulation (8.4 dB at slow,
9.3 dB against 10.6 dB at typical), which we put down to the detector load, the wire
capacitances and the on-state peak sitting near 63 GHz. By hand the isolation at typical is
20 log(95/5.37) = 25.0 dB against 24.3 dB simulated.

Input compression and HBT voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input 1 dB compression point is about -12.5 dBm at typical (scratch transient sweep), so
the edge and burst benches drive -25 dBm, 12.5 dB below it. Q2's peak VCE at -15 dBm input is
1.31 V at typical and 1.35 V at fast, and at -10 dBm 1.44 V and 1.54 V, inside the 1.6 V
rating (scratch). The sp, edge and det benches print the largest VCE of every corner.

The lumped Lc model has its Q = 12 loss as a series resistance, which also drops about 113 mV
at DC at 6 mA. That drop is in every VCE figure. A drawn inductor's DC resistance would be lower.

Driver
------

The driver selects the pins or the self-test by test_en through two AOI22 gates. The pd path
runs through three small inverters to pd_l. The data path is a NOR2 of the selected data and the
selected pd, which forces data low in power-down, followed by four inverters with n/p widths of
2.5/6.5, 8/21, 24/64 and 70/190 um (taper 3 to 3.4). The last stage is sized for M1 together with
C5, about 0.4 pF.

Driven through sg13g2_buf_4 into the real switch cell (scratch runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate rise, 10 to 90%
     - Gate fall, 10 to 90%
     - data to gate
     - pd to pd_l
   * - typical
     - 35.7 ps
     - 33.2 ps
     - 324 ps
     - 212 ps
   * - slow
     - 48.7 ps
     - 47.8 ps
     - 503 ps
     - 333 ps
   * - fast
     - 28.5 ps
     - 27.0 ps
     - 239 ps
     - 156 ps

The driver draws 1.22 mW at typical on a 2.5 Gb/s PRBS7 and 2.44 mW on 1010. Its power-down
leakage is 0.88 to 0.90 uA at ff, 1.32 V, 85 C, for every setting of data and test_en (scratch).

Self-test sequencer
-------------------

.. list-table::
   :header-rows: 1

   * - State
     - test_en
     - data_test
     - pd_test
     - Wait (parameter, default)
     - Sample at the last cycle
   * - IDLE
     - 0
     - 0
     - 0
     -
     -
   * - SETTLE
     - 1
     - 0
     - 0
     - SETTLE_CYCLES, 20
     -
   * - OFF
     - 1
     - 0
     - 0
     - OFF_CYCLES, 4
     - 0
   * - ON
     - 1
     - 1
     - 0
     - ON_CYCLES, 8
     - 1
   * - PD
     - 1
     - 0
     - 1
     - PD_CYCLES, 4
     -
   * - WAKE
     - 1
     - 1
     - 0
     - WAKE_CYCLES, 20
     - 1
   * - DONE
     - 0
     - 0
     - 0
     -
     -

A run starts on a rising edge of st_start (after its synchroniser) from IDLE or DONE. The
comparator output passes a two-flop synchroniser, so each sample sees cmp_out as it was two
cycles earlier. At 250 MHz the analog path gets 88 ns from test_en to the OFF sample and 72 ns
in WAKE, and the sequence takes 224 ns from test_en to st_done. test_en drops when st_done
rises and hands the driver back to the pins. st_done and st_pass hold until the next start or
reset. Every output resets to 0, on the falling edge of st_rst_n or on a clock edge while reset
is low.

SETTLE holds pd_test and data_test low for the whole wake count before OFF is sampled. Without
it, a self-test started with pd high samples OFF while the stage is still waking, and a switch
stuck on passes OFF.

For the power-down bench the RTL is mapped by Yosys onto the kit's standard cells (typical
Liberty) and written as a SPICE netlist of the cells' transistor-level subcircuits (``make
gates``). The 82 cells (23 of them sg13g2_dfrbpq_1) leak 0.75 uA in reset at ff, 1.32 V, 85 C
(scratch).

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Symptom
     - Cause
     - Fix
   * - "Undefined parameter [pi]" in the inductor model.
     - ngspice does not know pi inside a subcircuit expression.
     - The inductor and wire models use 3.7699e11 for 2 pi 60 GHz.
   * - Isolation of 18 to 20 dB in the stage, with an off-state |Z| of 7.4 to 9.3 ohm against
       5 ohm with an ideal gate.
     - At Vgs = 0 most of M1's off capacitance is gate to drain, and the driver's output
       resistance (10 to 100 ohm) sits in that path and adds about 3 ohm to the series trap.
     - C5 (0.3 pF) holds the gate at AC ground, and Z_off is back to about 5 ohm.
   * - Gain about 2 dB and isolation 1.5 dB low once the real detectors replaced the stand-in.
     - The 30 fF stand-in overstated the collector load (the real coupling cap is 19 fF), so
       the on-state tank tuned near 65 GHz.
     - Lc raised from 350 to 600 pH with Cout at 28 fF, and the trap re-centred.
   * - The edge bench found no fall.
     - The driver's 320 ps delay pushed the pulse past the end of a 1.1 ns run.
     - The pulse starts at 100 ps and the run ends at 1.3 ns.
   * - The cell bench's operating point failed.
     - The probe node had no DC path.
     - A 1 Gohm resistor to ground in the bench only.
   * - Driver edges of about 39 ps and 2.3 mW on 1010 into the real cell.
     - The driver was sized for M1 alone, 0.1 pF, and not for M1 with C5.
     - Stages re-sized to 70/190 um at the end. The edge is 35.7/33.2 ps and the PRBS power
       1.22 mW, slightly over the plan's 30 ps and 1.1 mW. A smaller C5 would be the lever.
   * - Every sequencer wait came out half as long in d_cosim (SETTLE 56 ns instead of 96 ns).
     - With the input bridge thresholds at 0.3 and 0.7 of vddl, the bridge passes an unknown
       level between them, and Verilog counts both 0 to X and X to 1 as rising edges.
     - Both thresholds at vddl/2.
   * - Sequencer outputs lagged the clock by about 1.2 ns.
     - d_cosim has a delay of its own besides the bridges', 1 ns by default.
     - delay = 150 ps (the kit flip-flop's clock to output), bridges 20 ps in and 30 ps out.
   * - A longer ON or OFF count would have overflowed the wait counter (found reading the RTL).
     - The counter width came from the SETTLE and WAKE counts only.
     - The width is taken from the largest of the five counts.
   * - The burst post script refused every run: "the output lags the data by 321 ps, more than
       half a bit".
     - The measurement assumed less than half a bit of latency, but the driver alone delays
       the data by 240 to 500 ps.
     - The bit centres are taken at the data pin's centres plus the measured lag, which may be
       up to four bits.
   * - Envelope edges read 2 to 3 ps short on a known 100 ps ramp (test case).
     - One carrier period of averaging nulls the harmonics but lets a ramping amplitude leak
       through the mix's second harmonic.
     - Two cascaded one-period averages, which read a 70 ps edge about 2 ps slow.

Run times
---------

CPU time of one run at typical on one thread, from ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - sp
     - a few seconds
   * - edge
     - 5 s (3,300 time points for 1.3 ns)
   * - burst
     - 142 s (35,000 time points saved over the last 9.2 ns)
