labpulse60 datasheet
====================

labpulse60 is a 60 GHz on-off-keying modulator and driver macro for a pulsed-radar sensor on
IHP SG13G2. A cascode of two npn13G2 runs at a steady 6 mA, and a switched-impedance cell at
the common-base collector either tunes the output tank (data high) or shorts the collector
(data low). The stage current never changes with the data, so the carrier is gated at up to
2.5 Gb/s without current steps on the 1.8 V rail. A PTAT reference with a power-down pin biases
the stage, and a detector pair, a comparator and a small sequencer give a production self-test
that needs one CW tone and a digital pass/fail read. With the iso pin high, the macro runs in
a high-isolation mode in which the data also steers the stage current from Q2 into a dump device
Q3, so the off state has no gain at any frequency and the isolation at 60 GHz exceeds 40 dB.

We write these notes for a designer who integrates the macro. Every figure names the run that
made it and whether it comes from the extracted core, the schematic or the envelope model.

Block diagram
-------------

::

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

    lp60_core (drawn): the cascode with Q3 and the bypasses, the switch cell, Cout and both detectors
    lp60_bias: PTAT reference with a re-armed start-up, pd level shifter, Q1's mirror diode,
               the steer driver's tail current
    lp60_steer: from the driver's iso_l, gate and gate_b, lifts Q3's base while iso is high and
                data low, and drops Q2's base while iso is high

The core is drawn in Magic (203.4 by 115.6 um). The inductors Lb (140 pH), Le (8 pH), Lc (460 pH)
and L2 (140 pH) are lumped models with a Q of 12 at 60 GHz, placed outside the core.

.. image:: lp60_core_layout.png
   :width: 360

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Rail
     - Direction
     - Function
   * - rf_in
     - 1.8 V
     - analog in
     - 60 GHz input, 50 ohm, DC-blocked
   * - rf_out
     - 1.8 V
     - analog out
     - 60 GHz output into 50 ohm, DC-blocked
   * - data
     - 1.2 V
     - in
     - carrier on while high, up to 2.5 Gb/s
   * - pd
     - 1.2 V
     - in
     - power-down while high (data is then forced low)
   * - iso
     - 1.2 V
     - in
     - high-isolation mode while high; ignored while the self-test runs
   * - st_clk
     - 1.2 V
     - in
     - self-test clock, 250 MHz or slower, held still outside the self-test
   * - st_rst_n
     - 1.2 V
     - in
     - self-test reset, asynchronous, active low, held low outside the self-test (or at least
       pulsed low after power-up)
   * - st_start
     - 1.2 V
     - in
     - a rising edge starts the self-test (synchronised inside)
   * - st_done, st_pass
     - 1.2 V
     - out
     - self-test finished, and passed; both held until the next start or reset
   * - vdd
     - 1.8 V
     - supply
     - RF stage, bias and detectors
   * - vddl
     - 1.2 V
     - supply
     - driver, comparator and sequencer
   * - gnd
     -
     - supply
     - common ground, shared with the RF ports' ground

The macro is unconditionally stable with vdd and vddl each fed through 0 to 1 nH in series with
0.2 ohm, and with a ground return of up to 5 pH in series with 0.05 ohm between the RF ports'
ground and the macro's gnd, in both modes and both data states (sp bench, below). Keep the
return at 5 pH or less, for example with the ports' ground pads beside the macro's gnd pads.

While the self-test runs (test_en high inside the macro) the sequencer drives the switch and
power-down paths, and the data, pd and iso pins are ignored, so the self-test always runs in the
default mode. test_en is a flip-flop that only st_rst_n or a finished self-test clears, so with
st_rst_n tied high a part can come up with test_en set and ignore those pins from power-up.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.71 to 1.89 V
   * - vddl
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - RF input at 60 GHz, default mode
     - -10 dBm at most
   * - RF input at 60 GHz, high-isolation mode
     - -13 dBm at most
   * - Source and load
     - 50 ohm
   * - Supply inductance, each of vdd and vddl
     - 0 to 1 nH (with 0.2 ohm)
   * - Ground return shared by the RF ports and the macro
     - 0 to 5 pH (with 0.05 ohm)

At -10 dBm in the default mode Q2's collector-emitter voltage peaks at 1.46 V at the fast corner
and at 1.52 V at the crossing of slow transistors with fast passives, and the detector followers
at 1.44 V, under the npn13G2's 1.6 V. In the high-isolation mode Q2's base sits up to 0.25 V
lower, which adds to its VCE, so the largest input is 3 dB lower: at -13 dBm Q2 peaks at 1.53 V
at fast and 1.57 V at that crossing (vce bench, crossings run of commit ce7e6b6, design notes).
These figures hold at the four corners and the four crossings, where fast transistors are always
at 85 C. The HBTs have more gain when cold, and with fast transistors at -40 C Q2 goes past
1.6 V at -10 dBm in the default mode and at -13 dBm in the high-isolation mode. A larger input
takes Q2 past its rating.

The gain rows below are small-signal S21 at 60 GHz, and the burst rows are taken at -25 dBm.
The stage compresses toward the largest input, and at -10 dBm in the default mode the least
on-bit gain at slow_hot falls under 6 dB. No run gives the input up to which 6 dB holds at
slow_hot.

The corners are typical (tt, 1.8 V, 1.2 V, 27 C), slow (ss, 1.71 V, 1.08 V, -40 C, passives
and HBT wcs), slow_hot (as slow at 85 C) and fast (ff, 1.89 V, 1.32 V, 85 C, passives and HBT
bcs).

Electrical characteristics
--------------------------

The limits are those of the specification, except the kick row and the high-isolation mode's
rows, which are the project's own. Every figure comes from the CI run of commit fc1140f (``bash .ci/run`` in a clean clone with an empty HOME, 17.8 minutes on 8 cores), which ended
``SIGNOFF OPEN`` for labpulse60 (32 of 32 rows met; the one open item is the planted fault
dump_damping_shorted, which no row sees and which stands in signoff/pending) and ``SIGNOFF PASS``
for lp60_core. Rows marked extracted simulate the drawn core, with its steer driver and input damper,
after Magic extraction, with the bias, driver and comparator as schematics (signoff labels every
row "met on the schematic" for that reason). The sp rows are the least (or for S11 the worst)
over eight cases in both data states: vdd and vddl each fed through 0, 0.1, 0.3 and 1 nH in
series with 0.2 ohm with an ideal ground, and a ground return of 2 and 5 pH in series with 0.05
ohm, shared by the RF ports and the macro, with 0 and 1 nH on the supplies. K and B1 are also
the least over both modes. The kick row takes 1 nH on the supplies and the 5 pH return. The
detector difference, comparator decisions and detector quiescent rows include mismatch, and give
the mean less three sigma (detector difference) or the worst of 20 fixed-seed samples. The other
rows, gain and isolation among them, are for nominal devices. Q1's current, and so the gain,
varies from part to part with mismatch in the bias mirrors, and at slow_hot a part's gain can
fall under 6 dB.

Default mode (iso low):

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 24

   * - Row
     - Limit
     - Typical
     - Slow
     - Slow_hot
     - Fast
     - From
   * - On-state gain, S21 at 60 GHz
     - >= 6 dB
     - 10.31
     - 9.13
     - 6.53
     - 11.01
     - extracted, sp bench
   * - On/off isolation at 60 GHz
     - >= 20 dB
     - 21.63
     - 20.99
     - 20.48
     - 21.50
     - extracted, sp bench
   * - Stability K, 1 to 110 GHz, both states and modes (least)
     - > 1
     - 1.19
     - 1.17
     - 1.33
     - 1.22
     - extracted, sp bench
   * - Stability B1, 1 to 110 GHz, both states and modes (least)
     - > 0
     - 1.4e-5
     - 1.7e-5
     - 1.7e-5
     - 1.2e-5
     - extracted, sp bench
   * - Off-state ring after a kick, 5 to 6 ns over 1 to 2 ns, larger of both modes (project's own row)
     - <= 0.01
     - 1.4e-3
     - 1.8e-3
     - 1.3e-3
     - 1.1e-3
     - extracted, kick bench
   * - S11, 58 to 62 GHz (stretch)
     - <= -7 dB
     - -7.31
     - -7.41
     - -7.67
     - -7.31
     - extracted, sp bench
   * - Envelope rise, 10 to 90%, 400 ps pulse
     - <= 120 ps
     - 35.3
     - 41.8
     - 43.9
     - 30.9
     - extracted, edge bench
   * - Envelope fall, 90 to 10%
     - <= 120 ps
     - 24.8
     - 29.9
     - 33.8
     - 24.2
     - extracted, edge bench
   * - Wake-up, Q1 current within 2% after pd falls
     - <= 50 ns
     - 27.9
     - 31.9
     - 29.9
     - 26.9
     - transistors, wake bench
   * - Q1 current after the supply ramp
     - >= 3 mA
     - 6.20
     - 5.30
     - 5.40
     - 7.18
     - transistors, startup bench
   * - Detector difference at -15 dBm, mean - 3 sigma
     - >= 50 mV
     - 176
     - 139
     - 74.5
     - 208
     - transistors, det bench, 20 samples
   * - Comparator decisions, both states, every sample
     - 1
     - 1
     - 1
     - 1
     - 1
     - transistors, det bench, 20 samples
   * - Detector quiescent, lowest
     - >= 0.15 V
     - 0.204
     - 0.201
     - 0.183
     - 0.192
     - transistors, det bench, 20 samples
   * - Detector quiescent, highest
     - <= 0.30 V
     - 0.261
     - 0.243
     - 0.266
     - 0.283
     - transistors, det bench, 20 samples
   * - On-state power, both rails
     - <= 25 mW
     - 18.7
     -
     -
     -
     - transistors, power bench (typical only)
   * - Power-down current, both rails
     - <= 10 uA
     -
     -
     -
     - 3.43
     - transistors, pd bench (fast, 85 C only)
   * - Least on-bit gain of a 2.5 Gb/s burst
     - >= 6 dB
     - 10.65
     - 9.38
     - 6.66
     - 11.38
     - whole circuit, burst bench
   * - Self-test passes on one -20 dBm tone
     - 1
     - 1
     - 1
     - 1
     - 1
     - whole circuit, selftest bench
   * - Model gain at a pulse's centre against the transistors
     - <= 1 dB
     - 0.07
     - 0.10
     - 0.08
     - 0.03
     - model, model bench
   * - On/off ratio at bit centre, 2.5 Gb/s PRBS7 (stretch)
     - >= 18 dB
     - 22.7
     - 22.2
     - 21.7
     - 22.5
     - model, model bench
   * - Sequencer bench failures, reset unknowns
     - 0, 0
     - 0, 0
     -
     -
     -
     - model and RTL, logic bench
   * - Sequencer routing and DRC violations
     - 0
     - 0
     -
     -
     -
     - OpenROAD flow, flow bench
   * - Sequencer setup and hold slack, slow and fast Liberty, 5% derate
     - >= 0 ns
     - 0.88, 0.11
     -
     -
     -
     - OpenROAD flow, flow bench

High-isolation mode (iso high), rows of the project's own:

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 24

   * - Row
     - Limit
     - Typical
     - Slow
     - Slow_hot
     - Fast
     - From
   * - On-state gain, S21 at 60 GHz
     - >= 6 dB
     - 10.09
     - 8.91
     - 6.25
     - 10.81
     - extracted, sp bench
   * - On/off isolation at 60 GHz, ideal ground
     - >= 40 dB
     - 56.4
     - 57.1
     - 46.2
     - 54.7
     - extracted, sp bench
   * - On/off isolation at 60 GHz, 2 and 5 pH of ground return
     - >= 30 dB
     - 41.1
     - 39.9
     - 36.2
     - 41.7
     - extracted, sp bench
   * - Off-state S21 peak, 1 to 110 GHz (as a magnitude, 1 is 0 dB)
     - < 1
     - 0.21
     - 0.22
     - 0.28
     - 0.19
     - extracted, sp bench
   * - Envelope rise, 10 to 90%, 400 ps pulse
     - <= 120 ps
     - 22.2
     - 36.4
     - 30.3
     - 22.1
     - extracted, edge bench
   * - Envelope fall, 90 to 10%
     - <= 120 ps
     - 37.1
     - 40.8
     - 42.2
     - 24.9
     - extracted, edge bench
   * - On-state power, both rails
     - <= 25 mW
     - 18.9
     -
     -
     -
     - transistors, power bench (typical only)
   * - Least on-bit gain of a 2.5 Gb/s burst
     - >= 6 dB
     - 10.32
     - 9.17
     - 6.25
     - 11.07
     - whole circuit, burst bench

The macro is unconditionally stable (K above 1 and B1 above 0 from 1 to 110 GHz in both modes
and both data states) with vdd and vddl each fed through 0 to 1 nH in series with 0.2 ohm, and
with a ground return of 2 or 5 pH in series with 0.05 ohm shared by the RF ports and the macro.
The thinnest case is the default mode's off state with 5 pH and 1 nH. Without the input damper
that case fell to K 0.61 at typical, and with 5 pH and an ideal supply to -0.24 (design notes,
Shared ground return). At the crossings of the ranges the least K is 1.14 (slow transistors with
fast passives) and the least isolation 20.70 dB (fast and hot at the low supplies), from
``signoff sim`` of the sp and kick benches at the four crossings on the tree of commit 750a0c3.

A shared ground also couples the two RF ports by itself, about -28 dB at 5 pH and 60 GHz, so the
high-isolation mode's isolation with the return is 36 to 42 dB against 46 to 57 dB with an
ideal ground.

In the default mode the off state keeps its gain near 21 GHz: its largest S21 is 14.7 dB at
21.0 GHz (typical), 14.2 dB at 20.5 GHz (slow), 12.8 dB at 20.5 GHz (slow_hot) and 15.2 dB at
21.5 GHz (fast), about 7 dB under the figures before the input damper. In the high-isolation
mode it is -13.5, -13.2, -11.2 and -14.5 dB, and the burst's least one over its largest zero is
39.0, 43.3, 38.6 and 38.3 dB (default mode 22.4, 21.7, 21.1 and 22.7 dB). The first zero after a run of ones is the largest in the mode, because
Q3 takes a few hundred picoseconds to carry all the current. The envelope model gives a PRBS7
on/off ratio at bit centre of 58.1, 58.7, 46.8 and 56.2 dB in the mode (model bench), far above
the transistors' ratio, because it does not model Q3's take-over (see the model's limits).

The steer driver's tail also runs in the default mode, to hold Q3's base under Q2's, so the
default mode's on-state power includes about 2 mW of it. If the steer's bias were lost, Q3's base
would rise to Q2's and the gain would fall by about 6 dB (hand estimate); the self-test's trip
(see below) lies deeper than that at typical and slow and about as deep at fast, so the
self-test would not screen that fault there.

The extracted core alone (its own configuration, signoff/lp60_core.toml) gives the same gain.

Curves
------

.. image:: lp60_sparameters.png

S21 and S11 of the stage with the extracted core at typical in both data states, the off-state
S21 of the high-isolation mode at typical (dotted), and S21 of the other corners, with vdd and
vddl each fed through 1 nH and 0.2 ohm (``make datasheet`` of commit fc1140f).
The dip near 3 GHz is the supply's resonance with the bypass at the top of Lc, which its
10 ohm damps.

Note the off-state gain peak near 21 GHz at every corner. Below its series resonance the cell
is a capacitance on the collector, which tunes Lc to about 21 GHz. The peak is the largest
off-state S21 from 1 to 110 GHz over the eight supply and ground cases (sp bench, CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Off-state peak, default mode
     - Off-state peak, high-isolation mode
   * - typical
     - 14.7 dB at 21.0 GHz
     - -13.5 dB at 21.5 GHz
   * - slow
     - 14.2 dB at 20.5 GHz
     - -13.2 dB at 21.0 GHz
   * - slow_hot
     - 12.8 dB at 20.5 GHz
     - -11.2 dB at 20.5 GHz
   * - fast
     - 15.2 dB at 21.5 GHz
     - -14.5 dB at 21.5 GHz

The stage stays unconditionally stable over the supply and ground cases above. The kick bench
drives the off state of both modes between lossless terminations (0.5 ohm with 0.71 pF at the
source, 2.2 nH at the load), with 1 nH on the supplies and the 5 pH return, and a 10 mV, 20 ps
kick dies away. The terminations are the ones at which a copy without the damper's resistor
oscillates near 17 GHz, so the kick shows that this loop stays open; K and B1 remain the
stability figures over every passive termination. In the default mode,
energy near 21 GHz at rf_in is still amplified while the carrier is off, so the source driving
rf_in must be clean there, or the high-isolation mode used.

.. image:: lp60_burst.png

Output envelope of the whole circuit at typical for the burst 1111111 000000 1 00 at 2.5 Gb/s
and -25 dBm, after wake-up, first in the default mode and then, from 65 ns, in the
high-isolation mode (burst bench, ``make datasheet`` of commit fc1140f). From the data pin to half the
envelope takes 330 ps on a rising edge and 313 ps on a falling one, almost all of it in the
driver.

The Touchstone files of the stage with the extracted core at typical, both data states, with
1 nH and 0.2 ohm on both supplies, are written by ``make datasheet`` to
build/datasheet/lp60_rfstage_on.s2p, lp60_rfstage_off.s2p and, for the high-isolation mode's
off state, lp60_rfstage_off_iso.s2p.
They include the lumped inductors and the bias, driver and comparator, as the sp bench does.

Power-down and wake-up
----------------------

With pd high the driver pulls the reference's gate lines to the rails through the level
shifter, and every mirror, the detectors and the comparator stop. Data is forced low and the
comparator output is held low. The macro draws 3.43 uA from both rails at the fast corner and
85 C (pd bench of the CI run, with the sequencer as kit cells at transistor level, out of reset
and idle with st_clk stopped). The driver's share is about 0.9 uA (scratch run of the driver
alone). A running st_clk takes the current over the 10 uA limit.

When pd falls the start-up branch kicks the reference. Q1's current reaches half its final
value after 11 to 18 ns, overshoots by 5 to 9%, and settles within 2% after 27 to 32 ns over
the corners and 26 to 37 ns over the crossings (crossings run of commit ce7e6b6).
The start-up branch re-arms if the reference collapses, and the startup bench shows the stage
coming back after a 200 ns dip of vdd to 0.5 V at every corner.

.. image:: lp60_wake.png

Q1's current after the pd pin falls, at the four corners (wake run of the model bench,
``make datasheet``).

Self-test
---------

The tester applies a CW tone of -20 dBm at 60 GHz to rf_in, runs st_clk at up to 250 MHz,
releases st_rst_n and raises st_start. The sequencer takes the driver over and steps through
the states below. In OFF, ON and WAKE it samples the synchronised comparator output on the last
cycle, which therefore shows the comparator as it was two cycles earlier.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - Data
     - Power-down
     - Comparator must read
   * - SETTLE
     - 15
     - 0
     - 0
     - (not sampled)
   * - OFF
     - 2
     - 0
     - 0
     - 0
   * - ON
     - 4
     - 1
     - 0
     - 1
   * - PD
     - 4
     - 0
     - 1
     - (not sampled)
   * - WAKE
     - 16
     - 1
     - 0
     - 1

At 250 MHz the run takes 164 ns from test_en rising to st_done, and in the selftest
bench st_done rises 176.9 ns into the run. Any wrong sample latches fail. st_pass rises with
st_done only if every sample was right, and test_en falls with st_done, which hands the driver
back to the pins. A run can start from power-down, since SETTLE wakes the stage first.

The self-test screens gross faults, not the 6 dB gain limit:

* a stage whose gain is stuck low fails ON and WAKE,
* a switch stuck on (isolation lost) fails OFF,
* a reference that does not restart after power-down fails WAKE.

The trip gain is the stage gain at which the detector difference at -20 dBm equals the
comparator's threshold. It follows from the model's detector curve and threshold at each corner
(model bench of the CI run of commit fc1140f). The threshold under mismatch is the mean and
spread of 20 fixed-seed samples of the comparator with the bias and driver alone (scratch deck,
design notes, Detector and comparator).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal gain
     - Threshold, mean +- 3 sigma
     - Trip gain
     - Trip under nominal
   * - typical
     - 10.78 dB
     - 31.2 +- 7.8 mV
     - 3.85 dB
     - 6.9 dB
   * - slow
     - 9.54 dB
     - 22.0 +- 7.8 mV
     - 1.70 dB
     - 7.8 dB
   * - slow_hot
     - 6.81 dB
     - 31.2 +- 8.1 mV
     - 5.37 dB
     - 1.4 dB
   * - fast
     - 11.45 dB
     - 43.8 +- 10.5 mV
     - 5.46 dB
     - 6.0 dB

The comparator's second stage was enlarged in commit fc1140f so that every mismatch sample
decides the off state correctly at slow_hot, where its threshold had fallen to 11.6 +- 18 mV
(3 sigma). Its threshold there is now as high as at typical, so the self-test trips only 1.4 dB
under the nominal gain at slow_hot, against 4.6 dB before, and a part at the high side of the
threshold spread can fail a good stage there. The self-test rows hold at the nominal threshold
at every corner; the margin at slow_hot is open in the design notes.

A stage 12 dB under nominal therefore fails the self-test at every corner with a nominal
comparator, and the logic bench shows it on the typical model. At the fast corner a comparator
below 13.2 mV (2.5 sigma under its mean) lets a stage exactly 12 dB low pass, so such a stage is
screened at 13 dB there. At slow_hot a comparator 3 sigma high fails a good part whose gain is
2.2 dB under that corner's nominal.

Envelope model
--------------

model/lp60_envelope.va is a continuous-time Verilog-A model of the macro from its pins to
rf_out and the comparator output, compiled by OpenVAF (``make model``) and loaded in ngspice
with ``pre_osdi build/model/lp60_envelope.osdi``. Its rf_in and rf_out carry the envelope: rf_in
is the amplitude of the wave incident on the 50 ohm input (half the source EMF) and rf_out the
amplitude on the 50 ohm load. Its pins are data, pd, iso, data_test, pd_test, test_en, rf_in,
rf_out, det, rep and cmp_out, with logic thresholds at half of vlogic.

* The switch state s follows the selected data with the time constant tau_rise or tau_fall,
  and the reference state b follows pd with tau_wake (down with tau_sleep).
* rf_out = b (g_off + (g_on - g_off) s) rf_in, with g_on and g_off the S21 at 60 GHz; g_off
  is gain_off_iso_db's while iso is high and test_en low, gain_off_db's otherwise.
* det - rep = b (det_quiescent - rep_quiescent) + det_scale VT ln I0(det_coupling Vc / VT),
  through a pole of tau_det, with Vc = coll_per_out rf_out the collector swing.
* cmp_out rises to vlogic when det - rep passes cmp_offset, through a pole of tau_cmp, and is
  held low in power-down.

The model bench fits every parameter at each corner from its own block runs: S21 at 60 GHz
(sp), a single pole through each edge of the edge run's envelope between 10 and 90%, the wake
run's 2% settling time over ln 50, a sweep of the input from -36 to -12 dBm in 6 dB steps for
the detector curve, and a slow triangle and two steps on the comparator. It then runs the edge
run's 400 ps pulse after a long zero on the model and compares the gain at the pulse's centre
with the transistors' own, which the fit never used. The defaults in the .va file are the typical column.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Slow_hot
     - Fast
   * - gain_on_db (dB)
     - 11.087
     - 9.796
     - 7.030
     - 11.839
   * - gain_off_db (dB)
     - -11.616
     - -12.325
     - -14.592
     - -10.609
   * - gain_off_iso_db (dB)
     - -46.589
     - -48.614
     - -39.434
     - -43.819
   * - tau_rise (ps)
     - 15.37
     - 18.24
     - 19.01
     - 13.38
   * - tau_fall (ps)
     - 12.84
     - 14.36
     - 16.25
     - 12.55
   * - tau_wake (ns)
     - 7.141
     - 8.163
     - 7.641
     - 6.876
   * - det_scale
     - 1.194
     - 1.185
     - 1.195
     - 1.265
   * - det_coupling
     - 0.5769
     - 0.5822
     - 0.5574
     - 0.5570
   * - coll_per_out
     - 2.072
     - 1.936
     - 1.935
     - 2.241
   * - det_quiescent, rep_quiescent (V)
     - 0.2279
     - 0.2173
     - 0.2200
     - 0.2313
   * - tau_det (ns)
     - 0.299
     - 0.299
     - 0.468
     - 0.310
   * - cmp_offset (mV)
     - 27.04
     - 19.75
     - 17.70
     - 23.51
   * - tau_cmp (ns)
     - 2.645
     - 2.976
     - 3.854
     - 2.641
   * - Model against transistors, gain at a pulse's centre (dB)
     - 11.09 / 11.00
     - 9.80 / 9.69
     - 7.03 / 6.94
     - 11.84 / 11.80

All from the model bench of the CI run. The defaults in the .va file come from an earlier run of
the model bench at typical on the same circuit and differ in the last digits. Set vlogic to the
vddl of the
corner. tau_sleep (1 ns) and cmp_width (2 mV) are not fitted.

.. image:: lp60_detector.png

Detector minus replica against the collector swing at the four corners: the sweep points and
the fitted curve (model bench, ``make datasheet``).

The model's limits:

* The edge time constants are fitted on the demodulated envelope, whose two-period window
  makes an edge read a little slow, so the model's edges are slightly slower than the stage's.
* The wake-up is one pole with the right 2% time. The transistors' start-up delay (half the
  final current after 11 to 18 ns) and their overshoot are not modelled.
* Each detector sweep step lasts 2 ns, and its points read about 2% under the settled level.
* Q3's take-over in the high-isolation mode is not modelled. The model turns off through the
  same single pole (tau_fall) in both modes, while on the transistors Q3 takes a few hundred
  picoseconds to carry the current. The model's bit-centre on/off ratio in the mode therefore
  reads far above the transistors' (the burst bench's least one over its largest zero is
  39.0 dB at typical in the CI run). The default mode's ratio is not affected.
* Gain compression, out-of-band response (the 21 GHz peak above), noise and supply
  sensitivity are not modelled.

Sequencer implementation
------------------------

lp60_selftest is synthesised, placed and routed by the kit's stock OpenROAD flow (``make
flow``) at 250 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a
5% derate. It holds 109 standard cells, 23 of them flip-flops, on a core of 67.2 by 68.0 um.
