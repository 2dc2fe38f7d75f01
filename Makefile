# begzone build, simulation and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := frontend sc_memory comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := frontend sc_memory comparator begzone_pixel

.PHONY: all netlists rtl layout sim test check clean tb-reset tb-frame synth-check signoff dark offset-200 crossed pair-match tools model logic flow plots
all: netlists rtl layout

CONFIG := signoff/begzone.toml

# Netlist leaf schematics
# xschem comments out the top cell's .subckt lines, so they are restored here for .include.
netlists: $(NETLISTS) build/lvs/begzone_pixel.spice
build/xschem/%.spice: xschem/%.sch
	@command -v xschem >/dev/null || { echo "make: xschem is not on PATH" >&2; exit 1; }
	@test -f $(XSCHEMRC) || { echo "make: no xschemrc at $(XSCHEMRC); set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# Strip the wire loads from the pixel top for the layout match
# Extraction supplies these capacitors, and the match refuses ideal elements.
build/lvs/begzone_pixel.spice: spice/begzone_pixel.spice
	@mkdir -p $(@D)
	sed -e '/^[cC]/d' $< > $@

# Draw the leaf layouts, then the pixel from the leaves' GDS
# The GDS is removed first and looked for after, because Magic exits 0 even when a script stops.
layout: $(LAYOUTS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@command -v magic >/dev/null || { echo "make: magic is not on PATH" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "make: no magicrc at $(MAGICRC); set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "make: $< wrote no $@ (see $(@D)/$*.log)" >&2; exit 1; }
build/layout/begzone_pixel.gds: build/layout/frontend.gds build/layout/sc_memory.gds build/layout/comparator.gds

# Controller RTL and its tests
RTL := rtl/begzone_ctrl.sv

# Build the d_cosim model
rtl: build/rtl/begzone_ctrl_cosim.vvp
build/rtl/begzone_ctrl_cosim.vvp: $(RTL) rtl/begzone_ctrl_cosim.sv
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s begzone_ctrl_cosim -o $@ $^

# Build and run the Icarus tests
build/tb/%.vvp: tb/%.sv tb/ctrl_harness.svh $(RTL)
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Itb -s $* -o $@ $(RTL) $<

tb-reset: build/tb/reset_test.vvp
	@command -v vvp >/dev/null || { echo "make: vvp is not on PATH" >&2; exit 1; }
	vvp -n $<

tb-frame: build/tb/frame_edge_test.vvp
	@command -v vvp >/dev/null || { echo "make: vvp is not on PATH" >&2; exit 1; }
	vvp -n $<

# Real-number model of the pixel
MODEL := model/begzone_model_parameters.sv model/begzone_pixel_model.sv
STIMULI := step ramp pulse
MODEL_ARGS ?=

build/model/frame_table.vvp: $(MODEL) model/frame_table.sv $(RTL)
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s frame_table -o $@ $^

# Run the model over each stimulus and print its frames and steps
# Parameters go in MODEL_ARGS, e.g. MODEL_ARGS="+parameters=FILE +alpha_max=0.38".
model: build/model/frame_table.vvp
	@command -v vvp >/dev/null || { echo "make: vvp is not on PATH" >&2; exit 1; }
	@for stimulus in $(STIMULI); do \
	  vvp -n $< +stimulus=$$stimulus $(MODEL_ARGS) > build/model/$$stimulus.log || { cat build/model/$$stimulus.log; exit 1; }; \
	  grep '^model:' build/model/$$stimulus.log; \
	  tclsh benches/clearing.tcl --table build/model/$$stimulus.log || exit 1; \
	done

# Run the logic bench and fail on any failure or unknown output
logic: tools
	@mkdir -p build/logic
	set -o pipefail; tclsh benches/logic.tcl | tee build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt && grep -qx 'unknowns = 0' build/logic/figures.txt \
	  || { echo "make: the logic bench found failures or unknown outputs" >&2; exit 1; }

# Synthesise and reject latches
synth-check: $(RTL)
	@command -v yosys >/dev/null || { echo "make: yosys is not on PATH" >&2; exit 1; }
	yosys -q -p 'read_slang $(RTL); synth -top begzone_ctrl; check -assert; select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR_*'
	@echo "synth-check: begzone_ctrl synthesised with no latch"

# Place and route the controller with the stock ORFS flow
# Every run starts from an empty work folder, because ORFS does not see a
# change in flow/config.mk. A failed run removes 6_final.odb, which the final
# step writes before its extraction.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/begzone_ctrl/base
FLOW_CORES ?= 1
flow: $(FLOW_RESULTS)/6_final.odb
$(FLOW_RESULTS)/6_final.odb: flow/config.mk flow/begzone_ctrl.sdc $(RTL)
	@command -v openroad >/dev/null || { echo "make: openroad is not on PATH" >&2; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "make: no ORFS flow at $(FLOW_HOME); set FLOW_HOME" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	set -o pipefail; $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish 2>&1 | tee $(FLOW_WORK)/flow.log \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "make: the flow wrote no $@ (see $(FLOW_WORK)/flow.log)" >&2; exit 1; }

# Check the tools that the checks run
tools:
	@for tool in tclsh xschem magic ngspice iverilog vvp yosys openroad klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done

# Run the whole cell at the typical corner and print its frames
sim: tools netlists rtl layout
	signoff sim $(CONFIG) cell --corner tt --at vdd=1.8
	tclsh benches/frames.tcl --table build/signoff/begzone.sim.cell/spec/cell/tt_vdd_1.8/run.log

# Run the measurement and known-answer tests
test: tools netlists
	tclsh tests/all.tcl

# Run a dark frame at ff_hot and 15 fps; its row fails under 0.5 V at the read
dark: tools netlists layout
	signoff sim $(CONFIG) dark --corner ff_hot

# Record the 200-sample threshold spread at ss_cold, outside CI
# About 6 CPU-hours: 400 offset runs of about 55 s each.
JOBS ?= 4
offset-200: tools netlists layout
	@mkdir -p runs
	set -o pipefail; signoff sim -j $(JOBS) $(CONFIG) offset --corner ss_cold --samples 200 --out build/signoff/offset-200 | tee build/signoff/offset-200.log
	{ echo "Written by make offset-200: offset bench, 200 mismatch samples at ss_cold, extracted leaves"; grep -E '^(offset|row) ' build/signoff/offset-200.log; } > runs/offset_200.txt
	@grep -q '^row threshold_spread' runs/offset_200.txt || { echo "offset-200: no result recorded" >&2; exit 1; }
	{ echo "# Written by make offset-200 from each mismatch run's log; an empty field is a run that printed no figure"; \
	  echo "sample,direction,threshold_mv,set_mv,release_mv,hysteresis_mv"; \
	  for log in build/signoff/offset-200/spec/offset/ss_cold_direction_*_sample_*/run.log; do \
	    run=$${log%/run.log}; run=$${run##*/}; \
	    direction=$${run#ss_cold_direction_}; direction=$${direction%%_sample_*}; \
	    printf '%s,%s' $${run##*_sample_} $$direction; \
	    for name in threshold_mv set_mv release_mv hysteresis_mv; do \
	      printf ',%s' "$$(sed -n "s/^$$name = //p" $$log | tail -1)"; \
	    done; \
	    echo; \
	  done | sort -t, -k2,2n -k1,1n; } > runs/offset_200.csv

# Run each leaf's shortest bench at the crossed corners, and the offset
# bench at the skewed process corners, outside CI
# Every line that signoff prints goes to runs/crossed.txt, failures too.
CROSSED := ss_cold_rc_low ff_hot_low_supply ff_hot_rc_high
SKEWED := fs_hot fs_hot_low_supply fs_cold_low_supply sf_hot sf_hot_low_supply sf_cold_low_supply
crossed: tools netlists layout
	@mkdir -p runs build/signoff
	{ echo "Written by make crossed: settle, alpha and offset benches at the crossed corners, and the offset bench at the skewed corners, extracted leaves"; \
	  for corner in $(CROSSED); do \
	    signoff sim -j $(JOBS) benches/crossed.toml settle alpha offset --corner $$corner --samples 0 \
	      --out build/signoff/crossed-$$corner 2>&1 | grep -E '^(row|settle|alpha|offset) ' || echo "crossed: signoff sim failed at $$corner"; \
	  done; \
	  for corner in $(SKEWED); do \
	    signoff sim -j $(JOBS) benches/crossed.toml offset --corner $$corner --samples 0 \
	      --out build/signoff/crossed-$$corner 2>&1 | grep -E '^(row|offset) ' || echo "crossed: signoff sim failed at $$corner"; \
	  done; } > runs/crossed.txt
	@cat runs/crossed.txt

# Run the offset bench on the drawn comparator and on its schematic, outside CI
# The other leaves are extracted in both runs, and benches/pair_match.tcl
# sets each case's thresholds side by side in runs/pair_match.txt.
pair-match: tools netlists layout
	@mkdir -p runs build/signoff
	set -o pipefail; signoff sim -j $(JOBS) benches/pair_match.toml offset --samples 0 \
	  --out build/signoff/pair-match-extracted | tee build/signoff/pair-match-extracted.log
	set -o pipefail; signoff sim -j $(JOBS) benches/pair_match.toml offset --samples 0 -D comparator_layout= \
	  --out build/signoff/pair-match-schematic | tee build/signoff/pair-match-schematic.log
	{ echo "Written by make pair-match: offset bench at the locked corners, extracted comparator against its schematic, other leaves extracted"; \
	  tclsh benches/pair_match.tcl build/signoff/pair-match-extracted.log build/signoff/pair-match-schematic.log; } > runs/pair_match.txt
	@cat runs/pair_match.txt

# Sign off each configuration, with its wall and CPU time and the run time of each bench
# The drawn configurations run beside the long one, each into its own log,
# which is printed once it ends.
DRAWN_CONFIGS := signoff/frontend.toml signoff/sc_memory.toml signoff/comparator.toml signoff/begzone_pixel.toml
signoff: tools netlists rtl layout
	@echo "make: signoff/pending lists what is not met or not built yet:"
	@cat signoff/pending
	@mkdir -p build/signoff
	@pids=""; for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( TIMEFORMAT="make: signoff run $$config took %0R s of wall time and %0U s user and %0S s system CPU time"; \
	    time signoff run $$config ) > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	echo "signoff run $(CONFIG)"; \
	TIMEFORMAT="make: signoff run $(CONFIG) took %0R s of wall time and %0U s user and %0S s system CPU time"; \
	time signoff run $(CONFIG) || status=1; \
	tclsh benches/runtimes.tcl build/signoff/$$(basename $(CONFIG) .toml) || status=1; \
	set -- $$pids; \
	for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$1 || status=1; shift; \
	  echo "signoff run $$config"; \
	  cat build/signoff/$$name.log; \
	  tclsh benches/runtimes.tcl build/signoff/$$name || status=1; \
	done; \
	exit $$status

# Draw the datasheet's plots
# The step, drift and threshold plots read the runs of make check and make
# offset-200, and need matplotlib in python3.
PYTHON_EXE ?= python3
plots: build/layout/begzone_pixel.gds
	$(PYTHON_EXE) doc/plots/pixel_layout.py
	python3 doc/plots/step.py
	python3 doc/plots/drift.py
	python3 doc/plots/thresholds.py

# Everything that CI runs
# The flow and the dark frame run inside signoff, as the flow and dark benches,
# alongside the other benches.
check: tools netlists rtl layout tb-reset tb-frame logic model synth-check test signoff

clean:
	rm -rf build
