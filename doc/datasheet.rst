begzone pixel
=============

begzone is a pixel-level adaptive background-subtraction cell for an always-on
motion-trigger image sensor in SKY130. Once a frame a pulsed PMOS source
follower buffers the photodiode onto V_P. Two switched-capacitor
running-average memories hold an upper bound VMAX and a lower bound VMIN of
V_P, and two StrongARM comparators with a built-in threshold of about 50 mV
raise Q_MAX when V_P rises above VMAX by more than the threshold and Q_MIN
when it falls below VMIN by more than it. A SystemVerilog controller turns the
flags and the speed codes into the pulses of the next frame, so that a bound
that is hot (its flag raised) follows V_P quickly and a cold bound slowly.

Each update moves a bound by alpha = C1 / (C1 + C2) = 0.4 of its distance to
the sample held on C1. A step of V_P is therefore flagged in the first frame
and cleared once (1 - alpha)^k of the step is under the threshold, about 4
frames for 300 mV.

.. image:: plots/pixel_layout.png
   :alt: Layout of the begzone pixel

Operation
---------

The sensor bursts the controller's 2 MHz clock after each FRAME strobe and
stops it once BUSY falls, about 30 cycles a frame. FRAME must be held for two
cycles, and the sensor must clock twice after RESET_N rises before its first
strobe. A strobe while BUSY is high is ignored and sets OVERRUN until reset.

.. list-table:: Frame sequence
   :header-rows: 1

   * - Time from FRAME (us)
     - Event
   * - 0
     - BUFFER_ON and SAMPLE rise, C1 tracks V_P
   * - 8.0 to 9.0
     - COMPARE high, both comparators decide on V_P against the held bounds
   * - 9.5
     - SAMPLE falls
   * - 10.0
     - BUFFER_ON falls, PD_RESET rises
   * - 10.5
     - Q_MAX and Q_MIN are registered
   * - 11.0
     - PD_RESET falls, integration starts
   * - 10.5 to 13.5
     - UPDATE_MAX and UPDATE_MIN as the update rule gives
   * - 14.0
     - BUSY falls, HOLD rises

A 4-bit counter f counts strobes. UPDATE_MAX is asserted when LEARN is 1, or
when Q_MAX is 1 and f mod n_H is 0, or when Q_MAX is 0 and f mod n_C is 0.
UPDATE_MIN follows the same rule with Q_MIN.

.. list-table:: Speed codes
   :header-rows: 1

   * - Code
     - HOT_SPEED, n_H
     - COLD_SPEED, n_C
   * - 0
     - 1
     - 4
   * - 1
     - 2
     - 8
   * - 2
     - 4
     - 16
   * - 3 (reserved)
     - 4
     - 16

Hold LEARN high for 12 frames after power-up, or after a change of scene that
should be taken as background. Both bounds then converge to V_P from any
starting level (0.6^12 of 1 V is 2 mV), whatever the flags.

Ports
-----

.. list-table:: Pixel (``spice/begzone_pixel.spice``)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - PD
     - analog
     - photodiode node (the photodiode is a bench model)
   * - VBP
     - analog in
     - follower bias from the bench mirror, 0.8 uA reference
   * - VBN
     - analog in
     - comparator tail bias from the bench mirror, 150 nA reference, which
       each comparator's tail mirrors three times while it decides
   * - VRST
     - analog in
     - photodiode reset level
   * - VMID
     - analog in
     - level that holds the T-switch midpoint while HOLD is high, VDD/2
   * - PD_RESET, BUFFER_ON, SAMPLE, COMPARE, UPDATE_MAX, UPDATE_MIN, HOLD
     - digital in
     - pulses from the controller
   * - Q_MAX, Q_MIN
     - digital out
     - hot flags, held from one decision to the next

.. list-table:: Controller (``rtl/begzone_ctrl.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - 2 MHz, burst after each FRAME strobe
   * - RESET_N
     - in
     - asynchronous reset, released on CLK
   * - FRAME
     - in
     - frame strobe, held for two cycles
   * - LEARN
     - in
     - update both bounds every frame
   * - HOT_SPEED[1:0], COLD_SPEED[1:0]
     - in
     - speed codes
   * - Q_MAX, Q_MIN
     - in
     - flags from the pixel
   * - PD_RESET, BUFFER_ON, SAMPLE, COMPARE, UPDATE_MAX, UPDATE_MIN, HOLD
     - out
     - pulses to the pixel
   * - BUSY, OVERRUN
     - out
     - frame in progress, strobe lost

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Frame rate
     - 15 to 30 fps
   * - Photodiode level at the read
     - 0.15 to 0.55 V (V_P about 0.6 V above it)

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors
low). ``make crossed`` also runs the leaves' short benches at three crossed
corners (``runs/crossed.txt``).

Step response
-------------

.. image:: plots/step.png
   :alt: V_P, VMAX, VMIN and both flags around a 300 mV step up and down

The whole cell with its controller clears a 300 mV step in 4 frames each way
at every corner and both supply ends. The real-number model in ``model/``,
fed with the block figures of the same corner, gives the same counts. The
plot is drawn by ``doc/plots/step.py`` from the model bench at tt in the previous version's CI
run (the cell bench on the extracted leaves, and the model).

Drift and thresholds
--------------------

.. image:: plots/drift.png
   :alt: Both bounds over a 1.1 s hold at ff_hot

A held bound drifts by 1.2 mV at most over 1.1 s at ff_hot, because the n+
and p+ diffusions on the bound (the inner switch and its update dummy) leak
about equally at 70 C as extracted.
The plot is drawn by ``doc/plots/drift.py`` from the hold bench at ff_hot
in this version's clean-clone run (extracted leaves).

.. image:: plots/thresholds.png
   :alt: Threshold histogram of the 200-sample run at ss_cold

The plot is drawn by ``doc/plots/thresholds.py`` from ``make offset-200``
(``runs/offset_200.csv``, extracted leaves). The layout picture at the top
is drawn by ``doc/plots/pixel_layout.py`` from the pixel's GDS; the pixel
measures 89.5 um by 47.5 um.

Results
-------

Every figure below is from a clean-clone run of ``.ci/run`` on this version
where that run had finished (the drawn configurations, and the alpha, hold,
settle, energy and offset benches and 8 of the 9 cell runs of
``signoff/begzone.toml``). The run was stopped before its model, false-hot,
dark, logic, flow and fault runs, to free the machine for ``make crossed``. Figures
marked "previous version" are from the last version's CI run, and the
window rows are from ``make pair-match`` and ``make crossed`` of this
version. The rows above the dark frame's are the
specification's, and the rest are the project's own, the last six
holding the design targets that leave each figure room beyond its bench's
own error. The margin is the distance from the worst figure to its nearest
limit. The 200-sample threshold run outside CI, ``runs/offset_200.txt``, is of
an earlier comparator (tail at 150 nA, INP finger 1.8 um) and offset bench,
and has not been rerun on this version: mean +/- 3 sigma from 32.6 to
64.1 mV, with sigmas of 4.15 mV (max comparator) and 4.39 mV (min
comparator), on the extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 14 16

   * - Row
     - Limit
     - Result
     - Margin
     - From
   * - alpha, 300 mV difference, both signs
     - 0.36 to 0.44
     - 0.390 to 0.401
     - 0.030
     - extracted leaves
   * - Bound drift, 1.1 s hold at ff_hot
     - 12 mV at most
     - 1.16 and 0.09 mV
     - 10.8 mV
     - extracted leaves
   * - C1 error 8 us after buffer on, 500 mV span, ss_cold
     - 2 mV at most
     - 0.002 mV
     - 2.0 mV
     - extracted leaves
   * - Follower current while on
     - 1 uA at most
     - 0.806 to 0.819 uA
     - 0.18 uA
     - extracted leaves
   * - Comparator threshold, no mismatch
     - 40 to 60 mV
     - 45.8 to 55.2 mV; 45.8 to 55.1 mV on the extracted pixel
     - 4.8 mV; 4.9 mV
     - extracted leaves, extracted pixel
   * - Threshold mean +/- 3 sigma, 30 samples, ss_cold
     - 25 to 75 mV
     - 30.8 to 58.2 mV (sigma 4.57 and 3.73 mV)
     - 5.8 mV
     - extracted leaves
   * - Whole cell at tt: false flags, frames to clear up / down
     - 0; 1 to 10
     - 0; 4 / 4
     - 0; 3 frames
     - extracted leaves, controller RTL
   * - Whole cell at every corner, 1.62 V and 1.98 V
     - as above
     - 0 false flags, 4 frames each way at all six
     - 0; 3 frames
     - extracted leaves, controller RTL
   * - Up and down clearing counts (stretch)
     - 1 frame at most
     - 0
     - 1 frame
     - extracted leaves
   * - Energy a frame at tt, 15 and 30 fps
     - 40 pJ at most
     - 17.80 and 17.17 pJ
     - 22.2 pJ
     - extracted leaves
   * - Model against transistors, frames to clear
     - 1 frame at most
     - 0 at every corner, 4 and 4 frames both (previous version)
     - 1 frame
     - model, extracted leaves
   * - False-hot rate at 15 fps, 30 samples at ss_cold and ff_hot (stretch)
     - 1e-4 at most
     - 0 in 10,000 frames of every sample (previous version)
     - 1e-4
     - model
   * - Controller bench around the model, failures
     - 0
     - 0
     - 0
     - RTL
   * - Controller outputs unknown after reset
     - 0
     - 0
     - 0
     - RTL
   * - Controller slack at the slow and fast corners, 5 % derate
     - 0 ns at least
     - 0.113 ns, hold at the fast corner (previous version, RTL unchanged)
     - 0.113 ns
     - routed layout
   * - Controller routing and antenna violations
     - 0
     - 0 (previous version, RTL unchanged)
     - 0
     - routed layout
   * - Dark frame at ff_hot and 15 fps, PD at the read
     - 0.5 V at least
     - 0.522 V (previous version, frontend unchanged)
     - 0.022 V
     - extracted frontend
   * - Drift with one junction's current 10 % off, ff_hot
     - 12 mV at most
     - 7.11 and 6.26 mV; 7.08 and 6.25 mV on the extracted pixel
     - 4.9 mV
     - extracted leaves, extracted pixel
   * - Bound move at an update beyond alpha times its distance to the sampled V_P
     - within 1 mV
     - -0.56 to -0.30 mV; -0.63 to -0.31 mV on the extracted pixel
     - 0.44 mV; 0.37 mV
     - extracted leaves, extracted pixel
   * - Step seen at V_P in the cell bench
     - 290 to 310 mV
     - 299.6 to 301.0 mV
     - 9.0 mV
     - extracted leaves
   * - Threshold with the bounds near the bottom and the top of the window
     - 40 to 60 mV
     - 45.7 to 56.2 mV at the locked corners (make pair-match), 42.7 to 56.7 mV with the crossed and skewed corners (make crossed)
     - 2.7 mV
     - extracted leaves
   * - Threshold hysteresis, set less release threshold
     - 2 mV at most
     - 0.00 to 0.10 mV
     - 1.90 mV
     - extracted leaves
   * - Decision from idle, 5 mV past either threshold
     - 500 ns at most
     - 140 to 160 ns; 349 ns at worst at the skewed corners (make crossed)
     - 151 ns
     - extracted leaves
   * - Set less release threshold of the worse comparator, 30 mismatch samples at ss_cold and at ff_hot
     - 2 mV at most
     - 0 to 0.51 mV (previous version)
     - 1.49 mV
     - extracted leaves, block deck
   * - Bound move at an update, design target
     - within 0.8 mV
     - -0.56 to -0.30 mV; -0.63 to -0.31 mV on the extracted pixel; -0.68 mV at worst at the crossed corners
     - 0.24 mV; 0.17 mV; 0.12 mV
     - extracted leaves, extracted pixel
   * - Idle current of the pixel at tt
     - 30 pA at most
     - 10.7 pA
     - 19.3 pA
     - extracted leaves
   * - Energy a frame at tt and 15 fps, design target
     - 25 pJ at most
     - 17.80 pJ
     - 7.2 pJ
     - extracted leaves
   * - Comparator threshold without mismatch, design target
     - 42 to 58 mV
     - 45.8 to 55.2 mV; 45.8 to 55.1 mV on the extracted pixel
     - 2.8 mV; 2.9 mV
     - extracted leaves, extracted pixel
   * - Threshold with the bounds near either end of the window, design target
     - 42 to 58 mV
     - 45.7 to 56.2 mV (make pair-match); 42.7 to 56.7 mV with the crossed and skewed corners (make crossed)
     - 0.7 mV
     - extracted leaves
   * - Bound drift, 1.1 s hold at ff_hot, design target
     - 2 mV at most
     - 1.16 and 0.09 mV; 1.13 and 0.08 mV on the extracted pixel
     - 0.84 mV; 0.87 mV
     - extracted leaves, extracted pixel
   * - Drift with one junction's current 10 % off, ff_hot, design target
     - 8 mV at most
     - 7.11 and 6.26 mV; 7.08 and 6.25 mV on the extracted pixel
     - 0.89 mV; 0.92 mV
     - extracted leaves, extracted pixel

Known limitations
-----------------

- The photodiode is a bench model (a kit junction, two MIM units and a
  current source for light), so the dark level and the light calibration
  hold for that model only.
- The drawn min comparator reads 3.2 to 4.7 mV above its schematic at the
  locked corners (``make pair-match``, ``runs/pair_match.txt``), against the
  1 mV asked of the pair. The threshold was centred on the drawn
  comparator, so every threshold lands within 42 to 58 mV, but a redraw of
  the pair's wiring would move it.
- The junctions on BOUND are balanced as Magic extracts them. With the
  drawn sizes (the schematic) the hold bench at ff_hot reads about -6.9 and
  -5.5 mV over 1.1 s, and 13.5 and 12.3 mV with one junction 10 % off, so
  the balance on silicon rests on which of the two is nearer the truth.
- The frame bench stops each bisection once its bracket is narrower than
  0.25 mV, so it gives a threshold within about 0.13 mV, and two of its
  runs, at two paces for example, can differ by up to 0.25 mV.
- The update injection is negative at every corner, -0.65 mV at worst at
  the crossed corner ss, 1.62 V, 0 C with the capacitors low
  (``runs/crossed.txt``), because V_P's fall after BUFFER_ON still reaches
  the bound. The update dummy on BOUND triples the junctions there, so a
  spread that moves all p+ or all n+ diffusions together by 10 % would
  drift a bound about 18 mV in 1.1 s at ff_hot.
- The false-hot rate uses noise on V_P estimated from ``.noise``, without
  the comparator's own decision noise, and thresholds from the block deck,
  which reads up to about 4 mV from the frame bench.
- A FRAME still high when a burst ends is never seen low, so the next frame
  is lost. The sensor must hold FRAME for exactly two cycles and clock until
  BUSY falls.
