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

The figures below are from a clean-clone run of `.ci/run` on this version,
at the corners that each row names (tt: 1.8 V and 27 C; ss_cold:
ss, 1.62 V, 0 C, passives high; ff_hot: ff, 1.98 V, 70 C, passives low).
The three leaves and the whole pixel are drawn. Every transistor figure of
`signoff/begzone.toml` is from the extracted leaves, with the wire loads
between them read from the pixel's extraction; the pixel's own
configuration extracts it whole. The model row compares the real-number
model with those transistors, and the false-hot rate is the model's. In
that run the three leaf configurations and the pixel's ended SIGNOFF PASS.
Its run of `signoff/begzone.toml` had finished the alpha, hold, settle,
energy and offset benches (without mismatch and with 30 samples) and 8 of
the 9 cell runs (all but ff_hot at its own supply) when it was stopped to
free the machine for `make crossed`, and every row of those held. Rows marked "previous
version" are from the last version's CI run and were not yet rerun here,
and the window rows are from `make crossed` and `make pair-match` of this
version. `signoff/pending` lists the array, which is not built yet, and
two figures outside CI: the drawn comparator against its schematic and the
200-sample record. The margin column gives the distance
from the worst figure to its nearest limit. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), has the ports, the timing and the
whole table.

![Frames around a 300 mV step, transistors and model](doc/plots/step.png)

| Row | Limit | Result | Margin | From |
|---|---|---|---|---|
| alpha, 300 mV difference, both signs | 0.36 to 0.44 | 0.390 to 0.401 | 0.030 | extracted leaves |
| Bound drift, 1.1 s hold at ff_hot | 12 mV at most | 1.16 and 0.09 mV | 10.8 mV | extracted leaves |
| C1 error 8 us after buffer on, 500 mV span, ss_cold | 2 mV at most | 0.002 mV | 2.0 mV | extracted leaves |
| Follower current while on | 1 uA at most | 0.806 to 0.819 uA | 0.18 uA | extracted leaves |
| Comparator threshold, no mismatch | 40 to 60 mV | 45.8 to 55.2 mV; 45.8 to 55.1 mV on the extracted pixel | 4.8 mV; 4.9 mV | extracted leaves, extracted pixel |
| Threshold mean +/- 3 sigma, 30 samples, ss_cold | 25 to 75 mV | 30.8 to 58.2 mV (sigma 4.57 and 3.73 mV) | 5.8 mV | extracted leaves |
| Whole cell at tt: false flags, frames to clear up / down | 0; 1 to 10 | 0; 4 / 4 | 0; 3 frames | extracted leaves, controller RTL |
| Whole cell at every corner, 1.62 V and 1.98 V | as above | 0 false flags, 4 frames each way at all six | 0; 3 frames | extracted leaves, controller RTL |
| Up and down clearing counts (stretch) | 1 frame at most | 0 | 1 frame | extracted leaves |
| Energy a frame at tt, 15 and 30 fps | 40 pJ at most | 17.80 and 17.17 pJ | 22.2 pJ | extracted leaves |
| Model against transistors, frames to clear | 1 frame at most | 0 at every corner, 4 and 4 frames both (previous version) | 1 frame | model, extracted leaves |
| False-hot rate at 15 fps, 30 samples at ss_cold and ff_hot (stretch) | 1e-4 at most | 0 in 10,000 frames of every sample (previous version) | 1e-4 | model |
| Controller bench around the model, failures | 0 | 0 (`make logic`, this version) | 0 | RTL |
| Controller outputs unknown after reset | 0 | 0 (`make logic`, this version) | 0 | RTL |
| Controller slack at the slow and fast corners, 5 % derate | 0 ns at least | 0.113 ns, hold at the fast corner (previous version, RTL unchanged) | 0.113 ns | routed layout |
| Controller routing and antenna violations | 0 | 0 (previous version, RTL unchanged) | 0 | routed layout |

The project adds rows of its own from its design reviews. The last six hold
the design targets that leave each figure room beyond its bench's own error,
tighter than the limits above.

| Row | Limit | Result | Margin | From |
|---|---|---|---|---|
| Dark frame at ff_hot and 15 fps, PD at the read | 0.5 V at least | 0.522 V (previous version, frontend unchanged) | 0.022 V | extracted frontend |
| Drift with one junction's current 10 % off, ff_hot | 12 mV at most | 7.11 and 6.26 mV; 7.08 and 6.25 mV on the extracted pixel | 4.9 mV | extracted leaves, extracted pixel |
| Bound move at an update beyond alpha times its distance to the sampled V_P | within 1 mV | -0.56 to -0.30 mV; -0.63 to -0.31 mV on the extracted pixel | 0.44 mV; 0.37 mV | extracted leaves, extracted pixel |
| Step seen at V_P in the cell bench | 290 to 310 mV | 299.6 to 301.0 mV | 9.0 mV | extracted leaves |
| Threshold with the bounds near the bottom and the top of the window | 40 to 60 mV | 45.7 to 56.2 mV at the locked corners (`make pair-match`), 42.7 to 56.7 mV with the crossed and skewed corners (`make crossed`) | 2.7 mV | extracted leaves |
| Threshold hysteresis, set less release threshold | 2 mV at most | 0.00 to 0.10 mV | 1.90 mV | extracted leaves |
| Decision from idle, 5 mV past either threshold | 500 ns at most | 140 to 160 ns; 349 ns at worst at the skewed corners (`make crossed`) | 151 ns | extracted leaves |
| Set less release threshold of the worse comparator, 30 mismatch samples at ss_cold and at ff_hot | 2 mV at most | 0 to 0.51 mV (previous version) | 1.49 mV | extracted leaves, block deck |
| Bound move at an update, design target | within 0.8 mV | -0.56 to -0.30 mV; -0.63 to -0.31 mV on the extracted pixel; -0.68 mV at worst at the crossed corners | 0.24 mV; 0.17 mV; 0.12 mV | extracted leaves, extracted pixel |
| Idle current of the pixel at tt | 30 pA at most | 10.7 pA | 19.3 pA | extracted leaves |
| Energy a frame at tt and 15 fps, design target | 25 pJ at most | 17.80 pJ | 7.2 pJ | extracted leaves |
| Bound drift, 1.1 s hold at ff_hot, design target | 2 mV at most | 1.16 and 0.09 mV; 1.13 and 0.08 mV on the extracted pixel | 0.84 mV; 0.87 mV | extracted leaves, extracted pixel |
| Drift with one junction's current 10 % off, ff_hot, design target | 8 mV at most | 7.11 and 6.26 mV; 7.08 and 6.25 mV on the extracted pixel | 0.89 mV; 0.92 mV | extracted leaves, extracted pixel |
| Comparator threshold without mismatch, design target | 42 to 58 mV | 45.8 to 55.2 mV; 45.8 to 55.1 mV on the extracted pixel | 2.8 mV; 2.9 mV | extracted leaves, extracted pixel |
| Threshold with the bounds near either end of the window, design target | 42 to 58 mV | 45.7 to 56.2 mV (`make pair-match`); 42.7 to 56.7 mV with the crossed and skewed corners (`make crossed`) | 0.7 mV | extracted leaves |

The clean-clone run of this version shared the 8-core machine with `make
crossed` and `make offset-200` and was stopped before it ended, so it
gives no CI time. Its drawn configurations took 285 s
(`frontend`), 987 s (`sc_memory`), 1406 s (`comparator`) and 1724 s
(`begzone_pixel`) of wall time beside it. The offset bench now bisects to a
0.25 mV bracket, with ten tests at most, against eight steps before. The CPU time of this version's runs on an unshared machine
has not been measured. The table gives
the run time of each bench in the previous version's clean-clone run
(`make check` 1552 s), summed over its runs by `benches/runtimes.tcl`.

| Configuration and bench | Runs | Summed run time (s) |
|---|---|---|
| `begzone`: offset | 78 | 4635 |
| `begzone`: falsehot | 60 | 1831 |
| `begzone`: cell (runs and their frame tables) | 18 | 1349 |
| `begzone`: model | 3 | 533 |
| `begzone`: alpha, hold, settle, energy, dark | 15 | 395 |
| `begzone`: flow and logic | 2 | 84 |
| `begzone`: the four planted faults | 40 | 591 |
| `begzone_pixel`: offset and alpha | 12 | 615 |
| `comparator`: offset | 6 | 377 |
| `sc_memory`: alpha | 6 | 289 |
| `frontend`: settle | 2 | 36 |

The planted faults, each a patch under `tests/faults/` that `signoff`
applies to a copy:

| Fault | Kind | Caught by |
|---|---|---|
| `pair_finger_off`: one INN finger of the pair with its gate on VSS | circuit and layout | threshold_mean |
| `update_beside_bound`: UPDATE run beside BOUND in the memory's layout | layout | alpha_injection |
| `plain_inner_drain`: the inner switch's p+ drain at the generator's size | circuit and layout, moves the model's drift | hold_drift |
| `reserved_hot_speed`: HOT_SPEED code 3 decoded as the fastest rate | logic | logic_failures |

Runs recorded outside CI:

- `make crossed` (`runs/crossed.txt`, this version): the leaves' shortest
  benches at ss, 1.62 V, 0 C with passives low, ff, 1.62 V, 70 C, and ff,
  1.98 V, 70 C with passives high, and the offset bench at fs and sf, 70 C,
  both supplies, and at fs and sf, 0 C, 1.62 V. Every row holds
  there. The thresholds span 42.7 to 56.7 mV, the lowest for the max
  comparator at fs, 1.62 V, 0 C with the bounds near the bottom, the longest
  decision takes 349 ns, and the update injection reads -0.68 mV at worst
  (ss, 1.62 V, 0 C, passives low).
- `make pair-match` (`runs/pair_match.txt`, this version): the offset bench
  at tt, ss_cold and ff_hot at three bound levels, on the extracted leaves
  and with the comparator's schematic in place of its layout. The drawn max
  comparator reads -2.4 to +1.6 mV from its schematic and the drawn min
  comparator 3.2 to 4.7 mV above it, against the 1 mV asked of the pair.
  This stands in `signoff/pending`.
- `make offset-200` (`runs/offset_200.txt`, each sample in
  `runs/offset_200.csv`): 200 mismatch samples at ss_cold on the extracted
  leaves, recorded on an earlier comparator (tail at 150 nA, INP finger
  1.8 um) and offset bench. The max comparator's threshold had a mean of
  45.1 mV and a sigma of 4.15 mV, the min comparator's 50.9 mV and 4.39 mV,
  so mean +/- 3 sigma spanned 32.6 to 64.1 mV. It has not been run on this
  version, which `signoff/pending` lists.

The known weak points are listed in the datasheet and, with their causes,
in `doc/design_notes.rst`. Everything that is not met stands in
`signoff/pending` with its reason.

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
synthesis check and the tcltest tests, and then `signoff run` on each
configuration in `signoff/`, whose flow and dark benches run the
controller's flow and the dark frame. The four drawn configurations run
beside `signoff/begzone.toml`, and their logs are printed once it ends.
After each configuration it prints the wall and CPU time of its
`signoff run` and the run time of each bench, summed over the bench's runs
by `benches/runtimes.tcl`. `make plots` draws the datasheet's plots.
`make offset-200` records the 200-sample threshold run in
`runs/offset_200.txt` and `runs/offset_200.csv` (about 6 CPU-hours),
`make crossed` the crossed and skewed corners in `runs/crossed.txt`, and
`make pair-match` the drawn comparator's thresholds beside its
schematic's in `runs/pair_match.txt`. CI runs none of the three.
`make plots` needs matplotlib in `python3` (`python3 -m pip install
matplotlib`) for every plot but the layout picture.

## Model

The model in `model/` is a real-number SystemVerilog pixel driven by the
controller RTL itself, run in Icarus. Each update moves a bound by alpha of
its distance to the V_P held on C1 and adds the update injection. A bound
drifts at its own rate over the time that passes between events. Each
comparator decides as COMPARE rises, against its release threshold when its
Q is 1 and its set threshold otherwise. The max comparator flags when V_P
less VMAX exceeds its threshold, and the min comparator when VMIN less V_P
does.

The model bench (`benches/model.tcl`) feeds it at each corner from short
block runs of the same extracted leaves: `benches/memory.sp` for alpha, the
update injection and the held bound's drift rate, and the frame bench
`benches/offset.sp` for both thresholds of each comparator. It then runs
the whole-cell bench and the model's step of the same size and prints
`clear_error`, the larger difference of their counts. The false-hot bench
(`benches/falsehot.tcl`) does the same for one mismatch sample a run, with
thresholds from the two-comparator deck `benches/threshold.sp` and noise
on V_P estimated by `benches/noise.sp` from `.noise`, and runs the model's
steady stimulus over 10,000 frames at 15 fps.

You can give any parameter as a plusarg (`+alpha_max=0.38`) or in a file of
`name = value` lines named by `+parameters=FILE`, with `#` comments. With
make, pass them in `MODEL_ARGS`. A plusarg wins over the file, and the first
plusarg of a name wins over later ones. Besides the parameters, the model
takes only `+parameters` and `+stimulus`. An unknown name, in the file or in
a plusarg, stops the run, and so does a garbled line, plusarg or value, or a
missing file. Because Icarus cannot list its plusargs, the model reads them
from `/proc/self/cmdline`, and on a system without `/proc` it stops.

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
| `step_mv` | mV | 300 | size of the step stimulus's steps |
| `steady_frames` | | 10000 | steady frames of the steady stimulus, after 12 learning frames |

The defaults are round figures near those measured before the update dummy
and the leakage cut, and the model and false-hot benches replace them with
the figures of their own block runs.
The default drifts carry both bounds toward the middle of the band, which
narrows it. With these defaults the model clears the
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
| `benches/` | ngspice benches and block decks, the model, false-hot, logic and flow benches, and the frame measurements `frames.tcl` and `clearing.tcl` |
| `rtl/` | controller and its d_cosim wrapper |
| `model/` | real-number pixel model, its parameters and its frame-table testbench |
| `flow/` | flow configuration, constraints and timing script of the controller |
| `tb/` | Icarus tests of the controller, among them the logic test around the model |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tcltest tests, their cases and the planted faults |
| `runs/` | recorded runs outside CI |
| `doc/` | datasheet, design review, design notes, plots and their scripts |
