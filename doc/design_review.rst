Design review
=============

The plan was reviewed before any schematic was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A second reading of
the plan added one case on the self-test sequence (S1). Every finding of those two readings
held for the plan and was fixed in it before design work, or in the first cut. The first
whole circuit was then reviewed with its netlists, benches and figures, and short benches were
rerun at corners of the reviewer's own (V1 to V5 and the lesser points L1 to L4). T1 was found
by the envelope model's bench once it ran, and was not reviewed by anyone outside the design.
The signed-off design was reviewed once more with its extracted core (W1), and the second
revision that answers it, a stable off state and a high-isolation mode, was reviewed as a plan
(P1 to P5). Both are built. The steer driver of the high-isolation mode was then changed from
the plan, and the change was reviewed as a plan by one fresh reviewer, who saw only the
specification, the plan and the change and ran scratch simulations of single devices and of the
steer circuit alone (D1 to D5). The stable off state as built was reviewed by one fresh reviewer
from a clone of its own, who reran the sp and kick benches with the extracted core (G1 to G4);
the failing cases were each run twice, by the reviewer and here. The repair of G2 changes no
architecture, so it needed no review as a plan. No limit was eased.

Each row names the test or run that covers it. A run named as ``signoff sim BENCH`` is the
bench of ``signoff/labpulse60.toml`` at the corners given, and every bench row runs at every
corner of the locked configuration in CI (``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The first gain budget added the cell loss as 2 to 3 dB. Z_on of 150 ohm in parallel with
       R_coll of 150 ohm costs 6 dB, and the Lc loss another 1.1 dB, so the slow corner sat at
       about 6 dB.
     - serious
     - Gain budgeted as G50 (R_coll/50) (R_node/(R_coll + R_node))^2 with R_coll near R_node and
       Nx at peak fT. The hand budget at the slow corner is in the design notes.
     - sp bench, row gain, every corner.
   * - R2
     - With a small L2 the switch needed 800 um for Z_on and then left a 12 to 18 ohm short
       (14.5 to 17.5 dB isolation).
     - serious
     - Superseded by O1. L2 starts at X_L2 about 50 ohm.
     - sp bench, rows gain and isolation, every corner.
   * - R3
     - One resistor-fed node at 8 ns already needs 52 ns to settle Q1's base to 1.3 mV.
     - serious
     - Every resistor-fed node that sets a VBE has a time constant of at most 3 ns, every
       diode-connected node slews in at most 5 ns, and vb2 is a resistor drop (O5).
     - wake bench, row wake, every corner.
   * - R4
     - A detector follower from the 1.89 V rail sees 1.63 V VCE, above the npn13G2 rating of
       1.6 V, and Q2 at 1.29 V DC reaches 1.57 V with swing.
     - serious
     - Detector collectors on vdet about 0.5 V below vdd, Q2 held at about 1.1 V DC.
     - vce_max printed by the sp and edge benches (stage) and the det bench (detector
       followers) at every corner. It is printed, not gated by a row.
   * - R5
     - The detector swing was budgeted at the cold end. The hot end needs 94 mV of base swing
       for 50 mV of difference.
     - serious
     - Base swing of at least 100 mV at 85 C with the low-gain process, Cc at least twice the
       base capacitance.
     - det bench with 20 mismatch samples, rows detector_difference and comparator_decisions,
       every corner.
   * - R6
     - The plan's crossings were not the specification's, so fast and hot at low supply was
       never run.
     - serious
     - Crossings set to the specification's list plus slow and hot.
     - Not run yet. Each block's shortest bench is run once at the crossings before the
       corners count as closed, and the results go in the design notes.
   * - R7
     - Self-test then burst in one deck is 8 to 16 minutes a corner, with no margin for the
       build, the model and the fault reruns.
     - serious
     - Burst and self-test are separate benches on separate cores, RF at zero through the
       wake-up, minimum sequencer waits, and the cost of a time point measured on the first
       whole netlist.
     - Run times that signoff records for every bench (build/signoff/labpulse60/), listed in
       the design notes.
   * - O1
     - With the switch in series with C3 across L2 (the reference design's arrangement), the
       off state magnifies L2's loss about four times and the isolation stays near 15 dB.
     - serious
     - M1 at the foot of L2 with its source on ground, beside a small C4. The trap is centred
       over the corners.
     - sp bench, rows gain and isolation, every corner. The cell's Z_on and Z_off at all three
       corners are in the design notes.
   * - O2
     - A floating switch is lifted by its own gate charge after a run of zeros and loses 1.5 to
       2 dB on the first one.
     - serious
     - M1's source on ground (O1). The burst holds seven ones, six zeros, a lone one and
       zeros, and the worst off bit is printed.
     - burst bench, rows main_typical and main, with onoff_db printed.
   * - O3
     - The self-test trips 3 to 10 dB under nominal gain, so a stuck-low case at -3 dB would
       pass.
     - serious
     - Stuck low means at least 12 dB under nominal. The trip gain at typical is in the design
       notes.
     - Trip gain run of the det bench at typical (design notes). The logic bench's stuck-low
       case and the planted circuit fault are not built yet and are listed in signoff/pending.
   * - O4
     - Capacitance-only extraction misses the wire inductance of the emitter path (about 2.4 dB
       of gain for 20 pH) and of the collector-to-cell strap (up to 6 dB of isolation).
     - serious
     - Lumped estimates of the emitter path, the Q2 base decoupling path and the
       collector-to-cell path at 0.5 pH per um sit outside the core from the first schematic on.
     - sp bench at every corner, with the estimates in place.
   * - O5
     - vb2 sits about 0.25 V under vdd, so no follower can drive it, and a 1 pF decap charged
       by 50 uA takes 32 ns.
     - minor
     - vb2 is a resistor drop below vdd fed by a mirror current, with an RC of at most 3 ns.
     - wake bench, every corner.
   * - O6
     - The sequencer in d_cosim draws no supply current, yet its leakage is part of the
       power-down budget.
     - minor
     - The pd deck holds the sequencer as kit standard cells at transistor level, mapped by
       Yosys from the RTL.
     - pd bench, row power_down_current, fast corner.
   * - O7
     - The detector bench had no no-RF interval for the quiescent rows.
     - minor
     - The det deck starts with a no-RF interval.
     - det bench, rows detector_quiescent_low and detector_quiescent_high, every corner.
   * - S1
     - A self-test started with pd high samples OFF while the stage is still waking, so a stuck
       switch passes OFF (the comparator reads 0 because nothing is awake yet).
     - serious
     - After st_start the sequencer holds pd_test and data_test low for the full wake count
       (state SETTLE) before it samples OFF.
     - selftest bench (starts from pd high). The logic bench's stuck-on-switch case from pd
       high is not built yet and is listed in signoff/pending.
   * - V1
     - Gain 5.76 dB at ss, 1.71 V, 85 C with wcs passives and HBTs, under the 6 dB row. Q1 ran
       at 3.8 mA there, and even at 6 mA the Nx = 3 stage peaked near 64 GHz at 5.75 dB.
     - serious
     - slow_hot joined the corners. Q1 is mirrored from a diode at its own current density
       (Nx = 1 at 1 mA against Nx = 6 at 6 mA) fed by a temperature-flat mix of PTAT and
       VBE/R currents, so Q1 stays within 20% of 6 mA. Nx = 6, Le 8 pH, Lb 140 pH, Q2's base
       on vdd, and the on-state tank centred at 60 GHz at slow_hot.
     - sp, edge and burst benches at slow_hot in CI (rows gain, main), startup bench Ic at
       every corner, and ``make crossings`` for Ic at the crossings.
   * - V2
     - With the inductor loss as a series resistance taken out, Q2 peaked at 1.68 V with a
       -10 dBm input at fast, over the 1.6 V of vce_max.
     - serious
     - lp60_inductor carries a spiral's series resistance (2.5 mohm per pH) and the rest of its
       loss across the whole, Q = 12.00 at 60 GHz. Q2's base sits on vdd, so its DC VCE is its
       own VBE.
     - vce bench (-10 dBm CW, data high) at the four corners and at the crossings, slow and
       cold with 1.89 V among them, by ``make crossings``. No row uses its figures, so
       ``signoff run`` skips the bench and CI does not run it.
   * - V3
     - The det bench replaced the stage by sine sources behind 140 ohm, which bound neither
       end of the real collector swing.
     - serious
     - The det bench runs lp60_rfstage with the real bias, driver and comparator behind a
       50 ohm source at -15 dBm.
     - det bench, 20 samples at every corner, rows detector_difference, comparator_decisions,
       detector_quiescent_low and detector_quiescent_high.
   * - V4
     - The followers' collectors sat 0.04 to 0.35 V below their bases at DC (about 50 kohm of
       rppd from vdd), so the detector saturated and stopped matching the replica.
     - serious
     - vdet drops 0.2 V from vdd (13 kohm at 15 uA), so the collector sits 0.45 V or more
       above the base at DC, with VCE under 1.5 V.
     - det bench prints vcb_min_v (least DC collector-base margin of both followers) and
       vce_max at every corner.
   * - V5
     - The self-test bench took 34 minutes a corner.
     - serious
     - SETTLE 15, OFF 2, ON 4, PD 4 and WAKE 16 cycles (60 ns and 56 ns of analog settling
       after the synchroniser, against the 50 ns wake limit), a shorter lead and tail, and
       xtrtol = 10 with reltol = 2e-4 chosen by measurement.
     - Run times recorded in the design notes from the CI run.
   * - L1
     - The lowest quiescent level at slow had a mean of 0.169 V and a sigma of 8.5 mV, so it
       passed on its 20 seeds by chance.
     - minor
     - det_base and det_sink are fed from the temperature-flat current, so the quiescent mean
       sits between 0.21 and 0.24 V at every corner.
     - det bench with 20 samples at every corner; means and sigmas in the design notes.
   * - L2
     - The start-up branch's sense node had no pull-down while pd is low, so a reference that
       collapses is not kicked again until pd toggles.
     - minor
     - MS9, a weak pull-down gated by en_l, re-arms the branch.
     - startup bench: vdd dips to 0.5 V for 200 ns after the reference has started, and
       ic_after_dip_ma is printed at every corner.
   * - L3
     - B1 of about 2e-4 at 1 GHz looked thin.
     - minor
     - None needed. It is the degenerate case of two DC-blocked ports, where B1 tends to zero
       from above as the frequency falls.
     - sp bench, row stability_b1, every corner.
   * - L4
     - The kit computes M1's junction areas itself where the schematic gives none.
     - minor
     - The RF rows are judged on the extracted core, whose netlist carries the drawn areas and
       perimeters of every MOS.
     - Every RF bench in CI runs the extracted core.
   * - T1
     - With a -15 dBm self-test tone, a stage 12 dB under nominal passed the self-test at
       typical, slow and fast, because the trip lay 12.9 to 14.2 dB under nominal. Found by the
       model bench's trip figure and the logic bench's stuck_low case, not by a reviewer.
     - serious
     - The self-test tone is -20 dBm, where the trip lies 4.7 to 9.2 dB under nominal at the
       comparator's nominal threshold. Over the threshold's 3 sigma spread a stage exactly
       12 dB low can still pass at fast (trip up to 13.0 dB under), which the datasheet states.
     - model bench (trip_below_nominal_db at every corner), logic bench (stuck_low and
       near_trip), selftest bench at -20 dBm at every corner.
   * - W1
     - The signed-off design was stable only with an ideal supply. With vdd through 100 pH and
       0.1 ohm the off state fell to K = -0.28 near 18 GHz, and behind 10 ohm and 0.8 nH it
       oscillated at 22.6 GHz, because Q2's base and the top of Lc both sat on vdd.
     - serious
     - Q2's base is fed from vdd through a 1 kohm rppd that carries only its base current, and
       its 1.5 pF decap goes to gnd inside the core. The top of Lc has its own bypass in the
       core, 1 pF direct and 4 pF in series with 10 ohm. Every stability figure is taken with
       vdd and vddl through 0, 0.1, 0.3 and 1 nH in series with 0.2 ohm.
     - sp bench (rows stability_k and stability_b1, least over both data states and the four
       package inductances), kick bench (row kick_ring of the project's own), planted fault
       base2_decap_on_vdd, every corner.
   * - P1
     - A fixed 0.25 V drop on Q2's base adds straight onto Q2's recorded VCE peaks and takes
       them over 1.6 V at -10 dBm.
     - serious
     - No drop in the default mode: the feed resistor carries only Q2's base current, so the
       base stays within about 10 mV of vdd. The drop belongs to the high-isolation mode alone.
     - vce bench in both modes (-10 dBm in the default mode, -13 dBm in the high-isolation
       mode, where the drop adds to Q2's VCE) at the corners and crossings, ``make
       crossings``.
   * - P2
     - Nothing damps the default mode's off-state gain near 21.5 GHz. Getting under 0 dB would
       take about 32 ohm in Lc's cold end and 0.6 dB of gain.
     - serious
     - The default mode keeps its off-state peak, is held to K, B1 and a decaying kick with
       the package, and prints the peak.
     - sp bench (off_peak_db and off_peak_ghz printed at every corner, stated in the
       datasheet), kick bench.
   * - P3
     - A Q3 smaller than Q2 breaks the steering (4.9% of the current left in Q2 at Nx = 2 at
       slow_hot).
     - serious
     - Q3 at Nx = 6, the size of Q2, drawn in the core beside Q2 on the mid strap.
     - sp bench (row iso_isolation of the project's own) at every corner; planted fault
       steer_drop_sink_small, which leaves Q3 barely above Q2 and fails iso_isolation.
   * - P4
     - The steer driver's budget did not close, and an input straight from the 1.08 V rail
       leaves its HBT tail 0.06 to 0.14 V.
     - minor
     - Superseded by D1. The switches are lv NMOS devices driven from the 1.2 V logic, and two
       npn13G2 cascodes over them are the level shift. The steer draws about 1.4 mA from vdd.
     - edge bench in the mode (rows iso_rise, iso_fall), power bench in the mode (row
       iso_power), every corner (power at typical).
   * - P5
     - Q3 dumps about half of Q1's 60 GHz current into Lc's top, which the collector sees
       through Lc.
     - minor
     - Q3's collector on its own bypass (1 pF direct, and 4 pF in series with 5 ohm, see D2),
       which reaches the vdd rail through a wire estimate of its own, away from Lc's top.
     - sp bench (row iso_isolation) at every corner.
   * - D1
     - A pair of sg13_hv_nmos switches driven from 1.08 V logic has no width that works. At ss
       and -40 C a 20 um device carrying 1 mA leaves its source at -0.14 V, the tail falls to
       0.33 mA and Q3's base sits only 0.03 to 0.04 V under Q2's with data high, which costs
       2.4 to 3.5 dB of gain. Wide enough devices load Q3's base with 106 to 244 fF. The
       drop sink MS was starved the same way. Confirmed here on the whole stage: the hv pair
       left the tail at 0.09 V and the drop at 83 mV at typical (scratch).
     - serious
     - The switches MA and MB are sg13_lv_nmos (16 um), driven from the 1.2 V logic, under two
       npn13G2 cascodes QA and QB whose bases sit on vc, about 0.29 V under vdd. The cascodes
       keep the lv drains under 1.2 V and are the level shift. The drop sink's hv switch MS is
       80 um wide, so its lv mirror stays in saturation at a 1.08 V gate.
     - op runs of the steer in the whole stage at the four corners (design notes), edge bench
       in the mode (rows iso_rise and iso_fall), sp bench (iso_gain, iso_isolation) at every
       corner.
   * - D2
     - Q3 is a common-base device whose base sits on 500 ohm, and its undamped 1 pF bypass on
       vdd_dump rings at 5 GHz with 1 nH on the supplies: a kick at node X grew from 8.5 to
       9.9 mVpp over 28 ns at slow and cold in the reviewer's own input network. Here, the
       undamped bypass took the default mode's least K with 1 nH at fast from 1.45 to 0.91
       (sp bench, extracted core).
     - serious
     - Q3's bypass is damped by 4 pF in series with a resistor, drawn beside Cdump: 15 ohm
       gave K 1.59 with 1 nH at fast. Once the wire estimates followed the drawn runs, the
       crossing of slow transistors with fast passives fell to 0.85, and the resistor went to
       5 ohm (K 1.04 there, 1.46 at fast).
     - sp bench (stability_k and stability_b1 over both modes and every supply case) and kick
       bench (kick_ring, the larger of both modes), every corner.
   * - D3
     - The steer's tail current is not named in the plan. A PTAT current would leave 0.22 V of
       margin of Q3's base under Q2's at -40 C and a 0.27 V drop at 85 C.
     - minor
     - ibias is a copy of the bias's temperature-flat line pq (MP8, half of MPQ, about 52 uA at
       typical). The drop on Q2's base with data high is 0.207 to 0.248 V over the corners
       (0.195 to 0.239 V with data low), and Q3's base sits 0.32 to 0.37 V under Q2's with
       data high.
     - op runs at the four corners (design notes); sp bench, iso rows.
   * - D4
     - The mode's isolation budget of 71 dB assumed a low-impedance base for Q3. With Q3's base
       on the load resistor its emitter is about 41 ohm at 60 GHz, and the steering alone gives
       about 28 dB at slow_hot, about 48 dB with the cell.
     - minor
     - The budget is carried at about 45 dB at slow_hot. The drop is set near 0.23 V there.
     - sp bench (row iso_isolation, at least 40 dB) at every corner.
   * - D5
     - The change does not declare that the steer's tail also runs in the default mode (about
       1.9 mW), nor that the default mode's gain now needs the steer's bias (without it Q3's
       base rises to Q2's and Q3 takes about half the current, roughly -6 dB).
     - minor
     - Declared in the design notes and the datasheet. The on-state power of the default mode
       rises from 16.2 to about 18.4 mW. A lost steer bias costs about 6 dB (the reviewer's hand
       figure, not simulated here). The self-test's trip lies 7.7 to 9.0 dB under nominal at
       typical, slow and fast, so it does not screen that fault there, and the datasheet says
       so.
     - power bench (row power_on) at typical.
   * - G1
     - The macro's ground pin is not a pin in simulation: ngspice makes any node named gnd node 0,
       a subcircuit's port included, so 20 pH and 0.05 ohm in series with lp60_analog's gnd pin
       changed no figure of the sp bench at typical.
     - serious
     - The sp and kick benches return both ports and both supplies to a board node, and the
       macro's node 0 reaches it through the return (0.05 ohm with 2 or 5 pH). The return carries
       8.78 mA of DC at typical, the stage's current.
     - sp bench (ground_ma at its operating point, typical), every corner for the figures.
   * - G2
     - The off state is unstable with a few pH of ground shared by the ports and the macro. Here,
       on the core as drawn before the steer driver: K -0.24 near 28 GHz with 5 pH and ideal
       supplies, 0.61 near 40 GHz with 5 pH and 1 nH, isolation 21.58 dB at typical.
     - serious
     - An input damper at the input pad: 17 ohm into a tank of 100 pH and 64 fF resonant near
       60 GHz, which loads the off state's 20 to 40 GHz loop and costs about 0.45 dB of gain.
       Six other attempts are in the design notes. Least K 1.17 to 1.33 over the corners with
       the return, isolation 20.48 dB at slow_hot. The mode's isolation with the return is
       36.2 dB at slow_hot, set by the return's own coupling, and is held by a row of its own
       (iso_isolation_ground, 30 dB). The planted fault damper_pad_on_tank (the pad's run taken
       to the tank past the resistor) gives K 0.12 at typical.
     - sp bench with the ground cases (rows gain, isolation, stability_k, stability_b1,
       iso_gain, iso_isolation_ground) at every corner; faults damper_pad_on_tank and
       damper_pad_on_tank_kick.
   * - G3
     - The kick bench cannot see the instability it is quoted for: with the base-decap fault
       (K 0.695) it printed ring_ratio 5.1e-5, because its 50 ohm load closes no loop.
     - serious
     - The kick bench takes the 5 pH return, 1 nH supplies and lossless terminations (0.5 ohm
       with 0.71 pF at the source, 2.2 nH at the load) chosen from the off-state S-parameters of
       damper_pad_on_tank, which rings there (1.95 at typical) while the design decays (1.1e-3
       to 1.8e-3). With the damper the base-decap fault is stable (K 1.14 with 5 pH and 1 nH at
       typical), so no termination can make it ring; it stays with iso_isolation.
     - kick bench (row kick_ring) at every corner; fault damper_pad_on_tank_kick.
   * - G4
     - The CPU budget measured wall time under load.
     - minor
     - CPU time is the user plus system time of the whole run and of one ``signoff sim`` a bench,
       recorded in the design notes. There is no budget row.
     - design notes, Run times.
   * - H1
     - Unstated: Q2's VCE at fast and -40 C, gain at large input and under mismatch, self-test
       pins outside a test, model's mode ratio.
     - minor
     - Stated in the documents.
     - Not run here: cold fast, large input, mismatch, running st_clk.
