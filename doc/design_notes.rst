Design notes
============

These notes keep the design's numbers that are not in the schematics, and every design failure
met on the way with its symptom, cause and fix. Figures name the run that made them. A run
called ``sim BENCH CORNER`` is ``signoff sim signoff/labpulse60.toml BENCH --corner CORNER`` of
this revision, which simulates the extracted core, and ``sim --schematic`` the same bench on
the core's schematic, which carries no wiring since the core was drawn. The CI run is the ``bash
.ci/run`` of commit 177d113 in a clean clone with an empty HOME. Figures of
the high-isolation mode's revision name the CI run of commit f1bb977 where they come from it.
A run called scratch was made
by hand outside the benches and is not repeated in CI.

Schematics
----------

Every leaf block is an xschem schematic drawn by hand, with devices in signal flow, wires for
local connections, labels for ports and long nets, and the reason for each size beside its
device. Before any device changed, each redrawn netlist was compared with the netlist of the
schematic it replaced, once with netgen and once line by line (instance name, model and every
parameter, sorted):

.. list-table::
   :header-rows: 1

   * - Block
     - Instances, old and new
     - Device for device
     - netgen
   * - lp60_bias
     - 72, 72
     - identical
     - Circuits match uniquely
   * - lp60_cascode
     - 5, 5
     - identical
     - Circuits match uniquely
   * - lp60_comparator
     - 19, 19
     - identical
     - Circuits match uniquely
   * - lp60_detector
     - 7, 7
     - identical
     - Circuits match uniquely
   * - lp60_driver
     - 36, 36
     - identical
     - Circuits match uniquely
   * - lp60_switch_cell
     - 6, 6
     - identical
     - Circuits match uniquely

The port order of every block was unchanged. The devices were changed afterwards, in a
commit of their own.

RF stage
--------

Q1 and Q2 are npn13G2 with Nx = 6 at 1 mA an emitter. With vb1 forced from a source for 6 mA
(scratch sp runs at slow_hot on the first-cut stage), Nx = 3, 4, 6 and 8 gave 5.55, 6.40, 6.74
and 6.49 dB, and the on-state peak moved from 64 GHz (Nx = 3) to 60 GHz (Nx = 6). Raising Q1's
VCE from 0.58 to 0.74 V by lowering Q2's base added 0.4 dB, Le 8 pH instead of 15 pH another
0.4 dB and Lb 140 pH 0.5 dB. In that last setting Nx = 5, 6 and 7 gave 7.64, 7.62 and 7.46 dB,
and Nx = 6 was taken because it puts the on-state peak at 60 GHz (61 GHz for Nx = 5).

* Input: Cin 0.4 pF, Q1's base fed from vb1 through a 2.02 kohm rppd, Lb 140 pH, Le 8 pH plus
  the 2 pH emitter wire estimate.
* Q2's base on vb2 through the base wire estimate, with Cdec (1.5 pF) from vb2 to ground and
  Rfeed (1 kohm rppd) from vdd to vb2.
* Output: Lc 460 pH from lc_top, Cout 28 fF. lc_top has its own bypass in the core, Cbypass
  (1 pF) to ground and Cdamp (4 pF) in series with Rdamp (10 ohm rppd) to ground, and reaches
  the vdd rail through a 34 um wire estimate.
* Switch cell: C2 1 pF, L2 140 pH plus the 2 pH collector-to-cell wire estimate, M1
  sg13_lv_nmos 44 um in 22 fingers, C4 5 fF, 9.8 kohm rppd bleeds on la and lb, and C5 0.3 pF
  from the gate to ground.

lp60_inductor is L in series with a spiral's metal loss of 2.5 mohm per pH, with the rest of
the Q = 12 loss across the whole. Its Q at 60 GHz is 12.00 for both 460 pH and 140 pH (scratch
AC run), and Lc drops 7 mV of DC at 6 mA. The wire inductance estimates (0.5 pH per um,
lp60_wire) stay outside the core and follow the drawn runs: 4 um in Q1's emitter path, from
Q2's base to its decoupling, from the collector to the cell and from Q3's collector to its
bypass, and 34 um from Lc's top to the vdd rail (see Layout).

Cell impedance at 60 GHz
~~~~~~~~~~~~~~~~~~~~~~~~

From ``benches/cell.sp`` (the core's cell port driven through its wire, with L2 and the real
driver), scratch runs on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_on (parallel form)
     - Z_off
     - Trap minimum
   * - typical
     - 150 ohm
     - 5.90 ohm
     - 59.5 GHz
   * - slow
     - 133 ohm
     - 5.96 ohm
     - 59.0 GHz
   * - slow_hot
     - 117 ohm
     - 6.04 ohm
     - 58.5 GHz
   * - fast
     - 148 ohm
     - 5.97 ohm
     - 60.0 GHz

The same bench on the schematic puts the trap at 71 to 72.5 GHz, because lb then lacks the
20.6 fF of drawn wiring. The cell is tuned for the drawn core, so the RF benches run with
``--schematic`` miss isolation (10.7 to 11.4 dB at the four corners, sim --schematic) and say
nothing about the design. Only the extracted figures count. The cell was retuned on the extracted core by sweeping M1's width with
L2 and Lc (scratch sp runs, worst corner of four):

.. list-table::
   :header-rows: 1

   * - M1
     - L2
     - Lc
     - Least gain
     - Least isolation
   * - 75 um
     - 122 pH
     - 600 pH
     - 8.11 dB
     - 12.3 dB
   * - 56 um
     - 118 pH
     - 600 pH
     - 6.70 dB
     - 21.2 dB
   * - 50 um
     - 130 pH
     - 600 pH
     - 7.12 dB
     - 20.2 dB
   * - 44 um
     - 140 pH
     - 460 pH
     - 7.20 dB
     - 21.1 dB
   * - 38 um
     - 150 pH
     - 460 pH
     - 7.14 dB
     - 21.3 dB

A narrower M1 with a larger L2 raises Z_on for the same trap, until the off-state loss of L2
takes the isolation back. The last two rows sit on the same front, and 44 um was taken.

HBT voltage at the largest input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vce bench drives -10 dBm with data high and prints the peak VCE of Q2 and of both
followers. No row uses its figures, so ``signoff run`` skips it and CI does not run it. ``make
crossings`` runs it at the four corners as well as at the crossings. In that run of this
revision Q2 peaks at 1.39, 1.30, 1.09 and 1.46 V at typical, slow, slow_hot and fast, and the
followers at 1.34, 1.27, 1.27 and 1.42 V. At the slow-and-cold crossing with 1.89 V Q2 peaks at
1.41 V, and at the crossing of slow transistors with fast passives, where the gain is highest,
at 1.54 V. Every figure is under the 1.6 V of vce_max. Fast transistors at -40 C are not
among these runs (see Crossings).

Stable off state with a package
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first signed-off design was stable only with an ideal supply. Its off state is a 22 GHz
amplifier (the cell's series branch looks like about 50 fF below 60 GHz and resonates with Lc),
and Q2's base and the top of Lc both sat on vdd. With vdd and vddl through 0.1 to 1 nH and
0.2 ohm the off state fell to K = -0.27 to -0.28 at typical, and the kick bench grew a 22 GHz
ring from 0.16 to 0.25 Vpp (ring_ratio 1.49, ``sim kick typical`` before the repair).

Two changes repair it, and neither touches the stage current:

* Q2's base goes to vb2, a node of its own with Cdec (1.5 pF) to ground inside the core and
  Rfeed (1 kohm) from vdd. The CB base is then a local capacitive ground that shares no
  impedance with the supply. Rfeed carries only the base current, so the base stays within
  about 10 mV of vdd, and its RC of 1.5 ns fits the wake budget.
* lc_top, the top of Lc, gets its own bypass in the core: Cbypass (1 pF) holds it at AC ground
  at 60 GHz, and Cdamp (4 pF) in series with Rdamp (10 ohm) damps its resonance with the
  package inductance over 0.1 to 1 nH.

The values were found with the sp bench's package sweep on the extracted core of the previous
revision, with the new parts placed at the level above it (scratch runs, least K of both data
states):

.. list-table::
   :header-rows: 1

   * - Base feed and lc_top bypass
     - Corner
     - Least K, 0.1 / 0.3 / 1 nH
     - Gain at 60 GHz
   * - none (first design)
     - typical
     - -0.27 / -0.28 / -0.27
     - 10.92 dB
   * - base feed only
     - typical
     - 1.53 / - / 0.60
     - 9.54 to 10.41 dB
   * - base feed, 2 pF undamped
     - typical
     - -0.19 / - / -0.30
     - 10.81 dB
   * - base feed, 2 pF with 5 ohm
     - typical
     - 1.72 / - / 1.03
     - 10.73 dB
   * - base feed, 4 pF with 5 ohm
     - typical
     - 2.18 / 2.06 / 2.10
     - 10.73 dB
   * - base feed, 1 pF and 4 pF with 10 ohm
     - typical
     - 2.20 / 2.12 / 1.83
     - 10.80 dB
   * - base feed, 1 pF and 4 pF with 10 ohm
     - fast
     - 1.92 / 1.68 / 1.43
     - 11.42 dB
   * - base feed, 1 pF and 3 pF with 10 ohm
     - fast
     - 1.78 / 1.55 / 1.29
     - 11.41 dB
   * - base feed, 1 pF and 2 pF with 20 ohm
     - fast
     - 1.45 / 0.92 / 0.74
     - 11.42 dB

An undamped bypass only moves the resonance with the package, and a base feed alone leaves the
supply resonance in series with Lc. The bypass of 1 pF and 4 pF with 10 ohm was drawn. The direct 1 pF keeps
the 60 GHz loss of the bypass low, and the bypass costs about 0.15 dB of gain against an ideal
supply.

The default mode keeps its off-state gain near 21 GHz. Damping it under 0 dB would take about
32 ohm in Lc's cold end, which carries 6 mA and would cost about 0.6 dB at 60 GHz, more than
slow_hot can spare. The sp bench prints the peak and its frequency as off_peak_db and
off_peak_ghz, and the datasheet states them.

The kick bench first drove the off state from 10 ohm behind 0.8 nH into 50 ohm, with a 10 mV,
20 ps kick and 1 nH and 0.2 ohm on both supplies, and prints ring_ratio, the peak-to-peak
output from 5 to 6 ns over that from 1 to 2 ns. A row of the project's own, kick_ring, holds it
at 0.01 or less. Its steps are trapezoidal, so no numerical damping can hide a growing ring, and
fixed at 1.5 ps. With gear and tolerances of 1e-6 the unrepaired design gave 1.4891 in 182 s,
with the trapezoidal steps 1.4848 in 40 s (scratch runs at typical). Its 50 ohm load closed no
loop of the later faults, so its terminations are now reactive (next section).

The planted fault base2_decap_on_vdd netlists Q2's base wire to vdd, the first design's
arrangement, at the level above the core. It gives K = 0.69 at typical and 0.75 at fast with
1 nH (scratch ``sim sp`` of the patched tree), and 0.60 to 0.84 over the four corners in the CI
run, so stability_k fails.

Shared ground return
~~~~~~~~~~~~~~~~~~~~

ngspice makes any node named gnd node 0, so an impedance in series with the macro's gnd pin does
nothing. The sp and kick benches therefore return both RF ports and both supplies to a board
node, and the macro's ground (node 0) reaches the board through the return, 2 or 5 pH in series
with 0.05 ohm. At typical the return carries 8.78 mA of DC, the stage's and the bias's current
(the sp bench's operating point prints it as ground_ma). The sp bench adds four cases to its
four package cases, 2 and 5 pH each with 0 and 1 nH on both supplies, in both modes and both
data states, and gain_db, isolation_db, s11_max_db, k_min and b1_min are the worst over all
eight.

With the return the off state of the default mode loses its stability. Its gain from 20 to
40 GHz (S21 +4 to +21 dB) is still there, S22 is 0.92 to 0.98 because the output sees the
collector through the 28 fF Cout, and the shared 5 pH lifts S12 from about -57 dB to -38 dB
near 25 GHz. The least K at typical fell to -0.24 near 28 GHz with ideal supplies and 0.61 near
40 GHz with 1 nH (the mode held K above 1.7). The isolation at typical fell from 22.68 to
21.58 dB, and the mode's from 56.1 to 41.4 dB, because the return couples the two ports by
itself (2 x 1.9 ohm against 100 ohm at 60 GHz, about -28 dB).

The attempts were scratch runs of the sp deck cut down to the default mode on 110 points, at
typical, on the core as drawn before the steer driver, with the trial parts at the level above
the core. Figures are the least K with 5 pH and ideal supplies, then with 5 pH and 1 nH.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Least K
     - Gain, isolation at 60 GHz (5 pH, 1 nH)
   * - none
     - -0.24 / 0.61
     - 10.61 / 21.58 dB
   * - 5 or 15 ohm in series with Q2's base
     - -0.30 / 0.50, -0.39 / 0.28
     - 10.65 / 21.61 dB
   * - 100 or 300 ohm across L2
     - -0.09 / 1.54, -0.18 / 1.04
     - 6.33 / 7.03 dB, 8.83 / 13.30 dB
   * - 2 or 5 ohm between Lc's bypass and the vdd rail
     - 0.00 / 0.59, 0.15 / 0.58
     - 10.61 / 21.59 dB
   * - 100 ohm into a 60 GHz tank (100 pH with 70 fF), DC-blocked, at the collector
     - 2.18 / 2.04
     - 9.70 / 20.74 dB
   * - 25 ohm into the tank at rf, the input cap's top plate
     - 2.76 / 2.67
     - 9.91 / 21.57 dB
   * - 25, 15 or 10 ohm into the tank at rf_in, the input pad
     - 1.41 / 1.26, 1.56 / 1.29, 1.61 / 1.30
     - 10.34 / 21.59 dB

A base resistor in the common-base stage makes things worse, as expected. Loading L2 loads the
cell, which is the isolation. A resistor in Lc's feed helps only with ideal supplies, since the
1 nH case already keeps the collector current off the board path. A damper whose series tank is
resonant at 60 GHz loads the 20 to 40 GHz loop and is nearly open on the carrier. At the
collector it costs 1 dB of gain and 0.9 dB of isolation, which slow_hot cannot spare; at the
input pad it costs 0.3 dB and no isolation. The damper at the input pad with 15 ohm was checked
at the corners (5 pH with 1 nH, scratch): K 1.46 at slow_hot, 1.26 at fast and 1.32 at slow,
gain 6.45 dB and isolation 20.36 dB at slow_hot.

The damper is drawn in the core below the input cap: Rdin (rppd 12 by 0.5 um, 17 ohm) from din
to dtank, and Cdin (6.5 um, 64 fF) from dtank to ground. The level above brings the input pad
to din through a 20 um estimate and hangs its own lumped 100 pH (the tank's inductor, Q 12 as
the other inductors) on dtank. The layout of the returns (the cell's short, Lc's bypass and Q1's
emitter) and steering in the default mode were not needed, so the architecture is unchanged.

The whole sp bench on the extracted core with the damper drawn (``signoff sim sp`` at each
corner, worst over each group of cases):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Ground
     - Gain
     - Isolation
     - Least K
   * - typical
     - default
     - ideal / 2 and 5 pH
     - 10.77 / 10.31 dB
     - 22.59 / 21.63 dB
     - 9.98 / 1.19
   * - typical
     - high-isolation
     - ideal / 2 and 5 pH
     - 10.54 / 10.09 dB
     - 56.44 / 41.11 dB
     - 21.96 / 4.41
   * - slow
     - default
     - ideal / 2 and 5 pH
     - 9.54 / 9.13 dB
     - 22.01 / 20.99 dB
     - 9.02 / 1.17
   * - slow
     - high-isolation
     - ideal / 2 and 5 pH
     - 9.31 / 8.91 dB
     - 57.07 / 39.89 dB
     - 23.25 / 5.07
   * - slow_hot
     - default
     - ideal / 2 and 5 pH
     - 6.80 / 6.53 dB
     - 21.52 / 20.48 dB
     - 9.15 / 1.33
   * - slow_hot
     - high-isolation
     - ideal / 2 and 5 pH
     - 6.51 / 6.25 dB
     - 46.22 / 36.16 dB
     - 28.70 / 6.65
   * - fast
     - default
     - ideal / 2 and 5 pH
     - 11.44 / 11.01 dB
     - 22.34 / 21.50 dB
     - 11.18 / 1.22
   * - fast
     - high-isolation
     - ideal / 2 and 5 pH
     - 11.22 / 10.81 dB
     - 54.70 / 41.66 dB
     - 23.08 / 4.06

B1 stays above 1.2e-5 in every case; its least sits at 1 GHz, where Cout makes the output a
lossless reflection. The mode's isolation with the return is held by a row of its own,
iso_isolation_ground, at 30 dB or more, since the return's own coupling sets it; iso_isolation
keeps 40 dB with an ideal ground.

The kick bench now has the 5 pH return and 1 nH on both supplies, and lossless terminations
chosen from a known-unstable copy: the copy with the input pad wired to dtank past Rdin (the
planted fault damper_pad_on_tank), whose off state has K 0.12 near 17 GHz with 5 pH and 1 nH.
On its S-parameters a 2.2 nH load gives the largest input reflection there (1.06), and the
source that closes the loop is 1.5 ohm with 0.71 pF. The bench uses 0.5 ohm and 0.71 pF, and the
load 2.2 nH. The copy then rings (ring_ratio 1.95, 3.4 Vpp already in the first window) and the
design decays (1.4e-3 at typical, 1.8e-3 at slow, 1.3e-3 at slow_hot, 1.1e-3 at fast,
``signoff sim kick`` at each corner). The kick shows only that no loop closes at these
terminations; stability over every passive termination is judged by K and B1.

base2_decap_on_vdd is not unstable any more: with the damper its least K with 5 pH and 1 nH is
1.14 at typical (scratch), and no passive termination can make a two-port with K above 1 ring.
So the kick's terminations come from the new fault, and base2_decap_on_vdd stays with
iso_isolation. dump_damping_shorted no longer fails stability_k either (K 1.19 at typical and
1.22 at fast, scratch), and stands in signoff/pending as a listed miss.

High-isolation mode
~~~~~~~~~~~~~~~~~~~

With iso high, the data also steers Q1's current from Q2 into a dump device Q3 whenever data is
low, so the cell's short and the steering multiply. Q3 is an npn13G2 with Nx = 6, the size of
Q2, with its emitter on node mid beside Q2 and its collector on coll3. coll3 reaches Q3's own
bypass on vdd_dump (Cdump, 1 pF, and Cdamp3 of 4 pF in series with Rdamp3 of 5 ohm) through a
4 um wire estimate, and vdd_dump reaches the vdd rail through a 20 um estimate of its own, away
from Lc's top. The driver's select forces the mode off while test_en is high (iso_l = iso and
not test_en), so the self-test runs in the default mode.

lp60_steer drives Q3's base (base3) and sinks the drop on Q2's base:

* A 1 mA tail (MT, 20 times the diode MD fed by ibias) is steered by two sg13_lv_nmos switches,
  MA and MB (16 um), whose drains sit under two npn13G2 cascodes QA and QB (Nx = 1). QA's
  collector carries the load RL (553 ohm) to vdd and is base3. The cascodes' bases sit on vc,
  about 0.29 V under vdd (50 uA in RC, held by CC, a 10 um cap_cmim), so the lv drains stay
  under 1.2 V. The cascodes are the level shift from the 1.2 V logic.
* lift_b = NAND(iso_l, gate_b) drives MA and lift = NOR(iso_b, gate) drives MB, where gate is
  the switch gate and gate_b the input of the driver's last stage, so each switch is one gate
  after the last stage. MKA and MKB bleed 20 uA into each cascode's emitter so that the idle
  side cannot float up.
* MS (sg13_hv_nmos, 80 um) over the mirror copy MT2 sinks about 230 uA from vb2 while iso_l is
  high, a drop of about 0.23 V on Rfeed. MS is hv because vb2 sits near vdd.
* ibias is MP8 in the bias, half of MPQ on the temperature-flat line pq, about 52 uA at
  typical. It is zero in power-down, and MPD grounds the mirror gate then, so base3 and vb2 sit
  at vdd through RL and Rfeed.

The tail runs in both modes, because it holds Q3's base under Q2's in the default mode too. The
steer draws about 1.4 mA from vdd in the mode and about 1.2 mA in the default mode, and the
macro's on-state power rises from 16.2 to 18.4 mW at typical. Without the steer's bias, Q3's
base would rise to Q2's and Q3 would take about half the current (about -6 dB, by hand).

DC levels (``signoff sim`` of an op deck of the sp bench's circuit at each corner, scratch,
extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drop on vb2, iso, data high / low
     - Q3's base under Q2's, default mode
     - Q3's base under Q2's, iso, data high
     - Q3's base over Q2's, iso, data low
   * - typical
     - 0.237 / 0.227 V
     - 0.591 V
     - 0.364 V
     - 0.210 V
   * - slow
     - 0.207 / 0.199 V
     - 0.551 V
     - 0.353 V
     - 0.184 V
   * - slow_hot
     - 0.218 / 0.195 V
     - 0.515 V
     - 0.320 V
     - 0.172 V
   * - fast
     - 0.248 / 0.239 V
     - 0.608 V
     - 0.369 V
     - 0.223 V

The drop stays at or under 0.25 V, so Q2's VCE gains at most that much in the mode. The
mode's largest input is -13 dBm (vce bench in the mode).

The steering is weaker at 60 GHz than its DC ratio says. Q3's base sits on RL, and with a beta
of about 4 at 60 GHz Q3's emitter looks like about 40 ohm, so a part of the signal current still
reaches Q2. The mode's isolation is therefore about 45 dB at slow_hot against about 52 dB from
the DC ratio alone, and the drop is set as high as the 0.25 V limit allows at fast.

The design went through these attempts (``signoff sim sp`` and ``edge`` at the corners named,
extracted core):

.. list-table::
   :header-rows: 1

   * - Attempt
     - What it gave
   * - hv NMOS pair driven from the 1.2 V logic, 12 um (scratch, schematic core)
     - tail at 0.09 V and about 0.5 mA, base3 only 0.24 V under vdd, drop 83 mV at typical
   * - lv switches under HBT cascodes, drop sink MS 20 um
     - isolation in the mode 55.4 dB typical but 37.2 dB at slow_hot, off-state peak in the
       mode +5.0 dB there: the drop was 0.157 V with data low, because MS starved MT2 at a
       1.08 V gate
   * - MS 80 um, MT2 9.2 um
     - 45.2 to 57.4 dB in the mode, off-state peak -3.6 dB at worst
   * - undamped Cdump (1 pF)
     - default mode's least K with 1 nH at fast 0.91
   * - Cdump with 4 pF and 15 ohm (2 pF and 15 ohm gave 1.46)
     - least K with 1 nH at fast 1.59 (with the first layout's wire estimates)
   * - Rdamp3 at 5 ohm, wire estimates at the drawn lengths
     - least K with 1 nH 1.46 at fast and 1.04 at the worst crossing (see Crossings)

The envelope in the mode rose in 18 to 34 ps and fell in 42 to 67 ps on the schematic core
(scratch edge runs at the four corners), once the steer took gate_b from the driver. Driven
from the gate alone through three gates, the steer lagged the gate by about 160 ps, and MA's
gate edge kicked the idle emitter up to 1.16 V, so the first fall took 131 ps at typical.


Driver
------

The driver selects the pins or the self-test by test_en through two AOI22 gates. The pd path
runs through three small inverters to pd_l. The data path is a NOR2 of the selected data and the
selected pd, which forces data low in power-down, followed by four inverters with n/p widths of
2.5/6.5, 8/21, 24/64 and 70/190 um (taper 3 to 3.4). The last stage is sized for M1 together with
C5, about 0.4 pF.

Driven through sg13g2_buf_4 into the first cut's switch cell with M1 at 75 um (scratch runs):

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

With M1 now at 44 um the load is about a fifth lighter, so these edges are an upper bound.
The driver draws 1.22 mW at typical on a 2.5 Gb/s PRBS7 and 2.44 mW on 1010. Its power-down
leakage is 0.88 to 0.90 uA at ff, 1.32 V, 85 C, for every setting of data and test_en (scratch).

Bias
----

A Delta-VBE reference of 3 and 24 npn13G2 units under an sg13_hv_pmos mirror with 1 um long
devices runs at 20 uA (21 uA at typical) and carries the PTAT line pg. The start-up branch is
gated from the 1.8 V side of the pd level shifter, pushes current into the VBE node and pulls
pg down, and draws nothing once the reference runs or in power-down. MS9, a weak pull-down of
the sense node gated by en_l, re-arms it if the reference collapses while pd stays low. In the
startup bench vdd dips to 0.5 V for 200 ns after the reference has started, Q1's current falls
to about zero, and it comes back to its value before the dip at every corner. Note that the
sense node follows vdd down through MS1 in such a dip, so the dip alone would re-arm the branch
even without MS9. MS9 covers a collapse with vdd held up, which no bench simulates.

Q1's current is six times that of QD, an npn13G2 with Nx = 1 at 1 mA, so both run at the same
density and the ratio holds at every corner (5.8 to 6.0 over the corners and crossings,
scratch). QD's base is fed through six resistors of Q1's own base-resistor size, so both bases
drop the same voltage. QD's 1 mA comes from a temperature-flat current:

* MP7 puts a PTAT copy of pg into n3.
* MP6 feeds ctat, where QW sits beside R3, so R3 carries VBE/R3 and QW the rest.
* QWX copies QW's current (PTAT less VBE/R3) out of n3, so MN3D carries PTAT plus VBE/R3,
  about 20 uA, flat within 2% from -40 to 85 C at tt (scratch).
* MNQ (ten times MN3D, with matched finger widths) feeds the PMOS diode MPQ on the line pq,
  and MP1 (ten times MPQ) sources 1 mA into vb1.

All these currents are VT/R or VBE/R of one resistor type, so Q1's current follows rppd's
corner spread of about 10%. Q1's current from the startup bench (CI run, and ``make
crossings`` of commit 76cb018):

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Q1 current
   * - typical (CI run)
     - 6.13 mA
   * - slow (CI run)
     - 5.24 mA
   * - slow_hot (CI run)
     - 5.36 mA
   * - fast (CI run)
     - 7.08 mA
   * - slow and cold, 1.89 V
     - 5.48 mA
   * - fast and hot, 1.71 V
     - 6.78 mA
   * - slow transistors, fast passives
     - 6.35 mA
   * - fast transistors, slow passives
     - 5.66 mA

Every figure is within 20% of 6 mA (4.8 to 7.2 mA). The bias and detectors draw about 1.3 mA
from vdd at typical, most of it QD's 1 mA, and the macro draws 16.2 mW in the on state (CI
run, power bench).

Q2's base is fed from vdd through Rfeed, which carries only Q2's base current (about 10 uA, so
the base sits about 10 mV under vdd). Each millivolt of drop below vdd adds to Q2's DC VCE,
which is otherwise its own VBE, and at the largest input the collector swings about 0.75 V
above that. The first cut's vb2 generator (a PTAT drop of 0.18 to 0.30 V) is
gone, and Q1 keeps 0.76 V of VCE at 1.71 V and -40 C.

det_base is QDB's VBE plus 11 uA of the flat pq current in R2, and det_sink is a copy of the
same current, so the detector quiescent level no longer moves with temperature.

The wake bench releases the macro's pd pin through a kit buffer and the driver, with the stage,
detectors and comparator loaded as in the macro, and times Q1's current to 2%. It takes
26.7 to 31.8 ns in the CI run and 26 to 37 ns at the crossings. In power-down vb1, det_base,
n3 and ctat sit at 0 V, pg and pq at vdd, det_sink and icmp at vddl, and the comparator output is low.

Detector and comparator
-----------------------

Each detector couples the collector through Cc, a 20 fF cap_cmim (3.6 um square). The follower
collectors sit on vdet, 0.2 V under vdd through 13 kohm, so each collector stays at least
0.41 V above its base at DC (vcb_min_v of the det bench in the CI run, 0.415 V at slow) and the followers' VCE
stays at or under 1.49 V with RF.

The comparator is open-loop (two stages, PMOS input pair in weak inversion with a built-in
offset from its width ratio), so it has no feedback loop whose stability must be shown. It
runs at 24 uA. The second stage's MCS (2 by 1 um) runs at MNY's current density, so the two
stages balance at the built-in offset, and its area keeps its own mismatch small at 85 C, where
the first stage's gain is lowest.

Its threshold over 20 mismatch samples of the comparator with the bias and driver alone
(scratch deck, a slow triangle from -20 to +60 mV about 0.185 V, the threshold taken as the mean
of its two crossings):

.. list-table::
   :header-rows: 1

   * - MCS
     - Typical
     - Slow
     - Slow_hot
     - Fast
   * - 1 by 0.5 um (before)
     - 25.3 +- 3 mV
     - 19.5 mV (nominal)
     - 11.6 +- 6.0 mV, least -0.9 mV
     - 17.1 mV (nominal)
   * - 2 by 1 um
     - 31.2 +- 2.6 mV
     - 22.0 +- 2.6 mV
     - 31.2 +- 2.7 mV, least 25.3 mV
     - 43.8 +- 3.5 mV

Larger loads (MNX and MNY at 4 by 4 um) left the spread at slow_hot at 5.5 mV, a wider input
pair (twice the width, or twice the width and length) lowered the offset by pushing the pair
deeper into weak inversion, and a longer power-down clamp on x changed nothing. The spread came
from MCS. The higher threshold moves the self-test's trip about 0.9 dB nearer nominal at
typical (10 log of 31.2 over 25.3, since the detectors are square-law); the trip gains below
were taken before the change and were not rerun. The model bench of the CI run of commit
fc1140f puts the self-test's trip 1.4 dB under the nominal gain at slow_hot (6.9, 7.8 and
6.0 dB at typical, slow and fast), against 4.6 dB before: at slow_hot the threshold now sits
as high as at typical while the detectors give least there. This margin is open. A smaller
width ratio of the input pair, or a threshold that follows the detectors' temperature, would
restore it, and neither was tried.

The det bench runs the real stage (lp60_rfstage with the real bias, driver and comparator)
behind a 50 ohm source. It starts from the operating point and holds 0.3 ns with no RF for
the quiescent levels, then turns on a -15 dBm tone with data low (off state) and raises data at
1.8 ns (on state), so the order is that of the self-test and the run never waits for the hold
caps to discharge. It ends at 5.3 ns. Detector and
replica quiescent levels over the 20 samples of each corner (CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Mean plus 3 sigma
   * - typical
     - 229.8 mV
     - 14.2 mV
     - 187.1 mV
     - 272.4 mV
   * - slow
     - 215.7 mV
     - 11.8 mV
     - 180.2 mV
     - 251.2 mV
   * - slow_hot
     - 224.6 mV
     - 18.8 mV
     - 168.2 mV
     - 281.0 mV
   * - fast
     - 236.5 mV
     - 20.1 mV
     - 176.3 mV
     - 296.7 mV

The mean and sample sigma are taken over the 40 levels of each corner (detector and replica
of 20 samples, read from each run's det_q and rep_q). Both outputs share det_base, so most of the spread is common to the pair and comes
from the small copies MP3 and MP4 of the pq line. The sigma is larger than the first cut's
8.5 mV, and at fast the mean plus 3 sigma sits only 3 mV inside 0.30 V (the highest of the 40
levels is 0.272 V). Longer copies would be the lever.

The detector difference at -15 dBm, mean less 3 sigma of the 20 samples, is 77.3 mV at
slow_hot, 139 mV at slow, 174 mV at typical and 205 mV at fast (CI run, det deck of 5.3 ns with
steps of 12 a period).

Trip gain
~~~~~~~~~

The first cut's trip was measured at typical by sweeping the det bench's swing (scratch): with
a -15 dBm tone it lay about 9 dB under that stage's nominal gain. Once the envelope model was
fitted at every corner, the trip at -15 dBm came out 12.9 dB under nominal at typical, 13.6 dB
at slow and 14.2 dB at fast (model bench at -15 dBm, ``signoff sim`` runs on the working tree
before commit 3196637). The present detector is stronger than the plan's budget (a base swing of about 240 mV
at typical against 100 mV), so at -15 dBm it works on the straight part of VT ln I0, where the
difference falls only in proportion to the gain, and a stage 12 dB low still passed (logic
bench, stuck_low). The self-test tone is now -20 dBm. The trip then lies 4.7 to 9.2 dB under
nominal over the corners, and the whole-circuit self-test still passes at all four corners with
st_done at 176.8 to 177.0 ns (``signoff sim`` of selftest at the four corners, commit
3196637). The datasheet gives the trip at each corner and over the comparator's threshold
spread. The detector_difference row stays at -15 dBm, as the specification has it.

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
     - SETTLE_CYCLES, 15
     -
   * - OFF
     - 1
     - 0
     - 0
     - OFF_CYCLES, 2
     - 0
   * - ON
     - 1
     - 1
     - 0
     - ON_CYCLES, 4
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
     - WAKE_CYCLES, 16
     - 1
   * - DONE
     - 0
     - 0
     - 0
     -
     -

A run starts on a rising edge of st_start (after its synchroniser) from IDLE or DONE. The
comparator output passes a two-flop synchroniser, so each sample sees cmp_out as it was two
cycles earlier. At 250 MHz the analog path gets 60 ns from test_en to the OFF sample, 8 ns in ON
and 56 ns in WAKE, against the specification's 50 ns of wake-up and the 26 to 37 ns measured
over the corners and crossings. The sequence takes 164 ns from test_en to st_done, and in the
selftest bench st_done rises at 176.9 ns. test_en drops when st_done rises and hands the driver
back to the pins. st_done and st_pass hold until the next start or reset. Every output resets
to 0, on the falling edge of st_rst_n or on a clock edge while reset is low.

SETTLE holds pd_test and data_test low for the whole wake count before OFF is sampled. Without
it, a self-test started with pd high samples OFF while the stage is still waking, and a switch
stuck on passes OFF.

For the power-down bench the RTL is mapped by Yosys onto the kit's standard cells (typical
Liberty) and written as a SPICE netlist of the cells' transistor-level subcircuits (``make
gates``).

Self-test run time
~~~~~~~~~~~~~~~~~~

The first cut's self-test took 34 minutes a corner, and the revision before this one 15 to
18 minutes with gear steps under xtrtol = 10 and reltol = 2e-4. The sequence itself is at its
minimum (SETTLE and WAKE cover the specification's 50 ns of wake-up after the synchroniser),
so the levers were the tone and the step control. Whole runs at typical on the previous core,
each passing, on the machine shared with other runs (scratch):

.. list-table::
   :header-rows: 1

   * - Step control, tone
     - Points accepted, rejected
     - Run time
   * - trapezoidal, fixed 1.39 ps (12 a period), tone from 0
     - 129,447, 0
     - 941 s
   * - trapezoidal, trtol = 7, reltol = 1e-3, tone from 45 ns
     - 66,566, 19,336
     - 576 s
   * - trapezoidal, trtol = 15, reltol = 1e-3, tone from 45 ns
     - 50,341, 18,687
     - 517 s

The second, ngspice's own default step control with xtrtol restored to trtol, is used. The
tester's tone comes on at 45 ns, 20 ns before the OFF sample's comparator level is taken, and
stays on through ON, PD and WAKE, so the stage still wakes from PD with the tone present. The
same step control on the det deck reads the detector difference 8% low (184 against 201 mV at
typical, gear at 0.2 ps as the reference, scratch), about 0.7 dB of the self-test's trip, which
lies 4.7 to 9.2 dB under nominal gain, so it cannot turn a good part's pass into a fail.

The det deck uses trapezoidal steps fixed at 12 a carrier period with a loose truncation
tolerance. Against gear at 0.2 ps they read the difference 2.8% low at slow_hot (91.6 against
94.3 mV, nominal sample, scratch), on the side that makes the row harder to meet, where 16 a
period read 1.1% low (93.2 mV) in 1.4 times the points. The model bench's detector sweep keeps
16 a period, because its points set the model's detector curve. The burst bench and the stage_edge
deck of the model bench keep gear under the truncation-error control, because the default
trapezoidal control read the burst's off bits at -7 dB against -11 dB.

Envelope model
--------------

The model (model/lp60_envelope.va) and its bench (model/bench.py) are described in the
datasheet, with their parameters at each corner. The bench's block runs are its own decks in
model/decks, which include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they simulate the extracted
core with the corner's models. The comparison is with the transistors' own transient: the
stage_edge deck's 400 ps data pulse after a long zero, the burst's weakest pattern, whose gain
at the pulse's centre is set against the model's on the same pulse (model_edge). It used to be
a second transistor run of the burst bench's whole pattern, about 110 s a corner, which the
pulse replaces at no cost because the edge fit runs it anyway.

* The model's gain at the pulse's centre is 0.06 dB above the transistors' at typical (``sim
  model typical`` of this revision). The small-signal S21 that the model is fitted from reads
  slightly above the transient's gain at -25 dBm, as it did against the burst (0.12 to 0.25 dB
  over the corners in the revision before).
* The detector curve fits the five sweep points within 1% at typical (scratch read-back). The
  steps last 2 ns, and the difference still rises by about 2% after that, so the points read
  slightly low. Longer steps would add about 20 s a step to the bench.
* The comparator's delay was first taken from a step back to 0 mV, which left it only the
  threshold as overdrive and read 5 to 7 ns. The steps now go to +60 and -60 mV, about the
  overdrive of the self-test at slow_hot, and give 2.6 to 3.9 ns.
* The detector sweep runs with the det deck's fixed trapezoidal steps.

The logic bench (tb/logic_bench.py) runs the RTL in d_cosim with the cosim wrapper of the
whole-circuit benches (kit buffers on every sequencer pin) around the model with its typical
defaults, one ngspice run a case, and the reset test in Icarus. Each case checks that its
stimulus did what it means to test as well as the latched result (for example that the
reference was down before a start from power-down, and that the no_restart case passed ON).
d_cosim does not stop on a .vvp file that Icarus can't load. It prints a syntax error and runs
on with the sequencer's outputs low, so the bench treats such lines in the log as a failed run.

The OpenROAD flow (flow/run_flow.sh around the stock flow) places the sequencer in a core of
67.2 by 68.0 um at 42% utilisation. Its worst setup slack is at the slow corner, on the
recovery check from st_rst_n, and its worst hold slack at the fast corner on the reset removal
and output checks. Wire capacitance is scaled by 1.12 at slow and 0.88 at fast in the timing
step, because the kit's extraction rules are nominal only. The KLayout deck runs without its
density rules, which belong to the filled die. The flow takes about 90 s.

Crossings
---------

``make crossings`` runs each block's shortest bench (sp, kick, edge, vce, wake, startup, det
without mismatch, pd) once at the crossings of the specification's ranges, from
crossings/labpulse60_crossings.toml, which is kept out of signoff/ because CI runs that folder
whole. The crossings are slow and cold at 1.89 V and 1.32 V (ss, -40 C, wcs passives and
HBTs), fast and hot at 1.71 V and 1.08 V (ff, 85 C, bcs), slow transistors with fast passives
(ss, -40 C, 1.71 V and 1.08 V, res, cap and hbt bcs) and fast transistors with slow passives
(ff, 85 C, 1.89 V and 1.32 V, wcs). Slow and hot is a corner of its own. Figures from the crossings run of this revision
(``signoff sim`` of crossings/labpulse60_crossings.toml with the benches of ``make crossings``;
sp and kick after Rdamp3 went to 5 ohm, the other benches just before, which that change does
not touch), on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold, 1.89 V
     - fast and hot, 1.71 V
     - slow transistors, fast passives
     - fast transistors, slow passives
   * - gain (least over 0 to 1 nH)
     - 11.27 dB
     - 10.78 dB
     - 12.89 dB
     - 8.51 dB
   * - isolation (least over 0 to 1 nH)
     - 23.20 dB
     - 21.42 dB
     - 21.86 dB
     - 22.34 dB
   * - least K, default mode, 0 / 0.1 / 0.3 / 1 nH
     - 3.84 / 3.26 / 2.60 / 2.39
     - 4.59 / 2.18 / 1.63 / 1.47
     - 4.44 / 1.63 / 1.18 / 1.04
     - 4.32 / 4.23 / 4.09 / 3.85
   * - least K, high-isolation mode, 0 / 0.1 / 0.3 / 1 nH
     - 13.07 / 3.47 / 2.78 / 2.24
     - 15.00 / 2.79 / 2.19 / 1.73
     - 13.83 / 2.01 / 1.76 / 1.40
     - 15.92 / 6.00 / 4.27 / 3.18
   * - least B1
     - 2.68e-5
     - 1.82e-5
     - 1.83e-5
     - 2.65e-5
   * - off-state S21 peak, default mode
     - 21.59 dB at 20.5 GHz
     - 22.31 dB at 21.5 GHz
     - 23.92 dB at 21.5 GHz
     - 20.13 dB at 20.5 GHz
   * - gain, isolation and off-state peak in the high-isolation mode
     - 11.09, 58.62, -5.79 dB
     - 10.49, 51.64, -10.29 dB
     - 12.69, 56.43, -3.90 dB
     - 8.29, 54.24, -11.80 dB
   * - kick ring_ratio (larger of both modes)
     - 1.6e-3
     - 1.8e-3
     - 1.4e-3
     - 2.0e-3
   * - worst S11, 58 to 62 GHz (stretch)
     - -7.50 dB
     - -7.84 dB
     - -8.44 dB
     - -7.43 dB
   * - envelope rise / fall, default mode
     - 32.5 / 25.9 ps
     - 35.4 / 25.2 ps
     - 40.5 / 26.4 ps
     - 28.8 / 27.2 ps
   * - envelope rise / fall, high-isolation mode
     - 25.1 / 35.1 ps
     - 27.2 / 25.7 ps
     - 35.3 / 28.4 ps
     - 22.9 / 34.4 ps
   * - wake
     - 29.1 ns
     - 29.2 ns
     - 37.3 ns
     - 26.1 ns
   * - Q1 current after start-up and dip
     - 5.54 mA
     - 6.86 mA
     - 6.47 mA
     - 5.69 mA
   * - power-down current
     - 0.008 uA
     - 2.88 uA
     - 0.003 uA
     - 3.43 uA
   * - detector difference, no mismatch
     - 198 mV
     - 208 mV
     - 274 mV
     - 121 mV
   * - peak VCE of Q2, -10 dBm in the default mode
     - 1.40 V
     - 1.36 V
     - 1.52 V
     - 1.18 V
   * - peak VCE of Q2, -13 dBm in the high-isolation mode
     - 1.51 V
     - 1.43 V
     - 1.57 V
     - 1.35 V
   * - peak VCE of the followers at -10 dBm
     - 1.44 V
     - 1.25 V
     - 1.27 V
     - 1.41 V

The kick's ring_ratio is now set by the high-isolation mode, whose kicked output is only 7 to
13 uVpp early on, so the late window's 0.02 to 0.04 uVpp floor of the run gives about 2e-3;
the default mode alone gives 4e-5 to 8e-5.

The thinnest figure is K with 1 nH at the crossing of slow transistors with fast passives. Once
the wire estimates followed the drawn runs (Q1's emitter at 4 um in place of 20 um), the stage
gained about 1 dB there and the default mode's off state fell to K = 0.85 from 9.5 to 16 GHz
with 1 nH on vdd (vddl's package alone leaves K at 4.5). We tried, at that crossing
(``signoff sim sp``, extracted core):

* Rdamp3 from 15 to 5 ohm (Rdamp3 40 um wide): K 1.04.
* then Rdamp at Lc's top from 10 to 5 ohm: K 0.98, and to 15 ohm: K 1.01; it stays at 10 ohm.
* for comparison only, lumped parts at the level above: a second 4 pF with 5 ohm on vdd_dump
  gave 1.46, 10 pF with 5 ohm on the rail 1.68, and a damping branch on vb2 made it worse
  (0.76). These would need another large MIM in the core and were not drawn.

The design keeps Rdamp3 at 5 ohm, with K at 1.04 there and 1.46 to 3.07 at the corners.

The vce bench at the corners, in the same crossings run, puts Q2's peak at -10 dBm in the default mode at
1.38, 1.29, 1.10 and 1.46 V at typical, slow, slow_hot and fast, and at -13 dBm in the
high-isolation mode at 1.48, 1.40, 1.24 and 1.53 V, and 1.57 V at the crossing of slow
transistors with fast passives. So at the corners and these crossings the default mode's largest
input stays -10 dBm and the high-isolation mode's is -13 dBm. Neither holds with fast transistors
at -40 C, which no corner or crossing runs (fast transistors are always at 85 C here). The HBTs
have more gain when cold, and Q2 then goes past 1.6 V at both inputs.

Every row holds at every crossing, and no block stopped working there.

Layout
------

The core (cascode, switch cell, Cout and the detector pair) is drawn by one Magic Tcl script,
layout/lp60_core.tcl, with every size in a variable at its top. The HBTs are the kit's
npn13G2 PCell, written by KLayout and read into Magic after ``gds readonly true``. The MIMs,
rppd resistors and MOS devices come from Magic's kit generators, and a short KLayout step adds
the EXTBlock layer that Magic does not write around rppd. The detector and replica are one
procedure drawn twice, side by side in the same orientation with the same wiring to det_base,
det_sink, vdd and gnd, and each of their resistor strings has a grounded dummy bar at both
ends. A ptap frame runs round the core, with a ptap strip under Q1 and Q2.

The core measures 203.4 by 115.6 um. The bypass of lc_top takes a column of its own at the
right (Cdamp at the bottom, Rdamp above it, Cbypass on top, the two top plates joined on
TopMetal1 over the resistor). Rfeed sits left of Q1's base resistor, its lower end on Cdec's top
plate (vb2) by TopMetal1 and its upper end up the old left edge to the vdd line. Rdamp reaches
Cdamp's plate through eight via stacks, so the vias add little to its 10 ohm.

Q3 sits above the gap between Q1 and Q2, its emitter on the mid strap by a 7.7 um Metal2 run,
and Cdump sits on top of Q3 with its plate tied to the gnd line by seven Metal4 ties. Cdamp3
(51.6 um square) did not fit beside Cdump and takes a column left of the old core, with Rdamp3
below it on five via stacks and a Metal2 sheet to the frame; a 10 um wide, 24 um long
TopMetal1 run joins its plate to Cdump's. The bias-line pins stay on the old left edge, about
56 um inside the new frame.

The steer driver is drawn as a cell of its own (layout/lp60_steer.tcl, 45.1 by 31.3 um) and
placed above the input cap, under Cdump's plate, which is its gnd, so the core keeps its size.
Under the plate it uses Metal1 to Metal4 only, and CC, the one part left of Cdump, keeps its
TopMetal1 clear of Cdamp3's run. RL sits in the gap left of Q3 with its output pad level with
Q3's base bar, so the base3 run is 3.7 um and has no estimate. MA/MB and QA/QB are drawn alike,
side by side, and the mirror row (MT2, MT3, MD, MKA, MT, MKB) shares one orientation with MT on
the pair's axis. vb2 reaches the steer's drop sink by a 50 um Metal4 run down the left strip;
it carries DC only and its capacitance is extracted. The steer's gate pin and the switch
cell's are separate pieces joined by the stage, which both configurations declare
(``joined = ["gate"]``). LVS matches 60 devices.

With the steer extracted the sp bench at typical gives gain 11.01 dB (11.08 with the schematic
steer), isolation 22.58 dB, K 1.98, the mode's gain 10.77 dB and isolation 56.4 dB, and S11
-7.37 dB (-7.61); the power bench 18.68 and 18.95 mW (``signoff sim`` at typical, each bench
once). The drop in gain and match comes from the steer's wiring beside the input cap. A first
placement gave 10.91 dB and -7.10 dB, with RC's vdd run along the input cap's edge, CC's plate
0.7 um from the input cap's and the vb2 run 1 um from it; they were moved away.

The wire estimates at the level above follow the drawn runs, centre to centre, rounded up: Q1's
emitter to gnd 3.9 um (estimate 4 um), Q2's base to its decap 3.5 um (4 um), the collector to
the cell 3.7 um (4 um), Q3's collector to its bypass 3.8 um (4 um), and Lc's top to where the
vdd rail would meet it 33.8 um (34 um). The first layout's estimates of 20, 10 and 20 um were
upper bounds. With the drawn lengths the default mode gains 0.1 to 0.5 dB, the least isolation
rises from 20.94 to 21.48 dB at slow_hot, the least K with 1 nH at fast falls from 1.59 to 1.28,
and the stretch S11 reads -7.4 to -7.9 dB against -9.4 to -11.5 dB (``signoff sim sp`` at the
four corners before and after the change). vdd_dump to the rail (20 um) is not drawn and
keeps its estimate. The extracted core holds 300 fF of wiring
capacitance (pex of the core after Cdamp3 was drawn). mid, det_vdet and rep_vdet are probe pins
for the benches only.

The core's own configuration, signoff/lp60_core.toml, runs DRC and LVS and one row, core_gain,
on the sp bench with the core alone. In signoff/labpulse60.toml the core takes the place of its
three children with its layout, so every bench there simulates the extracted core, and the
wire capacitance estimates that stood for its wiring are gone.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - layout_emitter_strap_short
     - Q1's emitter strap drawn 1.3 um short, which leaves the emit pin open.
     - LVS of lp60_core.
   * - switch_dc_block_small
     - C2 drawn and netlisted at 2.58 um square, a slip of the decimal point.
     - Row isolation at every corner (about -0.5 dB, scratch).
   * - emitter_inductor_unit
     - Le netlisted as 8 nH in place of 8 pH. It moves the model's gain_on_db by about 19 dB.
     - Row gain at every corner (-9.7 to -8.0 dB, CI run).
   * - selftest_wake_sample_dropped
     - The result latched in WAKE leaves out the WAKE sample.
     - Row logic_bench (the no_restart case passes).
   * - base2_decap_on_vdd
     - Q2's base wire netlisted to vdd in place of vb2, the first design's arrangement.
     - Row iso_isolation at every corner (24 to 25 dB at typical, slow_hot and fast, scratch
       ``signoff sim sp`` of the patched tree), because Q2's base misses the drop.
   * - dump_damping_shorted
     - The ground sheet under Rdamp3 drawn up to its upper pad, which shorts the resistor and
       leaves Q3's 4 pF damping cap straight on gnd (layout and schematic).
     - Row stability_k at every corner (K 0.86 at typical and 0.52 at fast with 1 nH,
       scratch ``signoff sim sp`` of the patched tree) until the input damper went in. Since
       then no row sees it (K 1.19 at typical and 1.22 at fast, scratch), and it stands in
       signoff/pending as a listed miss.
   * - damper_pad_on_tank, damper_pad_on_tank_kick
     - The input pad's run netlisted to dtank in place of din, past the damper's resistor.
     - Row stability_k (K 0.12 at typical with 5 pH and 1 nH, scratch) and row kick_ring
       (1.95 at typical, scratch), one entry each.
   * - steer_drop_sink_small
     - The steer's drop sink MT2 drawn at 0.92 um in place of 9.2 um (layout and schematic, so
       LVS matches).
     - Row iso_isolation at every corner (24.8 to 25.8 dB, scratch run of the patched tree with
       the steer drawn).

base2_decap_on_vdd was first aimed at stability_k, which it failed with K 0.60 to 0.84 before
Q3 and its damped bypass went in. Once Rdamp3 went to 5 ohm, the CI run of commit ce7e6b6 gave
K 1.07 to 1.56 with the fault applied, so the fault no longer reached stability_k (that run
ended SIGNOFF FAIL on it). The stability slip is now dump_damping_shorted, and
base2_decap_on_vdd is held by the mode's isolation row, which it does fail.

A switch drawn at l = 1 um, and C4 or C5 left out, were tried first as circuit faults and none
of them missed a row at every corner (scratch), so they were not kept. Le typed as 80 pH was
tried for the model's fault and cost only 4.9 dB at typical (scratch).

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
   * - Isolation of 18 to 20 dB in the stage, with an off-state impedance magnitude of 7.4 to 9.3 ohm against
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
   * - The reference did not start at typical or slow.
     - The start-up path was gated by an NMOS driven from the 1.2 V enable, which acted as a
       follower and could not lift the reference's VBE node above about 0.55 V.
     - The start-up gate is driven from the 1.8 V side of the level shifter.
   * - Wake-up took 70 ns.
     - The mirror gate line held about 1 pF against a 10 uA reference, and its fall pulled the
       VBE node negative through the large device's base-collector capacitance.
     - A 20 uA reference with smaller mirror copies, and a start-up kick that pushes current
       into the VBE node and pulls the gate line down. Wake-up is now 22 to 27 ns.
   * - Detector quiescent levels outside 0.15 to 0.30 V under mismatch (0.141 V and 0.308 V,
       sigma 14 mV).
     - The kit's area spread per HBT instance and small hv PMOS mirror devices.
     - 3 and 24 reference units and 1 um long mirror devices. Sigma is now about 11 mV, and
       the lowest level at slow clears its limit by 3.7 mV only.
   * - The comparator did not return low in the off state at slow (9 of 20 samples, then 1 of
       20 after a first fix).
     - Too little bias current for the first stage's slew.
     - Bias raised from 8 to 24 uA, the input pair split into fingers, and 16 ns given to the
       off state in the bench.
   * - 106 uA on the 1.2 V rail in power-down at the fast corner (pd bench).
     - A PMOS pull-up on the comparator's first-stage output conducted through the input pair,
       whose gates sit at 0 V in power-down.
     - NMOS pull-downs on that node and on the second-stage output.
   * - The comparator had no bias.
     - Its bias diode was on an inner net, not on the icmp port.
     - Diode moved onto icmp.
   * - decisions_ok was never created.
     - ``>`` inside an ngspice ``let`` is a redirection.
     - The deck uses ``gt`` and ``lt``.
   * - The 0.5 um mirror copies carried 1.28 times the current of the 1 um core devices.
     - Short-channel difference between copy and core lengths.
     - Copy widths scaled down to match.
   * - The burst and self-test benches took three times the time points of the edge bench
       on the same carrier, and the self-test did not finish in 30 minutes.
     - ngspice replaces trtol by xtrtol (default 1) once an XSPICE event-driven instance is
       in the circuit, here the sequencer's d_cosim and bridges.
     - The whole-circuit decks set xtrtol = 7, the ordinary trtol.
   * - "ambiguous output redirect" at the end of a 33 minute self-test run.
     - ``>`` inside an ngspice ``let`` is a redirection (the same slip as in the det deck).
     - ``gt``.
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
   * - Gain 5.76 dB at slow_hot (ss, 1.71 V, 85 C, wcs), under the 6 dB row.
     - Q1 at 3.8 to 4.2 mA, the Nx = 3 tank peaking near 64 GHz there, and Q1's VCE of 0.52 V
       under vb2's 0.24 to 0.30 V drop. Current alone did not help: with vb1 forced, Nx = 3
       gave 5.55 dB at 6 mA (scratch).
     - Nx = 6, Le 8 pH, Lb 140 pH, Q2's base on vdd and Q1 mirrored at its own density. The
       schematic gives 8.08 dB at slow_hot (sim sp slow_hot, with the wire estimates).
   * - Q2 peaked at 1.73 V with a -10 dBm input at fast once the inductor model stopped dropping
       DC, with vb2 0.17 V under vdd (scratch).
     - Q2's DC VCE is its VBE plus vb2's drop, and the collector swings about 0.75 V at fast.
     - Q2's base on vdd, and the vb2 generator removed: 1.57 V at fast and 1.51 V at slow and
       cold with 1.89 V on the schematic (scratch), 1.46 V and 1.41 V on the extracted core.
   * - Q1's current 5.0 to 7.7 mA over the corners with a silicided-poly reference resistor,
       whose +3100 ppm/K cancels the PTAT slope (scratch).
     - rsil spreads by -14% to +14% between its corners, more than rppd's 10%.
     - An rppd reference, with the temperature slope cancelled by a VBE/R share (QW, R3, QWX).
   * - A VBE/R current loop (HBT sensing R, NMOS and PMOS feedback) relaxed with a period of
       about 30 ns (scratch).
     - Three poles of similar frequency in a loop with a gain of several hundred and no
       compensation.
     - Replaced by the open-loop subtraction of QW's current (PTAT less VBE/R3) from a PTAT
       copy, which needs no loop.
   * - The NMOS copy from n3 to pq carried 7.8 to 9.4 times the diode current instead of 10.
     - Its fingers were 10 um wide against the diode's 2 um.
     - Finger widths matched (10 fingers of 2.18 um): 9.8 to 10.1.
   * - Detector quiescent level 0.17 V at -40 C and 0.27 V at 85 C, so mean less 3 sigma fell
       under 0.15 V at slow.
     - det_base carried a PTAT current through R2.
     - det_base and det_sink are copied from the temperature-flat pq line: 0.217 to 0.232 V
       over the corners and crossings (sim det, no mismatch).
   * - Detector followers saturated at DC (collector 0.04 to 0.35 V under the base).
     - About 50 kohm of rppd fed vdet at 15 uA.
     - 13 kohm (l = 25 um), so vdet is 0.2 V under vdd.
   * - Isolation 12.3 to 15.5 dB on the extracted core, against 24 to 25 dB on the schematic.
     - lb carries 20.6 fF of drawn wiring, 16.5 fF of it M1's own source and drain strips, so
       the off-state trap fell from 60 to about 52 GHz.
     - M1 at 44 um in 22 fingers, L2 140 pH and Lc 460 pH, chosen from sweeps on the extracted
       core: 7.20 dB and 21.1 dB at slow_hot (sim sp, extracted).
   * - The sp bench gave no value in the core's own configuration.
     - Its probes named nets inside the core's children (xstage.xcore.xcascode.mid), which the
       flat extracted netlist names otherwise.
     - mid and both vdet nets are probe pins of the core, labelled in its layout.
   * - The logic bench's stuck_low case passed: a stage 12 dB under nominal passed the
       self-test at typical.
     - At -15 dBm the detector works on the straight part of its curve, and the trip lay 12.9
       to 14.2 dB under nominal at typical, slow and fast (model bench).
     - Self-test tone at -20 dBm. The trip lies 4.7 to 9.2 dB under nominal and the self-test
       passes at every corner.
   * - The model's comparator delay read 5 to 7 ns.
     - The step went back to 0 mV, which left the comparator its threshold alone as overdrive.
     - Steps to +60 and -60 mV.
   * - The det bench took 127 s a sample behind the real stage.
     - The on state came first, so the run waited about 9 ns for the hold caps to discharge and
       the comparator to fall, and ngspice ran two threads.
     - The off state comes first, as in the self-test, and every deck sets one thread: about
       52 s a sample.
   * - The first signed-off design fell to K = -0.28 in the off state with 0.1 to 1 nH on vdd,
       and the kick bench's ring grew from 0.16 to 0.25 Vpp (ring_ratio 1.49, typical).
     - Q2's base and the top of Lc both sat on vdd, so the CB base saw the package inductance
       and shared it with Lc's supply end. Every earlier bench fed vdd from an ideal source.
     - Q2's base on its own decap to gnd with a 1 kohm feed from vdd, a damped bypass at
       lc_top, and every stability figure taken with the package.
   * - An undamped 2 pF bypass at Lc's top left K at -0.19 to -0.30 (scratch sp, typical).
     - The bypass only moved the supply resonance with the package inductance.
     - 4 pF in series with 10 ohm beside a direct 1 pF.
   * - LVS merged the damping node with vdd once the bypass column was drawn.
     - The bias lines on Metal3 ran across the whole width and touched the Metal3 pads of the
       via stacks from Rdamp to Cdamp's plate.
     - The bias lines stop 1 um short of the column.
   * - The kick bench took 182 s a run with gear and tolerances of 1e-6.
     - The tight relative tolerance drove the truncation-error control to small steps.
     - Trapezoidal steps fixed at 1.5 ps, with only the absolute tolerances tightened.
   * - The burst bench read its off bits at -7 dB against -11 dB, and the det deck its
       difference 8% low, under ngspice's default trapezoidal step control.
     - The control took about six points a carrier period on the tone.
     - The burst keeps gear under the truncation-error control, and the det deck takes fixed
       trapezoidal steps of 16 a period (within 1.1% of gear at 0.2 ps).
   * - The planted fault emitter_inductor_unit no longer applied to the stage's netlist.
     - Its context line held Lc's old connection to vdd.
     - The patch was written again against the new netlist.
   * - The model bench failed at slow and slow_hot once it compared the model on the edge
       pulse: "the run ends before the last bit's centre" (``make datasheet``).
     - The driver's 500 ps delay at slow put the centre of the zero after the pulse past the
       end of the 1.3 ns run.
     - stage_edge and model_edge run to 1.6 ns.
   * - The steer's hv NMOS switches left the tail at 0.09 V and the drop on Q2's base at 83 mV
       (scratch, typical).
     - An sg13_hv_nmos needs about 0.8 V of VGS at ss and -40 C, which a 1.08 V gate cannot give
       with its source above the tail.
     - lv NMOS switches under npn13G2 cascodes, and an 80 um hv switch over the drop sink (review
       row D1).
   * - The default mode's least K with 1 nH on the supplies fell to 0.91 at fast once Q3 was in.
     - Q3's undamped 1 pF bypass resonates with the package and undid the damping at Lc's top.
     - Cdump is damped by 4 pF in series with 15 ohm, later 5 ohm (review row D2); K is 1.46
       there with the drawn wire lengths.
   * - Isolation in the high-isolation mode 37.2 dB and off-state peak +5.0 dB at slow_hot.
     - The drop sink's mirror was in triode under a 20 um hv switch at 1.08 V, so the drop was
       0.157 V there.
     - MS 80 um, MT2 9.2 um: drop 0.195 to 0.248 V, isolation 45 dB at slow_hot.
   * - The envelope's fall in the mode took 131 ps at typical (schematic core, scratch).
     - The steer ran three gates behind the switch gate, and MA's gate edge kicked the idle
       cascode's emitter up to 1.16 V.
     - The steer takes gate_b, the input of the driver's last stage, and bleeds 20 uA into each
       cascode's emitter.
   * - comparator_decisions failed at slow_hot sample 7 in the CI run of commit 750a0c3: the
       comparator read high with no RF (det 2.85 mV above rep).
     - The input damper's devices changed the order of the mismatch draws and exposed a tail
       that was there before. The threshold at slow_hot was 11.6 mV with a spread of 6 mV,
       set by the second stage's MCS (1 by 0.5 um).
     - MCS at 2 by 1 um: threshold 31.2 +- 2.7 mV at slow_hot, and every det sample decides
       both states at the four corners (``signoff sim det`` at each corner, 20 samples).
   * - The default mode's off state at K -0.24 near 28 GHz (typical) with 5 pH of ground
       shared by the RF ports and the macro, and 0.61 with 1 nH on the supplies as well.
     - Its 20 to 40 GHz gain closes a loop through the shared return, and its output, seen
       through the 28 fF Cout, is almost lossless there.
     - The input damper (17 ohm into a 60 GHz tank) at the input pad: K 1.17 to 1.33 over the
       corners (see Shared ground return).
   * - The kick bench printed 5e-5 with the base-decap fault applied (K 0.695).
     - Its 50 ohm load closed no loop.
     - Lossless terminations taken from a known-unstable copy's S-parameters, which rings there.
   * - The steer's layout script changed the core's cap and resistor sizes.
     - Its sizes used the core's variable names (cc_size, rc_w, ms_w) at the same level.
     - The core sources the steer script inside a procedure, which returns the port positions.
   * - DRC npnG2.d, npnG2.e, npnG2.d1 and Cnt.g2 in the steer.
     - MA/MB's diffusion, contacts and gate poly sat inside or too near QA/QB's ring and marker.
     - MA/MB moved up, 0.05 um clear of the 0.9 um rule.
   * - DRC M2.d and M1.b in the steer.
     - A lone via pad on QA's collector under the minimum area, and notches between via-stack
       pads and nearby Metal1 at the logic's input drops and QB's vdd tap.
     - The pad enlarged, the stacks moved 0.75 um off the gate columns and the tap lowered.
   * - Gain 10.91 dB and S11 -7.10 dB at typical with the first placement of the steer.
     - RC's vdd run along the input cap's edge, CC's plate 0.7 um from the input cap's and the
       vb2 run 1 um from it loaded rf and Q1's base.
     - RC's vdd re-routed, CC moved up 0.7 um and the vb2 run moved to 2 um: 11.01 dB, -7.37 dB.

Run times
---------

CPU time is the user plus system time of a process tree (``/usr/bin/time``), not the span of a
run folder, which grows with the machine's load. The CI run of commit fc1140f (``bash .ci/run``
in a clean clone with an empty HOME, under ``/usr/bin/time -v``) took 17.8 minutes on 8 cores
and 124.7 CPU-minutes (7,388 s user and 95 s system), install, build, pytest, both signoff
configurations and every planted fault included. That is over the budget of 120 CPU-minutes,
and stands in signoff/pending: the sp bench's cost is its operating points (about 1 s a case,
35 s for 32 cases whether it takes 110 or 219 frequencies), and six planted faults run it at
four corners. Earlier runs: commit
750a0c3 (ground return, before the comparator change) 17.2 minutes and 117.2 CPU-minutes;
commit 6cd33df (steer drawn) 17.3 minutes and 105.6 CPU-minutes; f1bb977 16.1 minutes and
99.3 CPU-minutes.

One ``signoff sim`` of each bench at typical, with this revision's decks (several run side by
side on the 8-core machine; sp, kick, det, burst and power were measured again once the steer
driver and the damper were drawn, the self-test once at slow_hot, 450 s):

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at typical
     - Notes
   * - selftest
     - 576 s
     - whole circuit in d_cosim, default mode only
   * - det
     - 448 s
     - 20 mismatch samples, about 22 s each (four corners side by side)
   * - burst
     - 307 s
     - one run, a burst in each mode (72.2 ns)
   * - flow
     - 145 s
     - no corners
   * - model
     - 121 s
     - block runs, both modes, PRBS7 on the model
   * - vce
     - 111 s
     - both modes; not in CI (no row)
   * - power
     - 131 s
     - one run, ten data periods in each mode
   * - logic
     - 67 s
     - no corners, eight cases
   * - kick
     - 36 s
     - both modes, reactive terminations and the 5 pH return
   * - edge
     - 28 s
     - both modes
   * - pd, wake, startup
     - 22, 21, 18 s
     -
   * - sp
     - 35 s
     - 32 sweeps: four package and four ground cases, two modes, two states

Four corners of these, the nine fault entries of labpulse60 and
lp60_core's configuration make up the signoff part of the CI run.

The cuts of the previous revision, each measured before it was kept:

* det: 5.3 ns in place of 9.5 ns (0.3 ns quiescent, 1.5 ns off, 3.5 ns on), and fixed
  trapezoidal steps of 12 a carrier period in place of gear under the truncation-error
  control. The on state keeps 3.5 ns because the comparator of the weakest slow_hot sample
  switches 2.3 ns after the data edge.
* selftest: ngspice's default trapezoidal step control in place of gear under xtrtol = 10 with
  reltol = 2e-4, and the tone from 45 ns (see Self-test run time).
* model: the second transistor burst, about 110 s a corner, is replaced by the stage_edge
  pulse that the edge fit already runs, and the detector sweep takes the fixed trapezoidal
  steps.
* burst: the tone starts at 55 ns, a nanosecond ahead of the first bit, in place of 52 ns.

``signoff run -j 2 signoff/labpulse60.toml`` of commit 177d113 ended ``SIGNOFF PASS`` after
59.5 minutes, with 122.1 CPU-minutes by run-folder spans. That figure measured spans, not CPU
time, and is kept here only as the record of that run; the budget row it stood in is gone.

The vce bench is not in CI (no row uses it). ``make crossings`` took 4.3 minutes of wall time
and 19.2 CPU-minutes with this revision's benches, and ``make datasheet`` about 13 minutes beside
the CI run.
