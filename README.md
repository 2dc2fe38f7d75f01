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

RESULTS_TABLE

## Commands

Run the whole cell at the typical corner and print its frame table:

    make sim

Build everything and run every check that CI runs:

    make check

`make check` netlists the schematics, builds the controller, runs the Icarus
tests, the synthesis check, the tcltest tests and the dark-frame run, and then
`signoff run signoff/begzone.toml`. `make offset-200` records the 200-sample
threshold run in `runs/offset-200.txt`, which CI does not run.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every row of the specification over corners and mismatch |
| xschem | netlists of the leaf schematics |
| ngspice 45 with XSPICE d_cosim | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller tests and the d_cosim image |
| Yosys with read_slang | synthesis check of the controller |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| SKY130 (sky130A) under `PDK_ROOT` | device models, xschem symbols, standard cells |

`signoff` is the project's sign-off command. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `frontend`, `sc_memory`, `comparator` |
| `spice/` | pixel top `begzone_pixel`, bench photodiode and bias |
| `benches/` | ngspice benches and the frame measurement `frames.tcl` |
| `rtl/` | controller and its d_cosim wrapper |
| `tb/` | Icarus tests of the controller |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tcltest tests and their cases |
| `doc/` | design review, design notes |
