# Wavzero build: xschem leaf cells netlisted into build/xschem

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CTRL_VVP := build/ctrl/wavzero_ctrl.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all setup netlists range ctrl layout logic test pytest signoff demo crossings testbus_200 tc_30 clean

all: netlists range ctrl layout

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

# the core's netlist holds its five blocks
build/xschem/wavzero_core.spice: $(filter-out xschem/wavzero_core.sch,$(wildcard xschem/*.sch xschem/*.sym))

# every hv MOS inside the kit's stated model range
range: netlists
	python3 scripts/model_range.py $(NETLISTS)

# Core layout: Magic draws it, then KLayout adds the rhigh layers that Magic
# leaves out and renders the picture that doc/wavzero_core_layout.png copies.
# Any error in Magic's own DRC fails the Magic step, and the old GDS is removed
# first so that no stale layout is left for signoff.
layout: build/layout/wavzero_core.gds doc/wavzero_core_layout.png

build/layout/wavzero_core.gds: layout/wavzero_core.tcl layout/wavzero_core.py
	@mkdir -p build/layout
	rm -f $@ build/layout/wavzero_core_magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/wavzero_core.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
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

# The whole circuit at the typical corner and 3.0 V, nominal devices, one run at a time.
# The rows' mismatch samples are left to make signoff.
demo: setup all
	signoff sim signoff/wavzero.toml testbus --corner tt --at vdd=3.0 --samples 0 -j 1
	signoff sim signoff/wavzero.toml iq --corner tt --samples 0 -j 1
	signoff sim signoff/wavzero.toml top --corner tt --at vdd=3.0 --samples 0 -j 1

# OUTSIDE CI
# Results go in doc/notes.md, failures too. Each target runs on 4 workers.
CROSSINGS := slow_cold_high fast_hot_low ss_bcs ff_wcs
SHORT_BENCHES := tc line noise startup stability testbus shifter
SIM_STATS = python3 scripts/sample_stats.py

# each block's shortest bench where the ranges cross
crossings: all
	@mkdir -p build
	for corner in $(CROSSINGS); do \
	  for bench in $(SHORT_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner -j 4; \
	  done; \
	done 2>&1 | tee build/crossings.log

# test-bus error on 200 samples at two conditions
testbus_200: all
	signoff sim signoff/wavzero.toml testbus --corner tt --samples 200 --seed 11 --at vdd=2.5 -j 4
	$(SIM_STATS) --figure error_mv --figure vref_shift_mv build/signoff/wavzero.sim.testbus/spec/testbus/*sample_*
	signoff sim signoff/wavzero.toml testbus --corner slow --samples 200 --seed 12 --at vdd=3.6 -j 4
	$(SIM_STATS) --figure error_mv --figure vref_shift_mv build/signoff/wavzero.sim.testbus/spec/testbus/*sample_*

# spread of the TC and of VREF at typical
tc_30: all
	signoff sim signoff/wavzero.toml tc --corner tt --samples 30 --seed 3 -j 4
	$(SIM_STATS) --figure tc_ppm --figure vref_mean_v build/signoff/wavzero.sim.tc/spec/tc/*sample_*

clean:
	rm -rf build
