Design notes
============

Each note is a failure met while the pixel was built, with its cause and its
fix. Figures are from ngspice runs of the benches on the schematic, or on
the extracted frontend and memory where a note says so, or of single kit
devices. None is from a model.

Circuits
--------

Junction spread on BOUND
   Cause: minimum thin-oxide drains leak about 70 fA each at 70 C (nfet_01v8
   71 fA, pfet_01v8 66 fA, from single-device operating points at ff and
   70 C). Balanced
   against each other they cancel in simulation, but a 10 % spread between
   them on silicon would leave 7 fA and about 30 mV of drift in 1.1 s.
   Fix: the inner half of the T-switch is an nfet_g5v0d10v5 (16.3 fA) and a
   pfet_01v8_lvt (11.8 fA for each um of drain perimeter beyond the gate edge),
   with the p+ drain perimeter set to 1.79 um so that both give 16.4 fA. A
   10 % spread on one of them now moves the bound 8 mV at most in 1.1 s at
   ff_hot. L is 0.5 um on both, since the lvt pfet at L = 0.35 um leaks through
   its channel once the bound is 0.5 V above VMID.

Photodiode junction
   Cause: a 1 um2 pw2nd_05v5 junction leaks 0.46 pA at ff_hot, most of it
   through the sidewall of its 4 um perimeter, and drops PD by 0.19 V in a
   15 fps frame.
   Fix: a 0.4 um square junction, which reads 0.52 V after a dark frame at
   ff_hot.

Follower enable switch
   Cause: between the current source and VP, the enable pfet's threshold of
   about 1.0 V at ss and 0 C stopped it conducting above V_P of 1.0 V, which
   clipped the window. At L = 0.15 um it also leaked 2 nA at ff_hot.
   Fix: the switch sits at VDD above the current source, with L = 0.5 um. The
   bench bias has an always-on copy of it, so that both sources see the same
   drop below VDD.

Follower current below 0.8 uA
   Each 0.2 uA less follower current saves 3.7 pJ a frame. With the memories
   still at their old leakage (67 pA idle at tt), a frame at 15 fps cost
   25.8, 22.1 and 18.4 pJ at 0.8, 0.6 and 0.4 uA (energy bench at tt), and
   C1's error at ss_cold stayed at 0.003 mV or less (settle bench). The
   window moves down with V_SG by about 35 mV at ss_cold for each 0.2 uA,
   and at ff_hot with the bounds near the bottom the min comparator read
   59.2 and 58.7 mV at 0.6 and 0.4 uA against 59.6 mV at 0.8 uA in CI's
   run, while its decision took 365 and 399 ns (offset bench). Every
   run was ``signoff sim`` on the extracted leaves with the bench bias's
   ``follower_current`` set by ``--at``. The noise estimate and the cell
   rows were not rerun at the lower currents, and the pixel already meets
   its energy target with the leakage cut (19.0 pJ at 15 fps), so the
   follower stays at 0.8 uA.

Controller
----------

Icarus warnings
   Cause: modules with and without a timescale, and constant part-selects of
   the frame counter inside ``always_comb``, which Icarus does not fully
   support.
   Fix: a timescale in every module, and a period mask ``f & (n - 1)`` in place
   of the part-selects.

FRAME still high as a burst ends
   Cause: in the first logic test a second FRAME pulse given at the last
   edge of BUSY (14.0 us) was still high at the burst's last edge, and the
   clock then stopped. The controller never saw FRAME low, so the next
   frame's FRAME was not a rising edge and that whole frame was lost. This
   follows from the strobe rule, and the RTL is unchanged.
   Fix: the logic test clocks two edges past a late strobe. A sensor that
   can raise FRAME late in a sequence must likewise clock the controller
   until it has seen FRAME low.

Model
-----

Thresholds of the block deck
   The false-hot bench takes each sample's thresholds from the
   two-comparator block deck, which feeds V_P through 40 kohm onto 400 fF
   and the bound through 1 Gohm onto 300 fF, so that it costs about 12 s
   a sample. Without mismatch at ff_hot it reads 49.7 mV for the max
   comparator and 60.4 mV for the min comparator (a scratch run of the deck),
   against 54.1 and 58.8 mV from the frame bench in CI's run (extracted
   leaves).
   The model bench, whose counts are compared with the transistors', takes
   its thresholds from the frame bench.

Inner drain at the generator's size
   The planted fault ``plain_inner_drain`` draws the p+ drain of the inner
   switch at the generator's size, in the schematic and the layout. Applied
   to a copy, it moved the hold bench's drift at ff_hot to 15.8 mV against
   the 12 mV row, and the drift that the memory block deck hands to the
   model from +0.56 to -15.2 mV/s. The false-hot rate of two ff_hot samples
   stayed 0. The drift carries both bounds down, so only the max
   comparator can flag, and V_P stands at most about 40 mV above VMAX
   before a cold update (16 mV of drift over alpha), short of those
   samples' 45.6 to 51 mV. The fault's entry is therefore aimed at the
   hold row. With the dummy sides of "Bound drift after the dummies" the
   patched copy drifts 33.7 mV (VMAX) and 33.1 mV (VMIN) in the hold bench
   at ff_hot (extracted leaves), since the extracted netlist counts the
   inner drain twice.

Noise of a sample
   ngspice has no periodic noise analysis, so the false-hot bench sizes
   its noise from ``.noise`` of V_P with the follower on, C1 sampling and
   the photodiode's reset switch closed, integrated from 1 Hz to 10 GHz
   (0.50 mV at ff_hot, 0.63 to 0.72 mV at tt and ss_cold). This is an
   estimate. The comparator's own noise during a decision is not in it.

Strings in Icarus
   Cause: a ``case`` on a string compiled, but vvp stopped with an operand
   width error, and a function's output arguments, associative arrays,
   ``getc`` and a ternary between ``""`` and a string are not supported.
   Fix: the parameter names are a list searched by index, each function
   returns one value, strings are read by index, and the stimulus is chosen
   with an ``if`` chain.

Benches
-------

Controller running ahead of ngspice
   Cause: Icarus cannot step back. When ngspice rejected a time step after
   d_cosim had advanced the controller, Icarus printed a time-reversal error
   and the two simulators fell out of step by up to 50 ns. A sensor timing
   model written in Verilog with its own delays did the same more often.
   Fix: the sensor timing is made of XSPICE events, and a dac_bridge probe on
   the clock puts an analog time point on every clock edge. No time reversal
   was seen in any cell run after that.

One analysis with d_cosim
   Cause: after one transient, a second transient or a ``reset`` in the same
   ngspice run hangs in d_cosim, so the cell bench cannot calibrate its light
   with a trial run.
   Fix: the light is computed from the photodiode's MIM capacitance, taken
   from the kit's parameters at the run's capacitor corner, with one factor
   fitted at tt. The bench prints the step it got as ``step_mv``.

Lost pulses at the frame period
   Cause: ngspice dropped some breakpoints of a periodic PULSE source with a
   33.3 ms period, and with a 0.5 ms maximum step an 18 us clock burst then
   fell between two time points. Whole frames went missing.
   Fix: the frame and burst timing of the cell bench is a NAND ring of XSPICE
   events at half the frame time, and FRAME comes from the burst clock. The
   hold and energy benches print how many frames they saw.

Frame table read at the wrong time
   Cause: the table read each frame's levels at a time computed in the
   control section and passed to ``meas`` as ``$&t``, which writes only six
   significant digits. Past 1 s that moves the read by up to 5 us, and every
   third frame landed in the photodiode reset, so a step read as 10 mV and
   its first flag seemed a frame late.
   Fix: every read is tied to an edge with ``find ... when``: levels as
   COMPARE starts to rise, before the comparator kicks back, and flags as
   COMPARE falls.

Light calibration
   Cause: with the first light factor (0.978) the step at V_P came out at
   286 mV at tt, since the photodiode node also carries the reset junction,
   the follower's gate and the wiring, and the follower's gain is 0.98.
   Fix: the factor is 1.026, fitted once from that run.

Supply charge after a long step
   Cause: the trapezoidal rule rings on the supply current after a fast edge
   followed by a long idle step, and the integral of the saved current over a
   frame came out positive.
   Fix: the energy bench runs with gear integration.

Cell bench steps during a decision
   Cause: the cell bench puts a time point on every clock edge but bounds
   its steps no further, so a decision was taken in steps of up to 250 ns.
   After the comparator's leakage was cut, the cell run at ff_hot raised a
   flag at frame 41 with V_P 40.6 mV above VMAX, against a threshold near
   54 mV, which cost a hot update and gave 9 frames to clear the step up
   against the model's 4 (CI's ``signoff run`` of this version, extracted
   leaves; ``model_agreement`` failed with a clear error of 5).
   Fix: a pace under ``trtol=1`` runs while COMPARE is high and about
   200 ns after it falls. At 5 MHz the same run cleared in 4 frames each way
   with no false flag, but the next clean-clone run of CI missed the flag of
   frame 60 at ff_hot, 5 mV past the min comparator's threshold, and counted
   5 frames down against the model's 4 (``model_agreement`` at its limit of
   1). That run's deck at 20 MHz, and at 5 MHz with reltol 1e-4, flagged
   frame 60 and counted 4. The pace is 20 MHz, at the bench's reltol of
   1e-3, and a run takes about 2 minutes.

Operating point of the floating bounds
   Cause: BOUND and the C1 node have no DC path by design, so ngspice finds
   the operating point of the alpha, settle and cell benches only through its
   transient fallback, and signoff notes it.
   Fix: none is needed for the figures. The benches that measure the bounds
   write them through the pixel first: the alpha bench over 15 frames, the
   hold bench over 30 and the cell bench in its 12 learning frames.

Comparator
----------

Tail driven by CLK
   Cause: a minimum nfet tail with its gate at VDD carries several uA, which
   puts the input pair in strong inversion, so the built-in threshold grows
   to hundreds of mV and follows the input level.
   Fix: the tail mirrors a reference that exists only while CLK is high, a
   long pfet (L = 20 um) into a diode, for 60, 129 and 240 nA at ss_cold, tt
   and ff_hot. The threshold now moves by under 2 mV across the window.

Switched reference
   Cause: switching the long reference pfet on its own gate pulled the bias
   node to -0.6 V at every CLK edge, which forward-biased junctions near the
   floating bound.
   Fix: the long pfet stays on with its gate at VSS, a short pfet switches
   it, and a MIM unit steadies the bias node.

Kickback
   Cause: the kit models about 1.65 fF of gate-to-diffusion coupling per um
   on each side, so each um of gate on the bound couples about 3 fF, and one
   direction read 3 to 9 mV low.
   Fix: lvt cascodes on the pair drains, W kept at 0.9 um, and an 80 fF MIM on
   the tail. About 4 mV of kick remains during an evaluation, against a
   design target well under 1 mV. It returns within 0.5 us of CLK falling,
   and the net move per compare is under 0.1 mV.

Narrow-device mismatch
   Cause: the kit scales nfet threshold mismatch up for narrow devices (about
   1.24 times at W = 0.9 um), so a 0.9 um2 finger gave 4.5 to 6 mV of sigma.
   Fix: 1.44 um2 fingers. Sigma at ss_cold is 5.4 mV in one direction and
   4.2 mV in the other (30 samples), against a 4.5 mV design target; the
   threshold_spread row is met at 30.4 to 62.5 mV.

Latch nodes that did not resolve
   Cause: lvt latch pfets held both latch nodes up against the small tail
   current at ff_hot, and hvt NAND pfets could not switch when a latch node
   fell only to about 0.7 V at ss_cold.
   Fix: standard pfets in the latch, and standard NAND pfets at L = 0.2 um,
   which also keep their leakage near 1 pA.

Offset bench time step
   Cause: with a maximum step of 20 ns or more, a latch near balance at
   ff_hot settled on the wrong side within one step, and thresholds scattered
   from 29 to 63 mV.
   Fix: a 5 ns maximum step, which agrees with 2 ns within 0.1 mV. A run takes
   about 80 s of one core.

Second cut of the comparator
----------------------------

These notes come from the offset bench and from scratch decks of the
comparator alone, at tt, ss_cold and ff_hot, on the schematic.

Losing latch node dipped at reset
   Cause: when the clock falls, whichever latch node or drain is pulled up
   first turns on the other side's latch nfet onto a drain that the tail has
   discharged, and the losing latch node dips through its inverter's trip
   point for a fraction of a ns. With the output latch open at that moment,
   Q flipped in about one frame in three.
   Fix: CLK itself closes the output latch's NAND gates, and the six reset
   pfets and the tail follow CLK_D, an inverter at L = 1 um loaded by a
   20 fF MIM unit, about 1.5 ns later. A delay of 50 ps worked in a run with
   0.1 ns steps but not in the benches, whose steps over a clock edge are
   longer.

Tail dragging everything to VSS
   Cause: with no pull-down, the 150 nA tail kept running after the
   decision and took TAIL, both pair drains and the winning latch node to
   VSS within 0.6 us. The pair then sat in strong inversion, and its
   channel charge pulled the floating VMAX down by 55 mV until the next
   reset, most of which came back only as TAIL recovered over milliseconds.
   In the offset bench a few decisions also flipped in this state.
   Fix: a run switch in series with the tail opens once Q holds the
   decision. VMAX now moves about 10 mV during a decision.

Tail stopped before the latch had regenerated
   Cause: the first run switch opened on Q and SET (or Q_B and CLEAR). While
   both latch nodes sag together both SET and CLEAR rise, so a comparator
   whose Q was already 1 stopped its own tail half way through a decision
   near threshold, and the release threshold came out 5 mV from the set
   threshold.
   Fix: RUN falls only when Q agrees with one raised side and the other
   side's gate output is still high (Q, SET and CLEAR_B, or Q_B, CLEAR and
   SET_B).

Thresholds of the two comparators 13 mV apart
   Cause: in the 33 ms idle the four INN fingers leak PAIR_N about 0.1 V
   below PAIR_P through the cascodes, so every decision starts with the
   INN side ahead. The max comparator read 52.8 mV and the min comparator
   39.5 mV at tt.
   Fix: PAIR_P and PAIR_N get reset pfets of their own. The two
   comparators now read 47.6 and 50.8 mV at tt.

Idle state after a short gap
   Cause: after a decision TAIL recovers through subthreshold leakage
   alone, from 0.4 V to 0.65 V in 10 us and to its operating point of
   0.83 V only after about 10 ms, and the kick of the next decision grows
   with it. Decisions 10 us apart gave thresholds up to 6 mV from those of
   a sensor frame.
   Fix: the offset bench idles a whole 30 fps frame between decisions.
   ``tests/idle.test`` shows the idle nodes within 5 mV of the operating
   point one frame after a decision, and far from it 10 us after.

Decisions that seemed to remember the previous frame
   Cause: the time step, not a node of the comparator. Under mismatch at
   ff_hot the block deck ``benches/threshold.sp``, paced at 20 MHz from 8.9
   to 9.8 us, put set and release thresholds more than 2 mV apart in 13 of
   the 48 comparators of 24 samples, up to 20.8 mV. A scratch deck of one
   of those draws, stepped at about 1 ns through each decision, printed
   every internal node of the min comparator as COMPARE rose. After a
   decision at 120 mV and after one 2 mV past the set threshold the nodes
   agreed to 0.1 mV, except those that Q sets (DONE_S1, DONE_C1, STACK_Q,
   STACK_Q_B) and TAIL, which starts 15.6 mV higher after a Q of 1 (0.752
   against 0.736 V). Two frames with the same history and the same start
   state then gave opposite flags at 55 mV. In the flipped one the steps
   grew to 66 ns once the pace window closed at 9.8 us, and across one such
   step before COMPARE fell the latch settled on the other side and the
   output latch followed. Three circuit changes tried on that deck did not
   remove the spread: a latch that holds RUN low until CLK falls, output
   NANDs gated by RUN, and cascode gates cross-coupled to the latch nodes.
   Nor did 10 pF on VBN. Steps of 5 to 7 ns also showed a marginal decision
   tip one way and reverse 85 ns later, which at steps of 2 ns at most it
   did not. With the pace window carried to 10.3 us at 20, 50 or 100 MHz
   under ``trtol=1``, which holds steps to 1 to 3 ns, the same 24 draws
   showed no difference beyond the bisection's 0.5 mV step in any of the
   48 comparators, and the three paces agreed within that step. These were
   scratch runs of the deck outside signoff, whose mismatch draws differ
   from those of signoff's own samples.
   Fix: the block deck paces the whole window through the fall of COMPARE,
   at 20 MHz under ``trtol=1``. The false-hot bench prints the worse
   comparator's set less release threshold of each sample, and the row
   ``threshold_memory`` holds it to 2 mV at ss_cold and ff_hot.

Comparator leakage
------------------

At tt one comparator idled at 59.3 pA in a transient of the schematic
comparator alone, 1 to 3 ms after a decision. Nearly all of it came from
minimum-length pfets that are off with VDD across them: the pfets of the SET
and CLEAR inverters and the two hold pfets of whichever output NAND is low.
The same run now gives 4.39 pA with Q at 0 or 1. The figures for each off
device below are single-device operating points at tt.

==============================  ===============  ==============
Devices off in the idle state   Before (pA)      After (pA)
==============================  ===============  ==============
SET and CLEAR inverter pfets    14.5 each        1.15 each
Hold pfets of the low NAND      14.5 each        0.41 each
Rest of the comparator          about 1.3        about 1.3
Whole comparator                59.3             4.39
==============================  ===============  ==============

With the memories' gates cut as well (see "Idle leakage of the local
gates"), the pixel idles at 10.7 pA at tt and a frame costs 19.0 pJ at
15 fps (``signoff sim`` of the energy bench at tt, extracted leaves).
With both comparators drawn this way and the old memories the pixel idled at 67.2 pA at tt and
a frame costs 25.8 pJ at 15 fps and 22.0 pJ at 30 fps (``signoff sim
signoff/begzone.toml energy --corner tt``, extracted leaves), against
177.0 pA and 39.2 pJ before. The comparators take about 8.8 pA of that,
and the two memories nearly all of the rest. The offset bench on the
extracted leaves (``signoff sim signoff/begzone.toml offset --corner C
--samples 0``) gives the figures below, where direction 1 is the max
comparator and -1 the min comparator.

=========  =========  ==============  ===============  ===========
Corner     Direction  Threshold (mV)  Hysteresis (mV)  Decision (ns)
=========  =========  ==============  ===============  ===========
tt         1          47.80           0.21             299.4
tt         -1         53.22           0.03             305.9
ss_cold    1          44.81           0.00             297.8
ss_cold    -1         50.93           0.10             307.0
ff_hot     1          54.13           0.17             315.6
ff_hot     -1         58.77           0.37             326.4
=========  =========  ==============  ===============  ===========

With the bounds near either end of the window the thresholds span 47.6 to
53.8 mV at tt, 44.4 to 51.2 mV at ss_cold and 53.7 to 59.5 mV at ff_hot.
Over 30 mismatch samples at ss_cold the mean +/- 3 sigma spans 34.2 to
62.5 mV (the same bench with its samples).

Long inverter pfets too weak at ss_cold
   Cause: a scratch deck of one inverter at ss_cold, 2 fF of load and its
   input ramped down in 200 ns, crossed mid-rail at an input of 0.740 V with
   minimum devices, but at 0.604 V with a 1.0/0.5 um pfet and at 0.601 V
   with a 2.0/0.5 um pfet. Narrow pfets in the kit carry more current for
   each um of width. At L = 0.5 um, ss, 0 C and 1.0 V on the gate, W = 0.42
   um gives 241 nA and W = 2.0 um only 360 nA, so a wider long pfet does
   not bring the trip point back. Two minimum pfets in series leaked 2.9 pA
   and crossed at 0.697 V.
   Fix: the inverters keep their minimum devices and draw from
   VDD_SWITCHED, which an hvt pfet (0.84/0.15 um) with its gate on CLK_B
   connects to VDD only while CLK is high. In idle both latch nodes are at
   VDD, so SET and CLEAR are held low by their nfets as before. The same
   deck crosses at 0.734 V (0.760 V against 0.764 V at DC), and each
   inverter leaks 1.15 pA at tt. That floor is set by the inverter pfet
   itself and is the same with any of the switches tried. In a scratch
   deck of the comparator alone at ss_cold, SET rises 182.5 ns after CLK
   against 182.0 ns before, and the extra gate on CLK_B delays CLK_D by
   21 ps (4.586 against 4.565 ns).

hvt pfets near L = 0.5 um at ss
   Cause: an hvt pfet at L = 0.15 um leaks 2.25 pA at tt, so the low NAND's
   two hold pfets would still take 4.5 pA, and longer hvt devices were
   tried. In the kit's continuous models at ss and 0 C, pfet_01v8_hvt at
   W = 0.42 um and L = 0.5 um conducts 56.6 uA with 1.62 V on the gate,
   against 19.5 uA at L = 0.35 um and 8.7 uA at L = 0.55 um, and leaks 71 nA
   when off (single-device operating points). L = 0.45 um is off in the
   same way.
   Fix: the hold pfets are pfet_01v8 at L = 0.5 um, which leaks 0.41 pA at
   tt, less than hvt at L = 0.55 um (0.63 pA). They are driven full swing,
   and Q settles 1.7 ns after SET at ss_cold (comparator alone). No device
   in the comparator uses an hvt pfet between L = 0.45 and 0.5 um.

Switched supply beside LATCH_P
   Cause: the first drawn VDD_SWITCHED track ran on metal2 just above the
   pull-up row and coupled 0.147 fF to LATCH_P, through that node's
   crossing, against 0.100 fF to LATCH_N. The latch nodes extracted 3.194
   and 3.155 fF, against 3.141 and 3.111 fF before the change (``signoff
   run signoff/comparator.toml --only pex``).
   Fix: the track runs over the VDD rail at 14.6 um. The latch nodes now
   extract 3.149 and 3.118 fF and PAIR_P and PAIR_N 8.745 and 8.753 fF. The
   track also screens both latch nodes from Q and Q_B, whose coupling to
   them fell from up to 0.026 fF to 0.002 fF.

Margins of the drawn pair
-------------------------

These notes come from the offset bench on the extracted leaves
(``signoff sim signoff/begzone.toml offset``), and from the same bench on
scratch copies of the extracted comparator's netlist in which chosen wiring
capacitors were changed or removed. Unless a note says otherwise the runs
are at ff_hot with the bounds at level 0.35, where the max comparator
(direction 1) and the min comparator (direction -1) read 54.4 and 58.5 mV
drawn, and 52.9 and 54.4 mV with the comparator's schematic in place of its
layout.

Input coupling was not the cause
   The first plan was to give INP the same wiring coupling onto PAIR_P and
   TAIL as INN has onto PAIR_N and TAIL (0.37 fF each against 0.09 fF).
   Raising INP's two couplings to INN's read 55.4 and 59.8 mV, and
   lowering INN's to INP's read 55.5 and 59.6 mV, so neither brought the
   min comparator down. Removing every wiring capacitor of the comparator
   read 52.9 and 54.4 mV, exactly the schematic's figures. Removing only
   those on PAIR_P, PAIR_N and TAIL read 53.8 and 56.4 mV, only those on the
   latch and drain nodes 54.3 and 60.2 mV, and only those on the logic
   54.4 and 58.5 mV. A second scratch pixel with one comparator drawn and the
   other schematic showed that the min comparator's own drawing lifts it,
   not the max comparator's.
   The two comparators are one cell, but the max comparator has the
   floating bound on its four-finger side and the min comparator on its
   one-finger side. When TAIL falls at the start of a decision the bound's
   gates dump their channel charge onto it, which lowers the max
   comparator's threshold about four times as much as it raises the min
   comparator's. The drawn pair's wiring (about 8.7 fF on each pair node
   and 10.6 fF on TAIL) slowed the integration from 190 to 320 ns, and the
   kick grew with it. At ss with the capacitors low the max comparator
   read 2 mV below ss_cold (``runs/crossed.txt`` of the earlier version),
   as a kick on a smaller bound would.

Pair tracks spread apart
   Cause: PAIR_N, TAIL and PAIR_P were redrawn 1 um apart with no shields
   (layout only, tail at twice the current). The pair nodes' coupling to
   TAIL fell only from 3.7 and 3.9 fF to 3.5 and 3.7 fF, because most of it
   is between the fingers' source and drain columns, and PAIR_P's coupling
   to VSS rose 0.65 fF above PAIR_N's. The comparators read 57.3 and 59.3 mV.
   Fix: not kept. The tracks stay at their minimum pitch with their shields.

Tail current
   Cause: with the kick set by how long the integration takes, the tail
   current sets the split between the two comparators. At ff_hot and
   ss_cold (level 0.35) the max and min comparators read

   ==========  =================  ==================  ============
   Tail (nA)   ff_hot (mV)        ss_cold (mV)        Decision (ns)
   ==========  =================  ==================  ============
   150         54.4 and 58.5      45.0 and 50.3       290 to 327
   300         56.4 and 58.5      47.6 and 51.5       182 to 204
   450         57.7 and 58.7      50.2 and 51.3       139 to 158
   600         58.4 and 58.6      52.0 and 50.4       124 to 142
   ==========  =================  ==================  ============

   The 450 and 600 nA rows are from the extracted netlist with the tail
   mirror's width edited. More current also raises the cold end, where the
   pair leaves weak inversion first, so the spread over temperature
   narrows as well.
   Fix: the tail mirror is 1.26 um wide, three times the bench's reference,
   about 450 nA. It runs only until RUN falls, so its energy is about
   0.1 pJ a comparator and frame.

Centring
   With the faster tail every threshold moved up about 3 mV. A cell-level
   balance of the pair nodes' fixed loads was tried on the netlist
   (PAIR_P's 0.47 fF of extra coupling to VSS removed): both comparators
   fell 1.2 to 1.6 mV together, so it centres but does not narrow the band.
   Fix: the INP finger is 2.0 um wide against 1.8 um for each INN finger,
   which moves every threshold down 3.6 mV at ff_hot and 4.5 mV at ss_cold.
   The offset bench on the extracted leaves then reads 45.7 to 48.1 mV at
   ss_cold, 48.2 to 50.5 mV at tt and 53.5 to 56.2 mV at ff_hot over the
   three bound levels, 56.7 mV for the min comparator at fs, 1.98 V, 70 C
   with the bounds near the bottom, and 43.8 mV for the max comparator at
   ss, 1.62 V, 0 C with the capacitors low. With the final offset bench,
   ``make crossed`` reads 42.7 mV at worst, for the max comparator at fs,
   1.62 V, 0 C with the bounds near the bottom, where the min comparator
   also takes its longest decision, 349 ns (``runs/crossed.txt``).
   ``runs/pair_match.txt`` has the locked corners at every bound level.

Drawn comparator against its schematic
   ``make pair-match`` runs the offset bench at tt, ss_cold and ff_hot at
   the three bound levels, once on the extracted leaves and once with the
   comparator's schematic in their place (``runs/pair_match.txt``). With
   the faster tail and the wider INP finger the drawn max comparator reads
   -2.4 to +1.6 mV from its schematic, and the drawn min comparator 3.2 to
   4.7 mV above it, against the 1 mV asked of the pair. The schematic
   decides in 97 to 119 ns and the drawn comparator in 137 to 177 ns. The
   min comparator has V_P on its four-finger side. A likely cause, not
   isolated by any run, is that V_P is kicked at the start of a decision
   and recovers through the follower within a few tens of ns, so the
   slower the decision, the less of that kick the min comparator sees. The
   three attempts above (equal input coupling, spread tracks, a faster
   tail) did not close the difference, and it stands in
   ``signoff/pending``. Every threshold of the drawn leaves lands within 42
   to 58 mV all the same, because the centring was made on the drawn
   comparator.

Offset bench
------------

Steps too long during a decision
   Cause: between breakpoints ngspice took steps of up to 25 ns in the
   slow part of a decision, and a threshold then moved by up to 4 mV
   against a run with a 5 ns maximum step.
   Fix: a 5 MHz current into a bench capacitor, on only from 8.9 to
   10.6 us of each frame, holds the steps to about 10 ns. XSPICE events
   every 4 ns did the same but upset the latch's Newton solution, which
   flipped in one step.

Control-section names
   Cause: ``let q = a > b`` writes ``a`` to a file named ``b``, since ``>``
   redirects in ngspice's control language, and a ``let`` vector named
   like a circuit node (``level``, ``frame_time``) took the node's whole
   waveform.
   Fix: comparisons use ``gt``, and the condition nodes have names of
   their own (``BOUND_LEVEL``, ``FRAME_PERIOD``).

Bounds left far from V_P
   Cause: at ss_cold six writing frames left VMAX 47 mV below V_P, above
   the threshold, so a frame at the writing level already flagged and the
   search found no bracket.
   Fix: twelve writing frames, and every test level is set from the
   difference that the writing frames leave.

Brackets spoilt by the first search frame
   Cause: with the bisection kept in target differences, the first frame
   after only four writing frames landed 87 mV short of its target at
   ss_cold, still counted as a test, and left a bracket that held no
   threshold. The timed decision 5 mV past it then never flipped.
   Fix: each bracket is kept in measured differences, a test counts only
   when it lands inside its bracket, and each test frame corrects the next
   frame's level by how far it missed. Test levels now land within 0.2 mV
   of their targets after the first frame.

Search time
   Cause: the set and release searches ran one after the other, each test
   from the wrong prior state of Q needed a preset frame, and twelve frames
   wrote the bounds. A run took 35 frames, about 80 s alone and 104 s on
   average in CI's parallel run.
   Fix: the two searches interleave, each frame testing whichever threshold
   the present state of Q allows, and four writing frames suffice once the
   level correction above is in place. A run takes 17 to 22 frames, about
   50 s alone (``signoff sim`` at tt, extracted leaves).

CI over 30 minutes
   Cause: one clean-clone run of ``make check`` took 1957 s. The flow and
   the dark frame ran one after the other before ``signoff run``, while
   most cores were idle, the dark frame then ran again as the dark bench,
   and the model bench ran its two frame-bench runs and its whole-cell run
   in turn.
   Fix: ``make check`` leaves the flow and the dark frame to their benches
   inside ``signoff run``, and the model bench runs those three simulations
   side by side. The next clean-clone run took 1725 s.

CI over 25 minutes
   Cause: the repaced block deck, offset bench and cell bench took the
   clean-clone ``make check`` to 1552 s, of which the four drawn
   configurations, run one after another once ``signoff/begzone.toml`` had
   ended, took about 4 minutes of wall time for under 25 minutes of CPU.
   Fix: they run beside ``signoff/begzone.toml``, whose cores are idle in
   its last minutes, and print their logs once it ends. The next two
   clean-clone runs took 1467 and 1463 s.

Time step during a decision
   Cause: the two-comparator block deck (``benches/threshold.sp``) at
   ff_hot gave thresholds that moved by up to 2.5 mV between a 5 MHz and a
   20 MHz pacing current, and showed up to 2.5 mV of hysteresis at 5 MHz,
   while 20 and 50 MHz agreed to the bisection's step and showed none.
   Attempts on the frame bench: a 20 MHz pace with the XSPICE frame pulses
   made decisions at ff_hot depend on the frames before them (a test 5 mV
   past the set threshold did not flip after three tests near it), and
   plain pulse sources in place of the XSPICE pulses made test levels land
   up to 36 mV from their targets.
   Fix: the block deck uses a 20 MHz pace from 8.9 to 9.8 us. The frame
   bench keeps the 5 MHz pace and its XSPICE frame pulses, whose results
   are consistent frame to frame.

Pace of the offset bench
   Cause: the frame bench paced its steps with a 10 uA current at 5 MHz
   under ngspice's default truncation tolerance, which left steps of about
   10 ns through a decision. At ff_hot with the bounds near the bottom of
   the window its min comparator read 59.84 mV against 59.34 mV with a
   100 MHz pace, and its seven bisection steps left a bracket of 0.43 mV,
   as wide as the agreement asked of it.
   Fix: the pace is a 0.3 V swing on the bench capacitor under
   ``trtol=1``, still at 5 MHz, and the bisection took eight steps
   (0.21 mV). Every threshold without mismatch, at tt, ss_cold and ff_hot,
   in both directions and at the three bound levels, agrees within 0.27 mV
   with the same run paced at 50 MHz (``signoff sim signoff/begzone.toml
   offset --corner tt,ss_cold,ff_hot --samples 0 --at pace=5e6,5e7``,
   extracted leaves). A run takes 50 to 120 s of one core, against 160 to
   410 s at 50 MHz.

Repeatability of the frame bench at ff_hot
   Cause: the bisection's last bracket, not ngspice. The case's decks at 5
   and at 50 MHz, each run twice through ``signoff sim``, gave the same log
   to the byte, before the fix and after it. The bench gives the middle of its last bracket, and for
   the set threshold at ff_hot that bracket ended 0.21 to 0.53 mV wide, and
   1.86 mV with the bounds at 0.35 V, where eight halvings of 25 to 80 mV
   promise 0.21 mV. The first search frame landed about 15 mV above its
   target, because the difference left by the writing frames was read at
   the last compare edge, before that frame's update moved the bound. Later
   tests landed about 0.15 mV short, which is the bound's drift over one
   frame at ff_hot. Now and then a test landed 0.6 to 1.4 mV off, and the
   next one missed by as much the other way. In the one such frame that was
   traced, the photodiode stood 1.75 mV above VRST as PD_RESET fell,
   against 0.47 mV below it in the other frames, so the steps through that
   fall set the reset level. Each of these tests cut its bracket by less
   than half, and a narrow bracket missed twice was not cut at all. Two
   runs whose tests land differently, as they do at two paces, then put the
   same threshold anywhere in a bracket of about 0.5 mV. With the max
   comparator and the bounds near the bottom of the window (``signoff sim
   signoff/begzone.toml offset --corner ff_hot --samples 0 --at direction=1
   --at level=0.15 --at pace=5e6,5e7``, extracted leaves) the set threshold
   read 54.92 mV at 5 MHz and 54.84 mV at 50 MHz, and 54.69 to 55.01 mV at
   4, 4.5, 5.5 and 6 MHz, while every one of those brackets held one
   threshold near 54.94 mV. The 0.74 and 0.6 mV recorded for this case
   earlier were not seen again, on this version or on the two versions
   before the memory's update dummy, which read 54.83 to 55.10 mV at both
   paces.
   First attempt: the difference left by the writing frames is taken
   against the bound where the writing run stops, after its last update,
   and every frame adds the bound's drift to its level, averaged since the
   first search frame. A bisection ends once its bracket is narrower than
   0.25 mV, or after ten tests. The pace also ran from 0.8 to 1.3 us, over
   the fall of PD_RESET and the follower's start. Most tests landed within
   0.05 mV of their targets, the case read 55.03 and 55.02 mV at 5 and 50
   MHz, and the two paces agreed within 0.20 mV in both directions at the
   three bound levels. But the extra pace cost 11 % more CPU time a frame,
   and at 4.5 MHz a test still landed 2.5 mV off with the photodiode 2.1 mV
   above VRST as PD_RESET fell, so a finer step there does not remove the
   reset's error.
   Fix: the same changes without the pace over the reset. A
   test that lands far off costs one or two more tests, and since each
   bracket is kept in measured differences it does not move the result. A
   threshold is found within 0.13 mV of the comparator's own, so two runs
   can differ by up to 0.25 mV. The table gives the same command at ff_hot
   for both directions and the three bound levels, on the extracted leaves
   with the comparator of the previous version (tail at 150 nA), against the
   previous bench at 5 MHz.

   =========  =====  ===============  ===============  ==================
   Direction  Level  Set, 5 / 50 MHz  Release, 5 / 50  Previous bench,
                     (mV)             MHz (mV)         set / release (mV)
   =========  =====  ===============  ===============  ==================
   1          0.15   54.84 / 55.05    54.92 / 54.95    54.92 / 54.98
   1          0.35   54.19 / 54.35    54.25 / 54.30    54.32 / 54.37
   1          0.55   53.70 / 53.66    53.60 / 53.66    53.51 / 53.47
   -1         0.15   59.29 / 59.29    59.32 / 59.33    59.57 / 59.42
   -1         0.35   58.46 / 58.46    58.38 / 58.39    58.47 / 58.40
   -1         0.55   57.56 / 57.70    57.71 / 57.68    57.62 / 57.71
   =========  =====  ===============  ===============  ==================

   The two paces agree within 0.21 mV, the case run again gives the same
   logs, and it read 54.85 to 54.89 mV at 4, 4.5, 5.5 and 6 MHz. No
   threshold moved by more than 0.29 mV from the previous bench. The
   largest move is the min comparator's set threshold with the bounds low,
   where the previous bench's last bracket was 0.44 mV wide and held the
   threshold near its lower end, at about 59.39 mV. At tt and ss_cold with
   the bounds at 0.35 V no threshold moved by more than 0.19 mV. A run
   takes as long a frame as before, about 6 s of one core, and 17 to 24
   search frames, 198 over the ten 5 MHz runs above against 196 with the
   previous bench. A run needs more frames when release tests keep clearing
   Q, since each then needs a preset.

Memory
------

Update injection read at the wrong moment
   Cause: the alpha bench read C1 after SAMPLE fell. C1 then also carries
   the outer switch's channel charge, which the outer switch takes back
   when it closes for the update, and VMAX was still recovering from the
   comparator's kick. Runs with ideal switches put 0.25 mV of the 1.82 mV
   at ff_hot on the inner switch, 0.9 mV on the outer switch and 0.6 mV on
   the kick.
   Fix: the bench reads C1 while SAMPLE is still high, so injection over
   alpha is the bound's steady error against V_P.

Hold bench on the extracted memory
   Cause: the hold bench read the inner switch's junction currents by
   device name, and the extracted memory renames its devices.
   Fix: the bench reads them from replicas of the schematic's inner
   switch (same W, L, area and perimeter) whose drain follows the bound.

Idle leakage of the local gates
   Cause: while the memory idles (SAMPLE 0, UPDATE 0, HOLD 1) the pfets of
   the HOLD and OUTER inverters are off at full VDD. At minimum length each
   leaks about 14.5 pA at tt, and a transient of the extracted memory alone
   at tt idled at 29.2 pA, a sixth of the pixel's 177 pA.
   Fix: those two pfets are pfet_01v8 at L = 0.5 um (0.41 pA each), and the
   other pfets of the inverters and the NOR, which are on while the memory
   idles, are pfet_01v8_hvt at minimum size, which the generator draws in
   the same footprint. The nfets stay at minimum size, since each leaks
   about 0.04 pA. The same transient now idles at 0.97 pA, and the energy
   bench at tt (extracted leaves) reads 120.6 pA for the pixel and 33.3 pJ
   a frame at 15 fps. At ss_cold every local gate switches within 1 ns of
   its input (same transient), against edges at least 0.5 us apart.

Bound pulled down at every update
   Cause: a bound written 300 mV above the sample moved -1.25 mV beyond
   alpha times its distance at ss, 1.62 V, 0 C with passives low, and
   -0.94 mV at tt (alpha bench, extracted leaves, after the gates above had
   slowed UPDATE_B). At high levels the inner pfet carries the switch, and
   UPDATE_B is the last edge as it opens. What UPDATE_B couples onto MID
   before the pfet turns on is shared with the bound, but what it couples
   after the pfet cuts off stays on C1, so the bound loses charge at every
   update. Ideal inner switches still left -0.9 mV, so the rest comes from
   V_P's fall coupling onto C1 and from MID swinging to VMID when HOLD
   rises. A linear 0.2 fF from UPDATE_B to MID moved the injection by
   -0.62 mV and the same onto BOUND by +0.46 mV (scratch runs of the alpha
   deck on the extracted memory).
   Fix: a dummy pfet_01v8_lvt (W 0.42 um, L 0.5 um) with its source and
   drain on BOUND is gated by UPDATE_B with the inner pfet. It opens at the
   same gate level as the inner pfet and returns its channel charge to the
   bound alone, and its charge follows the level just as the inner pfet's
   does. An nfet_g5v0d10v5 of the same size with its gate at VSS balances
   the dummy's p+ junctions. Gated by UPDATE_B or UPDATE instead, that nfet
   moved every figure by about +0.56 or -0.5 mV. Edge order alone (inner
   pfet first, then the nfet, then the outer half) gained about 0.2 mV.

Dummy wiring next to UPDATE_B
   Cause: the first drawn dummy reached BOUND over a metal2 jumper beside
   the UPDATE_B track above the p row and coupled 0.48 fF from UPDATE_B onto
   BOUND, against 0.06 fF before. The injection then read +0.40 to
   +1.49 mV (alpha bench, extracted leaves, tt, ss_cold and ff_hot).
   Fix: UPDATE_B runs between the rows at y = 7.0 um and the UPDATE inverter
   sits 0.6 um further left. The p dummy is joined to the inner p drain over
   the inner gate pad, and the n dummy to the inner n drain on a metal2
   jumper below the n row. UPDATE_B now couples 0.23 fF onto BOUND and
   0.24 fF onto MID.

Junction balance of the extracted dummy
   Cause: Magic's netlist gives a device whose source and drain share a net
   that whole net's diffusion again as its source area (the dummy pfet
   extracts with as 0.5985 and ps 5.37, three diffusions). With both dummy
   p+ sides drawn 0.475 um long like the inner drain, the drawn junctions on
   BOUND netted 0.5 fA and the extracted ones 3.0 fA at ff_hot (single
   operating points of the kit devices), and the hold bench drifted
   10.7 to 12.2 mV at ff_hot (extracted leaves).
   Fix: the dummy's p+ sides are 0.445 um long (ad 0.1869, pd 1.73), which
   nets -0.5 to -1.2 fA drawn and +0.6 to +1.3 fA extracted over bounds
   from 0.55 to 1.3 V. The hold bench at ff_hot then drifted 2.8 mV (VMAX)
   and 4.1 mV (VMIN), with a spread figure of 8.8 and 10.3 mV. The next
   note balances the dummies against the extracted netlist instead.

Bound drift after the dummies
   Cause: with the p dummy's sides at 0.445 um both held bounds rose over
   the 1.1 s hold at ff_hot, VMAX by 2.80 mV and VMIN by 4.11 mV, with
   spread figures of 8.78 and 10.30 mV (``signoff sim signoff/begzone.toml
   hold --corner ff_hot --samples 0``, extracted leaves). Each dummy
   extracts with one side as its drain and all of BOUND's diffusion of its
   type as its source, so the extracted BOUND carried 0.960 um2 of p+ with
   8.77 um of perimeter against 0.609 um2 and 7.10 um of n+. At DC these
   junctions put 0.78 fA onto VMAX and 1.17 fA onto VMIN (the extracted
   memory alone in its hold state at ff_hot, bound held by a source).
   Fix: the p dummy's sides are 0.43 um long (ad 0.1806, pd 1.70). The n
   dummy keeps the generator's size, and the inner switch is unchanged, so
   the bench's replicas still copy it. At DC the extracted junctions now
   take 0.31 fA off VMAX and put 0.08 fA onto VMIN. The same hold command
   now reads a fall of 1.15 mV for VMAX and a rise of 0.09 mV for VMIN, with
   spread figures of 7.10 and 6.26 mV. The hold bench on the extracted
   pixel (``signoff sim signoff/begzone_pixel.toml hold --corner ff_hot
   --samples 0``) reads 1.14 and 0.09 mV, with spread figures of 7.09 and
   6.26 mV. The alpha bench at tt, ss_cold and ff_hot reads an injection of
   -0.54 to -0.28 mV and alpha of 0.390 to 0.401 on the extracted leaves,
   and -0.61 to -0.29 mV and 0.390 to 0.402 on the extracted pixel, as
   before. ``signoff run signoff/sc_memory.toml`` passes DRC, LVS and its
   alpha row.

Rebalance misread on the leaves
   Cause: the first rebalance drew the p dummy's sides 0.44 um long and the
   n dummy's 0.295 um, which at DC takes 0.23 fA off VMAX and puts 0.17 fA
   onto VMIN. The hold bench on the extracted leaves still read falls of
   3.31 mV (VMAX) and 1.09 mV (VMIN), with a spread figure of 9.26 mV. In a
   0.12 s copy of that run, with 0 V sources at the bound pins of the
   memory and the comparator, the currents of the memory's MIM and wire
   capacitors and of its junctions on BOUND differed from the current at
   its pin by 0.58 fA, so the solution itself broke the bound's charge
   balance. The same run with each dummy's drain and source split by 0 V
   sources read a fall of 0.83 mV and a rise of 0.41 mV, and so did the
   extracted pixel (0.82 and 0.40 mV). With the KLU solver the bound fell
   between frames at 4.36 mV/s, against 3.72 mV/s with Sparse and 1.47 mV/s
   in the split run.
   Fix: the drawing of the previous note, which balances within 0.3 mV of
   this one. Its reading on the leaves agrees with the split run within
   0.03 mV (1.12 and 0.11 mV).

Pivot threshold of the hold bench
   Cause: in the 0.12 s copy of the hold run above, a pivot threshold
   (``pivrel``) of 0.1 to 1, or ``abstol`` of 1e-18, brought the rate
   between frames to 1.50 mV/s, near the split run's 1.47 mV/s, while
   ``abstol`` of 1e-17 or 1e-19, ``reltol`` of 1e-5, gear integration,
   ``bypass=0`` and a maximum step of 0.2 ms left it between 3.67 and
   3.72 mV/s. In the whole hold bench the drawing of 0.44 and 0.295 um
   still read a fall of 3.31 mV for VMAX with ``pivrel=0.1`` and 3.35 mV
   with ``abstol`` of 1e-18.
   Fix: none kept. The bench keeps its options, and the drawing was changed
   as above.

Dummy jumper on the pixel's V_P
   Cause: the first n dummy jumper landed on the memory's right edge. In
   the pixel the min memory is mirrored, and there the jumper's via met the
   V_P metal2 that runs to the comparators. The pixel's LVS found VMIN
   joined to V_P, and the alpha bench on the extracted pixel read 208 mV.
   Fix: the jumper lands on the inner n drain 0.8 um right of the column,
   clear of the pixel's V_P and bound wires.

Layout
------

Leaves drawn in batch Magic
   Cause: in ``magic -dnull`` the box stayed in the previous cell after
   ``load``, so no device was placed, and Magic exits 0 when a script
   stops.
   Fix: the scripts set the box with ``box values`` after each ``load``,
   and make deletes the GDS first and fails when none is written.

Memory wiring on the bound
   Cause: the first drawn memory coupled TOP to BOUND by 1.7 fF through
   the buses, which stepped the bound by 2.5 mV whenever C1 sampled and
   tripled the hold drift, and its side lines put 0.2 fF from UPDATE_B and
   SAMPLE_B onto TOP and MID.
   Fix: metal4 strips tied to the bottom plates between each bus and the
   other capacitor, and the control lines moved 1.5 um away. Coupling is
   now under 0.03 fF.

MIM spacing
   Cause: DRC (capm.2b, capm.11) found TOP's metal3 via within 1.2 um of
   the capacitor bottom plates, and two generated contact strips too close
   at a tap ring's corner (mcon.2).
   Fix: the via was moved 1.5 um below the row, and the enable switch's
   ring keeps only its top strip.

Comparator wiring
   Cause: DRC found a metal2 notch where the Q riser met its via2 pad, metal3
   and metal4 width errors at the corners of 0.3 um wires, and a via stack
   0.32 um from the delay capacitor's bottom plate. Extraction also put
   0.4 fF more from TAIL on PAIR_N than on PAIR_P, because the last drain had
   no TAIL column beside it, and the delay capacitor next to PAIR_N's leg
   added 0.16 fF more.
   Fix: wider jogs and wires run half a width past each corner, a TAIL column
   beside the last drain, the capacitor moved beside the output latch and
   VSS metal4 shields beside the PAIR legs. PAIR_P and PAIR_N now extract
   8.745 and 8.752 fF, and the two latch nodes within 0.03 fF.

Pixel wiring
   Cause: on the first drawn pixel the update injection read -0.98 mV at
   ss_cold (alpha bench, extracted pixel), about 0.2 mV more than with the
   estimated wire loads. V_P falls by about 0.7 V once BUFFER_ON falls,
   before the update, and its route ran 2.5 um from C1's top-plate bus and
   crossed TOP, which added 0.1 fF from V_P to C1.
   Fix: V_P runs 5 um below the bus and joins the two memories 1.2 um left of
   the sample gates, which brought ss_cold to -0.94 mV. The controls were
   also spread 1 um apart with VSS shields between them, which took the
   coupling from UPDATE to SAMPLE and to HOLD from 2.8 to 0.24 fF and left
   the injection as it was.

Known weak points
-----------------

Threshold margin after extraction
   The drawn comparator reads about 5 mV higher for the min comparator than
   its schematic, at every corner, while the max comparator moves by under
   1 mV. The pair's own wiring couples INN to PAIR_N and TAIL about four
   times as much as INP (0.37 against 0.09 fF to each), in proportion to
   the four INN gate contacts against one INP contact, and a run with the
   extracted capacitors removed gave back the schematic's threshold. The
   min comparator reads 58.4 mV at ff_hot on the extracted pixel and about
   59.5 mV with the bounds near the bottom of the window on the extracted
   leaves, inside the 60 mV limit but above the 58 mV design target. Both
   design-target rows stand in ``signoff/pending``.

Update injection and the dummy's junctions
   The update injection reads -0.54 to -0.28 mV at the locked corners
   (alpha bench, extracted leaves), -0.57 to -0.43 mV at ss_cold on the
   extracted pixel, and -0.65 mV at worst at the crossed corners
   (``make crossed``, ss, 1.62 V, 0 C with passives low). Every figure is
   negative, since V_P's fall after BUFFER_ON and HOLD's swing of MID still
   pull the bound down. BOUND now carries three n+ and three p+ diffusions
   of about 16 fA each at 70 C. One diffusion 10 % off moves the bound as
   before, but the whole p+ or n+ set 10 % off would leave about 5 fA, which
   is about 18 mV over 1.1 s at ff_hot.

Drawn junction balance
   The drawing balances the junctions on BOUND as Magic extracts them,
   which counts the inner drains and one side of each dummy twice. As
   drawn, and as the schematic carries them, the n+ diffusions outweigh
   the p+ ones by about 1.3 fA at VMIN and 1.7 fA at VMAX (single operating
   points of the kit devices at ff_hot). The hold bench on the schematic
   reads falls of 5.45 mV (VMIN) and 6.88 mV (VMAX), with spread figures of
   12.3 and 13.5 mV, over the 12 mV of hold_drift_spread (``signoff sim
   signoff/begzone.toml hold --corner ff_hot --samples 0 --schematic``).
   If silicon follows the drawing, the bound drifts down at about that
   rate. Balancing both views at once would need the inner p+ drain near
   the generator's size, as the planted fault plain_inner_drain draws it,
   and dummy p+ sides about 0.55 um long, so that the dummies carry the
   balance of the inner switch too.

Resolution of the hold bench
   The hold bench resolves the net current on a bound to about 0.7 fA,
   about 2.5 mV over the hold. For some extracted netlists the solution
   loses that much of the bound's charge balance (see "Rebalance misread on
   the leaves"). A reading can be checked by splitting each dummy's drain
   and source with 0 V sources in a copy of the run's cells. For the
   present memory the two agree within 0.03 mV on the leaves, and the
   extracted pixel reads the same as the leaves.
