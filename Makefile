# begzone build, simulation and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := frontend sc_memory comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl sim test check clean tb-reset tb-frame synth-check
all: netlists rtl

# Netlist leaf schematics
# xschem comments out the top cell's .subckt lines, so they are restored here for .include.
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@command -v xschem >/dev/null || { echo "make: xschem is not on PATH" >&2; exit 1; }
	@test -f $(XSCHEMRC) || { echo "make: no xschemrc at $(XSCHEMRC); set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# Controller RTL and its tests
RTL := rtl/begzone_ctrl.sv

# Build the d_cosim model
rtl: build/rtl/begzone_ctrl_cosim.vvp
build/rtl/begzone_ctrl_cosim.vvp: $(RTL) rtl/begzone_ctrl_cosim.sv
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s begzone_ctrl_cosim -o $@ $^

# Build and run the Icarus tests
build/tb/%.vvp: tb/%.sv $(RTL)
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $(RTL) $<

tb-reset: build/tb/reset_test.vvp
	@command -v vvp >/dev/null || { echo "make: vvp is not on PATH" >&2; exit 1; }
	vvp -n $<

tb-frame: build/tb/frame_edge_test.vvp
	@command -v vvp >/dev/null || { echo "make: vvp is not on PATH" >&2; exit 1; }
	vvp -n $<

# Synthesise and reject latches
synth-check: $(RTL)
	@command -v yosys >/dev/null || { echo "make: yosys is not on PATH" >&2; exit 1; }
	yosys -q -p 'read_slang $(RTL); synth -top begzone_ctrl; check -assert; select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR_*'
	@echo "synth-check: begzone_ctrl synthesised with no latch"

clean:
	rm -rf build
