CELLS := ota capbank oscnet dac summer comparator timing bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_LEAVES := ota capbank oscnet
CONFIG := signoff/nitro_notch.toml
CORE_CONFIG := signoff/resonator.toml
PYTHON ?= python3

.PHONY: all netlist core test signoff check tone clean

all: tone

netlist: $(NETLISTS) build/core/resonator.spice

build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# the core's schematic as one file with its leaves, for its layout check and the benches
build/core/resonator.spice: spice/resonator.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ > $@

tone: netlist
	signoff sim $(CONFIG) tone --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
