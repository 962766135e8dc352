# Wavzero build: xschem leaf cells netlisted into build/xschem

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CTRL_VVP := build/ctrl/wavzero_ctrl.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all setup netlists ctrl layout logic test pytest signoff demo clean

all: netlists ctrl layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, and
# loses its undo files when many runs start at once, so both are set here.
# The core's schematic finds its five blocks' symbols through the user path.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# Core layout: Magic draws it, then KLayout adds the rhigh layers that Magic
# leaves out and renders the picture that doc/wavzero_core_layout.png copies.
layout: build/layout/wavzero_core.gds doc/wavzero_core_layout.png

build/layout/wavzero_core.gds: layout/wavzero_core.tcl layout/wavzero_core.py
	@mkdir -p build/layout
	rm -f build/layout/wavzero_core_magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/wavzero_core.tcl </dev/null >magic.log 2>&1
	@test -s build/layout/wavzero_core_magic.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/wavzero_core.py build/layout/wavzero_core_magic.gds $@ build/layout/wavzero_core.png

doc/wavzero_core_layout.png: build/layout/wavzero_core.gds
	cp build/layout/wavzero_core.png $@

# Python packages of the scripts and tests
setup:
	python3 -m pip install -q numpy scipy pytest

# Controller image for ngspice's d_cosim (Icarus) in the top bench
ctrl: $(CTRL_VVP)

$(CTRL_VVP): rtl/wavzero_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s wavzero_ctrl -o $@ $<

logic:
	python3 scripts/logic_bench.py

# README test command: unit tests, then the whole sign-off run
test: setup all pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/wavzero_core.toml
	signoff run signoff/wavzero.toml

# The whole circuit at the typical corner
demo: setup all
	signoff sim signoff/wavzero.toml top --corner tt
	signoff sim signoff/wavzero.toml iq --corner tt
	signoff sim signoff/wavzero.toml testbus --corner tt --at vdd=3.0

clean:
	rm -rf build
