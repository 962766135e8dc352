# Wavzero build: xschem leaf cells netlisted into build/xschem

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, and
# loses its undo files when many runs start at once, so both are set here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

clean:
	rm -rf build
