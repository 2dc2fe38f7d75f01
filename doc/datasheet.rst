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
     - comparator tail bias from the bench mirror, 150 nA reference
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
fed with the block figures of the same corner, gives the same counts.

.. image:: plots/drift.png
   :alt: Both bounds over a 1.1 s hold at ff_hot

.. image:: plots/thresholds.png
   :alt: Threshold histogram of the 200-sample run at ss_cold

Results
-------

RESULTS_TABLE

Known limitations
-----------------

- The photodiode is a bench model (a kit junction, two MIM units and a
  current source for light), so the dark level and the light calibration
  hold for that model only.
- At ff_hot under mismatch the comparator remembers a marginal decision:
  in the two-comparator block deck, 17 of 60 threshold pairs of 30 samples
  set and released more than 2 mV apart, up to 20.8 mV, depending on the
  previous frame's difference. The threshold rows, which run without
  mismatch, and the spread at ss_cold do not see it
  (``doc/design_notes.rst``).
- The frame bench paces its time step at 5 MHz, which leaves up to about
  2.5 mV of numerical error in a threshold. The min comparator's threshold
  at ff_hot lies within that error of the 60 mV limit.
- The update injection of a bound written 300 mV above the sample is
  -1.13 mV at the crossed corner ss, 1.62 V, 0 C with the capacitors low,
  outside the project's 1 mV row (``runs/crossed.txt``).
- Energy at 15 fps is within 1 pJ of the 40 pJ limit, and the source of the
  comparator's idle current of about 180 pA has not been traced.
- The false-hot rate uses noise on V_P estimated from ``.noise``, without
  the comparator's own decision noise, and thresholds from the block deck,
  which reads up to about 4 mV from the frame bench.
- A FRAME still high when a burst ends is never seen low, so the next frame
  is lost. The sensor must hold FRAME for exactly two cycles and clock until
  BUSY falls.
