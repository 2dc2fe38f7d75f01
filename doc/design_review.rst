Design review
=============

The plan was read against the specification before any design work, and the
cases below were worked by hand from the plan and the kit's model cards. A
second reading of the plan added cases S1 to S4. Each case that held is listed
with its severity, the fix or the reason for none, and the test or run that
covers it. A figure quoted below names its run and whether it comes from the
schematic or an extracted layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ff_hot a minimum thin-oxide drain on BOUND leaks about 70 fA, which
       drifts 260 fF by about 0.3 V in 1.1 s. A plain transmission gate still
       nets about 5 fA.
     - Serious
     - The inner half of the T-switch is a pfet_01v8_lvt and an
       nfet_g5v0d10v5. Each drain leaks about 16 fA at 70 C, and the p+ drain
       perimeter (1.79 um) balances the two to about 0.1 fA. The only other
       junctions on BOUND are those of the update dummy pair, a
       pfet_01v8_lvt and an nfet_g5v0d10v5 whose sides balance each other
       to about 1 fA.
     - ``signoff sim signoff/begzone.toml hold --corner ff_hot`` prints
       ``drift_mv`` and the net junction current ``leak_fa`` of both bounds.
       The cell rows at ff_hot print ``false_flags``.
   * - R2
     - ngspice's default gmin of 1e-12 S puts 1 pA a volt across each junction,
       which swamps a 1 fA budget.
     - Serious
     - Every run uses ``gmin=1e-16`` from ``[spice] options``.
     - ``tests/gmin.test``: one MIM unit on one minimum nfet_01v8 junction at
       70 C droops within 15 % of the model-card value at 1e-16 and 1e-17 S,
       and is shown to differ at 1e-12 S.
   * - R3
     - A photodiode made of the kit junction alone empties itself in a few ms
       at 70 C.
     - Serious
     - The bench photodiode is a small pw2nd_05v5 junction and MIM units to
       about 200 fF, with a current source for light.
     - ``make dark`` runs a dark frame at ff_hot and 15 fps and fails under
       0.5 V at the read. The cell bench prints ``step_mv``.
   * - R4
     - The controller had no reset input, so Icarus starts at X and the
       switches see unknown levels.
     - Serious
     - RESET_N clears the state, counter, BUSY and OVERRUN asynchronously and
       is released on CLK.
     - ``make tb-reset`` (no initial values, every output known after reset,
       only RESET_N clears OVERRUN). The logic bench counts the outputs that
       are ever unknown after reset (row ``logic_reset_unknowns``) and asserts
       RESET_N at eight points of a frame. The cell bench holds RESET_N low
       first.
   * - R5
     - A FRAME held for two cycles set OVERRUN and counted twice.
     - Moderate
     - A strobe is a rising edge of FRAME seen at a CLK edge.
     - ``make tb-frame``: 40 frames of two-cycle FRAME pulses, cold updates
       every 4, 8 and 16 frames, and a second FRAME inside a sequence. The
       logic bench gives a second FRAME at five points of BUSY, the last
       at 14.0 us, and checks that the cold updates keep their phase
       (row ``logic_failures``).
   * - R6
     - With a 6 mV sigma the threshold's low tail at ss_cold falls below
       25 mV one seed in five.
     - Serious
     - The threshold is centred near 50 mV at 27 C and the pair is sized for
       a small sigma.
     - The offset bench at three corners, its 30-sample run at ss_cold, and
       ``make offset-200``.
   * - R7
     - A T-switch midpoint precharged to VMID pulls the bound about 2 mV at
       each update.
     - Moderate
     - The outer half closes with SAMPLE or UPDATE, the inner half with
       UPDATE, and the shunt only while HOLD is high. HOLD comes from the
       controller.
     - The alpha bench prints ``injection_mv``, the bound's move at an update
       with C1 and C2 equal. The project's row ``alpha_injection`` holds it
       within 1 mV at every corner.
   * - R8
     - The false-hot row would run only where drift is nil.
     - Moderate
     - The stretch row runs at ss_cold and ff_hot, 30 samples each, with
       each sample's thresholds, drift and noise from its own block runs.
     - The falsehot bench (``benches/falsehot.tcl``) at both corners. The
       planted fault ``plain_inner_drain`` (the inner switch's p+ drain at
       the generator's size) is caught by ``hold_drift`` at 15.8 mV and
       moves the model's drift at ff_hot from +0.56 to -15.2 mV/s. It left
       the false-hot rate of two ff_hot samples at 0, so it is not aimed at
       that row (``doc/design_notes.rst``).
   * - R9
     - One extracted row per drawn leaf would leave a row of sc_memory on the
       schematic.
     - Moderate
     - Once sc_memory is drawn, both of its rows are judged on the extracted
       netlist.
     - sc_memory has its layout key in ``signoff/begzone.toml``, so
       ``alpha``, ``hold_drift`` and ``alpha_injection`` run on its extracted
       netlist in CI.
   * - R10
     - Without a maximum step, idle frames cost thousands of points.
     - Moderate
     - Every deck sets its transient step and maximum step.
     - The README records the cell run's time and CI's wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The hold row passed only because the kit gives junction current no
       spread. With 70 fA drains, a 10 % imbalance leaves 7 fA and a 30 mV
       drift.
     - Serious
     - The inner switch of R1 uses drains of about 16 fA each, so a 10 %
       spread on one junction costs under 2 fA.
     - The hold bench prints ``spread_mv``, the drift with each junction's
       simulated current raised or lowered by 10 % on its own, from the
       bound capacitance of a small-signal run. The project's row
       ``hold_drift_spread`` holds it under 12 mV at ff_hot.
   * - S2
     - Only the three leaves are drawn, so the wires between them are in no
       netlist.
     - Serious
     - The pixel is drawn by ``layout/begzone_pixel.tcl`` from the drawn
       leaves, and the wire loads and coupling between the leaves in
       ``spice/begzone_pixel.spice`` are read from its extraction.
     - ``signoff/begzone_pixel.toml`` extracts the pixel whole and judges
       ``threshold_mean`` and ``alpha_injection`` on it.
   * - S3
     - The threshold was measured only at mid-window, though the tail current
       and so the pair's inversion level move with the input level.
     - Serious
     - The offset bench takes the bound level as a condition.
     - The project's row ``threshold_window`` runs the offset bench with the
       bounds near the bottom and the top of the window in both directions at
       every corner, and ``threshold_mean`` covers the middle (44.4 to
       59.8 mV over all three levels, extracted leaves, CI's run).
       The cell rows at 1.62 V and 1.98 V show that every flag clears.
   * - S4
     - A clearing count that stops at the first cold frame passes a flag that
       returns.
     - Moderate
     - ``up_frames`` and ``down_frames`` are the number of the last flagged
       frame after the step, and 0 when the step frame is missed.
     - ``tests/frames.test`` (a flag that returns after clearing counts to its
       last frame).

Review of the first cut
-----------------------

The first cut was read as netlists and run at the comparator level and in
the whole-cell bench (cases F1 to F4). The revised plan was then read again
(cases G1 to G4). The runs named below are on the extracted leaves, unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At 1.62 V the comparator made no decision inside its 0.5 us window:
       its tail was mirrored from a long pfet with its gate at VSS (60 nA at
       ss_cold) and had to discharge an 80 fF MIM first.
     - Serious
     - The tail mirrors the bench bias VBN (150 nA at every corner), is
       switched by the clock and carries no capacitor. COMPARE is high for
       1 us, from 8.0 to 9.0 us.
     - The offset bench prints ``decision_ns`` (5 mV past either threshold,
       from idle) and the project row ``decision_time`` holds it under
       500 ns at every corner. The cell rows run at 1.62 V and 1.98 V at
       every corner.
   * - F2
     - The offset bench clocked the comparator at 1 MHz and only ramped Q
       from 0 to 1, so a comparator that never released passed.
     - Serious
     - The bench writes both bounds once, then makes one decision a
       30 fps frame and searches the set and release thresholds within one
       transient, each from its own prior Q.
     - ``threshold_mv`` is the threshold further from 50 mV, and the project
       row ``threshold_hysteresis`` holds the difference under 2 mV.
       ``tests/idle.test`` shows that the idle state one frame after a
       decision equals the operating point.
   * - F3
     - The 78 offset runs of 80 s were most of CI's time.
     - Moderate
     - The search within one transient takes about 60 s a run with
       30 fps frames, most of it in the bounded time steps around each
       decision.
     - CI's wall time in the README.
   * - F4
     - The bound moved 1.82 mV at an update at ff_hot, against a 1 mV
       target.
     - Moderate
     - Most of that figure was the bench. It read C1 after SAMPLE fell, when
       C1 still carries the outer switch's channel charge, which the outer
       switch takes back when it closes for the update. The alpha bench now
       reads C1 while SAMPLE is high, so injection over alpha is the bound's
       steady error against V_P.
     - The project row ``alpha_injection`` at every corner on the extracted
       memory.
   * - G1
     - The SR latch loaded the two latch nodes by about 0.5 fF differently
       with Q, which gives about 6 mV of hysteresis.
     - Serious
     - Each latch node drives an identical inverter, and only the inverters
       feed the output latch.
     - ``threshold_hysteresis`` at every corner.
   * - G2
     - A fast pull-down of the losing side would kick V_P under the other
       comparator.
     - Serious
     - No fast pull-down. The tail is stopped instead once Q holds the
       decision, so the pair stays in weak inversion and the bounds are not
       dragged down after the decision.
     - The offset bench decides both comparators in one window on the
       shared V_P.
   * - G3
     - The pixel's configuration first judged a row that its wiring cannot
       move.
     - Serious
     - The pixel's locked row is ``threshold_mean`` on the extracted pixel,
       and the bounds are routed away from UPDATE, SAMPLE and COMPARE.
     - ``signoff/begzone_pixel.toml``: 44.8 to 58.3 mV on the extracted
       pixel, and update injection from -0.94 to -0.11 mV (CI's run).
   * - G4
     - A search that restarts the transient for each point would cost
       about 200 s a run.
     - Moderate
     - The search stays within one transient and sets each frame's level
       with ``alter``. The set and release searches interleave, so a run
       takes 17 to 22 frames, about 50 s alone.
     - CI's wall time in the README (1725 s for ``make check``).

Review of the third cut
-----------------------

The third cut (every leaf and the pixel drawn, the model, the controller's
benches and flow, four planted faults) met every row, but several rows passed
by less than their own bench's error (cases H1 to H6). The plan's "Margins"
section then set design targets tighter than the limits, and each target is
now a project row of its own. The runs named below are on the extracted
leaves unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Under mismatch at ff_hot the block deck put set and release thresholds
       up to 20.8 mV apart in 13 of 48 comparators, and the outcome of a
       decision seemed to depend on the frame before it.
     - Serious
     - No node carries a decision into the next frame. The spread was the
       time step: the deck's pace ended at 9.8 us, and across a step of up
       to 66 ns before COMPARE fell a latch could settle on either side. The
       block deck now paces the whole window through the fall of COMPARE at
       50 MHz under ``trtol=1``. The comparator is unchanged for this case.
     - The project row ``threshold_memory`` holds the worse comparator's set
       less release threshold of each false-hot sample to 2 mV at ss_cold
       and ff_hot (30 samples each), 0.51 mV at worst in CI's run. Design
       notes, "Decisions that seemed to remember the previous frame".
   * - H2
     - The frame bench's error at ff_hot (about 0.35 mV) was as large as the
       window row's margin.
     - Moderate
     - The offset bench paces at 5 MHz under ``trtol=1`` and bisects until
       its bracket is narrower than 0.25 mV, with ten tests at most. Its
       tests land near their targets, since each frame's level allows for
       the bound's drift and the first takes the bound after the last
       update. A second miss of a narrow bracket counts as a test, so that
       a search cannot stall.
     - ``signoff sim ... offset --at pace=5e6,5e7`` at tt, ss_cold and
       ff_hot, both directions, three levels. Design notes, "Pace of the
       offset bench" and "Repeatability of the frame bench at ff_hot".
   * - H3
     - Minimum-length pfets in the static gates leaked 177 pA at tt, half of
       the frame's energy.
     - Moderate
     - The comparator's SET and CLEAR inverters draw from a supply that an
       hvt pfet on CLK_B switches off while CLK is low, and its output latch
       hold pfets are 0.5 um long. The memory's HOLD and OUTER inverters
       have 0.5 um pfets, and the pfets that are on at idle are hvt.
     - Project rows ``idle_current`` (30 pA at tt) and ``energy_target``
       (25 pJ at 15 fps), with ``decision_time`` at every corner. Design
       notes, "Comparator leakage", "Idle leakage of the local gates" and
       "Follower current below 0.8 uA".
   * - H4
     - The drawn min comparator read 5 to 6 mV above its schematic, which
       was put down to INN's wiring coupling about four times as much onto
       PAIR_N and TAIL as INP's.
     - Moderate
     - Runs on edited copies of the extracted netlist showed that the input
       coupling is not the cause. The drawn pair's wiring slows the
       integration, and the kick of the bound side's gates then splits the
       two comparators. The tail runs at three times the reference (about
       450 nA) and the INP finger is 2.0 um wide, which narrows and centres
       the band. The drawn min comparator still reads up to 4.7 mV above its
       schematic, after three recorded attempts.
     - ``make pair-match`` (``runs/pair_match.txt``), listed in
       ``signoff/pending``. Project rows ``threshold_centred`` and
       ``threshold_centred_window`` (42 to 58 mV) in CI's run. Design notes,
       "Margins of the drawn pair".
   * - H5
     - The update injection missed its row at a crossed corner (-1.128 mV
       at ss, 1.62 V, 0 C, passives low).
     - Moderate
     - An lvt pfet dummy with source and drain on BOUND, gated by UPDATE_B
       with the inner pfet, returns the charge that UPDATE_B's edge couples
       onto MID after the inner pfet opens. An nfet_g5v0d10v5 of the same
       size with its gate on VSS adds the matching n+ junctions, so the
       junction balance of R1 holds. Both are inside sc_memory, so the
       injection holds whatever drives UPDATE.
     - Project row ``alpha_injection_target`` (0.8 mV) on the extracted
       leaves and pixel (-0.61 mV at worst, CI's run), and ``make crossed``
       (``runs/crossed.txt``, -0.66 mV at worst). The dummies' junctions then
       raised the hold drift at ff_hot (case K1).
   * - H6
     - CI's wall time depended on the machine by a factor of 2.4.
     - Moderate
     - The block deck, the offset bench and the cell bench bound their steps
       only through each decision and the reset after it, and the block
       deck runs at 20 MHz, where 50 MHz cost 40 % more for the same
       thresholds. ``make check`` times each configuration, and
       ``benches/runtimes.tcl`` sums each bench's runs.
     - The README gives each configuration's wall and CPU time and each
       bench's summed run time, from ``benches/runtimes.tcl``: ``make
       check`` took 1463 s on a clean clone on 8 cores, 10,811 s of CPU in
       ``signoff/begzone.toml``. The slower machine of the previous review
       was not available, so the 30-minute target there is not shown.

Review of the margins work
--------------------------

The version that cut the leakage and added the update dummies met every
limit and its energy, idle, injection and hysteresis targets. Its review ran
the offset bench at process corners that no configuration names and found
the cases K1 to K4. Each run named below is on the extracted leaves unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The update dummies upset the bound's junction balance. At ff_hot the
       held bounds drifted 2.80 and 4.11 mV over 1.1 s, and 8.78 and
       10.30 mV with one junction's current 10 % off.
     - Moderate
     - The p dummy's p+ sides are 0.43 um long, which balances the p+ and
       n+ diffusions on BOUND as Magic extracts them, the inner drains and
       the dummies counted. The hold bench now reads -1.15 and +0.09 mV,
       and 7.10 and 6.26 mV with one junction 10 % off. As drawn (the
       schematic's sizes) the same bench reads -6.9 and -5.5 mV, because
       the extraction counts each dummy's shared diffusion twice.
     - Project rows ``hold_drift_target`` (2 mV) and
       ``hold_drift_spread_target`` (8 mV) at ff_hot in
       ``signoff/begzone.toml`` and ``signoff/begzone_pixel.toml``. Design
       notes, "Bound drift after the dummies" and "Drawn junction balance".
   * - K2
     - The window row sat 0.43 mV from its limit (min comparator, 59.57 mV
       at ff_hot with the bounds near the bottom of the window).
     - Serious
     - The tail runs at about 450 nA and the INP finger is 2.0 um wide (see
       H4).
     - Project rows ``threshold_centred`` and ``threshold_centred_window``
       on the extracted leaves and pixel in CI's run.
   * - K3
     - The 200-sample threshold record was of an earlier comparator.
     - Minor
     - Not done in this version. ``make offset-200`` was started on the final
       comparator and bench but stopped unfinished, because with CI's run
       and ``make crossed`` beside it the 400 runs would not end in time.
     - ``runs/offset_200.txt`` still holds the earlier comparator's record,
       and ``signoff/pending`` lists the rerun.
   * - K4
     - At fs and 70 C the min comparator read 60.01 to 60.98 mV, outside
       the 40 to 60 mV band, and decided in 465 ns at fs, 1.98 V, 70 C with
       the bounds low.
     - Serious
     - The faster tail and the wider INP finger (see H4). At the skewed
       corners the thresholds span 42.7 to 56.7 mV, the lowest for the max
       comparator at fs, 1.62 V, 0 C with the bounds low, and the longest
       decision takes 349 ns there.
     - ``make crossed`` runs the offset bench at fs and sf, 70 C, both
       supplies, and at fs and sf, 0 C, 1.62 V, with project rows of 42 to
       58 mV and 400 ns (``runs/crossed.txt``).
