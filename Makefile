# begzone build, simulation and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := frontend sc_memory comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists sim test check clean
all: netlists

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

clean:
	rm -rf build
