CELLS := ota capbank oscnet dac summer comparator timing bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/nitro_notch.toml
PYTHON ?= python3

.PHONY: all netlist test signoff check tone clean

all: tone

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

tone: netlist
	signoff sim $(CONFIG) tone --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
