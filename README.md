# begzone

begzone is a pixel-level adaptive background-subtraction cell for an always-on
SKY130 motion-trigger image sensor. Once a frame a pulsed PMOS source follower
buffers the photodiode onto V_P. Two switched-capacitor running-average memories
hold an upper bound VMAX and a lower bound VMIN of V_P, and two StrongARM
comparators with a built-in threshold of about 50 mV flag the pixel hot when V_P
leaves the band. A SystemVerilog controller turns the flags and the speed codes
into the sample, compare and update pulses of the next frame.

```
                 +----------+  VP   +-----------------+ VMAX +-----------+
 PD (bench) ---->| frontend |--+--->| sc_memory (max) |----->| INN       |
 VRST, VBP ----->| RST SF   |  |    +-----------------+  VP->| INP  cmp  |--> Q_MAX
                 +----------+  |    +-----------------+ VMIN +-----------+
                               +--->| sc_memory (min) |----->| INP       |
                               |    +-----------------+  VP->| INN  cmp  |--> Q_MIN
                               +---------------------------->+-----------+
 controller: RESET_N, FRAME, CLK, LEARN, HOT_SPEED, COLD_SPEED, Q_MAX, Q_MIN
             -> PD_RESET, BUFFER_ON, SAMPLE, COMPARE, UPDATE_MAX, UPDATE_MIN, HOLD, BUSY, OVERRUN
```

Each update moves a bound by alpha = C1 / (C1 + C2) = 0.4 of its distance to
the sample. The controller updates a hot bound every n_H frames and a cold one
every n_C frames, as the technique of the journal paper "A 33 uW 64 x 64 Pixel
Vision Sensor Embedding Robust Dynamic Background Subtraction for Event
Detection and Scene Interpretation" (IEEE JSSC, 2013), Sections III and IV,
describes.

## Results

The figures below are from CI's `signoff run` on a clean clone of the
version before the pixel layout, at the corners that each row names (tt:
1.8 V and 27 C; ss_cold: ss, 1.62 V, 0 C, passives high; ff_hot: ff, 1.98 V,
70 C, passives low). The three leaves are drawn, and every figure is from
their extracted layouts. In that run the wires between the leaves were still
estimated loads. No figure comes from a model.

| Row | Limit | Result | Status |
|---|---|---|---|
| alpha, 300 mV difference, both signs | 0.36 to 0.44 | 0.389 to 0.407 over the three corners | met |
| Bound drift, 1.1 s hold at ff_hot | 12 mV at most | 1.32 mV (VMAX near the top, VMIN near the bottom) | met |
| C1 error 8 us after buffer on, 500 mV span, ss_cold | 2 mV at most | 0.002 mV | met |
| Follower current while on | 1 uA at most | 0.806 to 0.817 uA | met |
| Comparator threshold, no mismatch | 40 to 60 mV | 45.0 to 58.9 mV over the three corners, both comparators | met |
| Threshold mean +/- 3 sigma, 30 samples, ss_cold | 25 to 75 mV | 33.1 to 62.9 mV over both comparators | met |
| Whole cell at tt: false flags in 20 steady frames | 0 | 0 | met |
| Whole cell at tt: frames flagged after a 300 mV step up / down | 1 to 10 | 4 / 4 | met |
| Whole cell at every corner, 1.62 V and 1.98 V | as above | 0 false flags and 4 frames to clear each way, at all six | met |
| Up and down clearing counts (stretch) | 1 frame at most | 0 at the three corners | met |
| Energy a frame at tt, 15 and 30 fps | 40 pJ at most | 39.1 pJ and 28.5 pJ | met |
| Model against transistors, frames to clear | 1 frame at most | the model is built, its model bench is not | open |
| Controller bench around the model, failures | 0 | 0 | met |
| Controller outputs unknown after reset | 0 | 0 | met |
| Controller after place and route: worst setup and hold slack at the slow and fast corners, 5 % derate | 0 ns at least | 0.113 ns (hold at the fast corner) | met |
| Controller after place and route: routing and antenna violations | 0 | 0 | met |

The project adds rows of its own from its design review:

| Row | Limit | Result | Status |
|---|---|---|---|
| Dark frame at ff_hot and 15 fps, PD at the read | 0.5 V at least | 0.522 V | met |
| Drift with one junction's current 10 % off, ff_hot | 12 mV at most | 7.6 mV | met |
| Bound move at an update with C1 equal to C2, beyond alpha times its distance to the sampled V_P | within 1 mV | -0.79 to -0.06 mV over the three corners | met |
| Step seen at V_P in the cell bench | 290 to 310 mV | 299.8 to 301.1 mV at every corner | met |
| Threshold with the bounds near the bottom and the top of the window | 40 to 60 mV | 44.2 to 59.7 mV over corners, levels and directions (59.7 mV for the min comparator at ff_hot with the bounds near the bottom) | met |
| Threshold hysteresis, set less release threshold | 2 mV at most | 0.08 to 0.41 mV | met |
| Decision from idle, 5 mV past either threshold | 500 ns at most | 286 to 317 ns | met |

The controller is placed and routed by the kit's stock OpenROAD flow for
sky130hd in about 2 minutes of one core, on a 67 um square die. The flow bench
times the routed controller at ss, 1.60 V, -40 C (slower than ss at 100 C in
this library) and ff, 1.95 V, -40 C, and reads the router's and the antenna
checker's reports. Its two rows above are from `signoff sim` of that bench on
this version, not yet from a CI run.

| Flow figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 100.01 ns | 99.99 ns |
| Worst hold slack | 0.609 ns | 0.113 ns |

The worst setup slack belongs to the 100 ns bound on RESET_N. The register
and port paths have about 395 ns to spare at 2 MHz.

Two planted faults are caught: one INN finger of the pair turned off (the
threshold falls under 40 mV) and UPDATE run beside BOUND in the memory's
layout (the update injection leaves its 1 mV window). A third, the reserved
HOT_SPEED code 3 decoded as the fastest rate, gives 360 failures in the
logic bench when its patch is applied to a copy by hand. No CI run has
checked it yet. The configurations of
the three drawn leaves (`signoff/frontend.toml`, `signoff/sc_memory.toml`,
`signoff/comparator.toml`) end SIGNOFF PASS: zero DRC errors, an LVS match
and their locked rows met on the extracted leaf.

The comparator decides once a frame from an idle state that it reaches only
after milliseconds, so the offset bench idles a whole 30 fps frame between
decisions and takes about a minute of one core a run. A whole-cell run of
68 frames takes about 4 minutes of one core. `make crossed` runs the leaves'
shortest benches at three crossed corners and writes `runs/crossed.txt`:
every row holds there except the max comparator's hysteresis at ff, 1.62 V
and 70 C (2.3 mV, schematic comparator), which stands on `signoff/pending`.
In the CI run on a clean clone of that version, `make check` took 1603 s of
wall time on 8 cores, most of it in the offset runs of the threshold rows.

The whole pixel is drawn as well, by `layout/begzone_pixel.tcl` from the
leaves' GDS (89.5 um by 47.5 um, pictured in `doc/plots/pixel_layout.png`).
The two memories share one VSS rail, the min memory mirrored below it, and
the comparators sit to their right, mirrored in the same way. Each bound runs
on metal4 down its memory's right edge into the channel between the memories
and the comparators, and reaches metal2 only beside its comparator's input,
between VSS shields. The control lines enter from the left edge between VSS
shields of their own. The pixel's wiring adds under 0.02 fF from COMPARE,
SAMPLE or either UPDATE onto a bound, against 0.05 fF from UPDATE within the
memory itself. The wire loads between the leaves in `spice/begzone_pixel.spice`,
which the models configuration simulates, are read from the pixel's
extraction. The pixel's own configuration `signoff/begzone_pixel.toml`
extracts it whole and ends SIGNOFF PASS:

| Row | Limit | Result on the extracted pixel |
|---|---|---|
| DRC, LVS | no error, a match | no error, 176 devices and 16 ports match |
| Comparator threshold, no mismatch | 40 to 60 mV | 44.6 to 58.7 mV over the three corners, both comparators |
| Bound move at an update with C1 equal to C2, beyond alpha times its distance to the sampled V_P | within 1 mV | -0.94 to -0.11 mV over the three corners |

Everything that is not met or not built yet stands in `signoff/pending` with
its reason.

## Commands

Run the whole cell at the typical corner and print its frame table:

    make sim

Run the real-number model over a 300 mV step up and down, a slow ramp and a
periodic pulse, and print each frame table with the frames to clear each
step:

    make model

Run the controller's logic bench (the test around the model and the reset
test) and fail on any failure or unknown output:

    make logic

Place and route the controller (results, reports and the GDS under
`build/flow/`):

    make flow

Build everything and run every check that CI runs:

    make check

`make check` netlists the schematics, draws the leaves and the pixel, builds
the controller, runs the Icarus tests, the logic bench, the model, the
synthesis check, the controller's flow, the tcltest tests and the dark-frame
run, and then `signoff run` on each configuration in `signoff/`. `make plots`
draws the datasheet's plots.
`make offset-200` records the 200-sample threshold run in
`runs/offset_200.txt` (about 8 CPU-hours), and `make crossed` the crossed
corners in `runs/crossed.txt`; CI runs neither.

## Model

The model in `model/` is a real-number SystemVerilog pixel driven by the
controller RTL itself, run in Icarus. Each update moves a bound by alpha of
its distance to the V_P held on C1 and adds the update injection. A bound
drifts at its own rate over the time that passes between events. Each
comparator decides as COMPARE rises, against its release threshold when its
Q is 1 and its set threshold otherwise. The max comparator flags when V_P
less VMAX exceeds its threshold, and the min comparator when VMIN less V_P
does.

You can give any parameter as a plusarg (`+alpha_max=0.38`) or in a file of
`name = value` lines named by `+parameters=FILE`, with `#` comments. A
plusarg wins over the file, and the first plusarg of a name wins over later
ones. An unknown name, a garbled value or a missing file stops the run.
With make, pass them in `MODEL_ARGS`.

| Parameter | Unit | Default | Meaning |
|---|---|---|---|
| `alpha_max`, `alpha_min` | | 0.40 | update fraction of each memory |
| `injection_max_mv`, `injection_min_mv` | mV | -0.4 | bound move at an update beyond alpha times its distance |
| `drift_max_mv_per_s`, `drift_min_mv_per_s` | mV/s | -1.2, 1.2 | drift of each held bound, with its sign |
| `set_max_mv`, `release_max_mv` | mV | 50.0, 49.8 | max comparator thresholds |
| `set_min_mv`, `release_min_mv` | mV | 50.0, 49.8 | min comparator thresholds |
| `noise_mv` | mV | 0 | sigma of the Gaussian noise drawn on V_P once a frame |
| `seed` | | 1 | seed of that noise |
| `fps` | 1/s | 30 | frame rate |
| `hot_speed`, `cold_speed` | | 0, 2 | HOT_SPEED and COLD_SPEED codes (n_H = 1, n_C = 16) |

The defaults are the measured figures of the results above. The hold bench
gives the drift as a magnitude, so both bounds drift toward the middle of
the band, which narrows it. With these defaults the model clears the
300 mV step in 4 frames each way, raises no flag on the 1 mV a frame ramp,
and flags each pulse after the first for 3 frames.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every row of the specification over corners and mismatch |
| xschem | netlists of the leaf schematics |
| Magic | drawn leaves and pixel, from one Tcl script each under `layout/` |
| KLayout Python module (`PYTHON_EXE`) | the pixel layout picture |
| ngspice 45 with XSPICE d_cosim | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller tests and the d_cosim image |
| Yosys with read_slang | synthesis check of the controller |
| OpenROAD and OpenROAD-flow-scripts (`/opt/orfs/flow`) | place and route of the controller, and its timing |
| KLayout | the flow's GDS merge |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| SKY130 (sky130A) under `PDK_ROOT` | device models, xschem symbols, standard cells |

`signoff` is the project's sign-off command. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `frontend`, `sc_memory`, `comparator` |
| `layout/` | Magic scripts that draw the leaves and the pixel |
| `spice/` | pixel top `begzone_pixel`, bench photodiode and bias |
| `benches/` | ngspice benches, the logic and flow benches and the frame measurements `frames.tcl` and `clearing.tcl` |
| `rtl/` | controller and its d_cosim wrapper |
| `model/` | real-number pixel model, its parameters and its frame-table testbench |
| `flow/` | flow configuration, constraints and timing script of the controller |
| `tb/` | Icarus tests of the controller, among them the logic test around the model |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tcltest tests, their cases and the planted faults |
| `runs/` | recorded runs outside CI |
| `doc/` | design review, design notes, plots and their scripts |
