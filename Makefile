CELLS := ota capbank oscnet dac summer summer4 link comparator timing bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_LEAVES := ota capbank oscnet
CONFIG := signoff/nitro_notch.toml
CORE_CONFIG := signoff/resonator.toml
PYTHON ?= python3
# Magic's output order and last digits follow its memory addresses, so it runs with address
# randomisation off: the same sources then give the same layout and the same extracted netlist
MAGIC := setarch $(shell uname -m) -R magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := ota banks resnet

.PHONY: all netlist layout extract test signoff check tone optimise clean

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

layout: build/layout/resonator.gds

# each block's script writes its cells under build/BLOCK; the core's script places and wires them
build/layout/resonator.gds: layout/resonator.tcl $(BLOCKS:%=layout/%.tcl)
	@mkdir -p build
	rm -f $@ $(foreach b,$(BLOCKS),build/$(b)/$(b).gds)
	for block in $(BLOCKS); do \
	    $(MAGIC) layout/$$block.tcl > build/$$block.log 2>&1; \
	    test -s build/$$block/$$block.gds || { echo "layout: $$block not drawn, see build/$$block.log"; exit 1; }; \
	done
	$(MAGIC) layout/resonator.tcl > build/layout.log 2>&1
	@test -s $@ || { echo "layout: no $@, see build/layout.log"; exit 1; }

# the drawn core extracted (capacitance only) with its parallel fingers joined: the resonator that
# every bench of the modulator simulates (doc/design_notes.rst, extracted core in transient benches)
extract: build/core/resonator_extracted.spice

build/core/resonator_extracted.spice: build/layout/resonator.gds layout/extract.tcl layout/merge.py
	@mkdir -p build/extract build/core
	rm -f build/extract/resonator_drawn.spice
	cd build/extract && $(MAGIC) ../../layout/extract.tcl > ../extract.log 2>&1
	@test -s build/extract/resonator_drawn.spice || { echo "extract: no netlist, see build/extract.log"; exit 1; }
	$(PYTHON) layout/merge.py build/extract/resonator_drawn.spice $@

# the main job: the tone bench at tt, as signoff runs it, with the loop model on the same stimulus.
# It fails when the bench printed no figures or one of its rows is missed
tone: netlist extract
	@mkdir -p build
	signoff sim $(CONFIG) tone --corner tt | tee build/tone.log
	@grep -q '^tone tt: gain_db=' build/tone.log || { echo "tone: the bench printed no figures"; exit 1; }
	@! grep '^row .*, missed' build/tone.log

# the summing node's weights re-optimised for the modulus margin on the loops that the model bench
# maps at the three corners and the two extreme crossings (about 15 minutes on 8 cores)
optimise: netlist extract
	@mkdir -p build
	signoff sim $(CONFIG) model --out build/optimise > build/optimise.log 2>&1 || { cat build/optimise.log; exit 1; }
	@test $$(ls build/optimise/spec/model/*/loop.json | wc -l) -eq 5 || { echo "optimise: a model run left no loop"; exit 1; }
	OMP_NUM_THREADS=1 $(PYTHON) -m model.coefficients build/optimise/spec/model/*/loop.json > build/weights.log
	cat build/weights.log

test: netlist
	$(PYTHON) -m pytest -q tests

# both configurations at once: the core's (two cores, a few minutes) beside the modulator's, after
# the run's name for the datasheet (commit, whether the tree held changes, and the date)
signoff: netlist extract
	{ git rev-parse --short HEAD; test -z "$$(git status --porcelain)" && echo clean || echo modified; \
	  date -u +%Y-%m-%d; } > build/run.txt
	signoff run -j 2 $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); modulator=$$?; \
	wait $$core; core_status=$$?; \
	echo "signoff run $(CORE_CONFIG):"; cat build/signoff_core.log; \
	test $$modulator -eq 0 && test $$core_status -eq 0

check: test signoff

clean:
	rm -rf build

# the long runs: too long for CI, and no row reads them. Each runs one signoff run at a time (the
# benches use up to three processes), and make long records every outcome in doc/long_runs.rst
LONG := build/long

.PHONY: laws levels calsweep edges long

# the converting AC law at every code: tt, ss_cold and ff_hot, then tt at -40 and 125 C. signoff
# empties --out first, so the two sweeps take two folders
laws: netlist extract
	@mkdir -p $(LONG)
	signoff sim $(CONFIG) law -j 1 --corner tt,ss_cold,ff_hot --out $(LONG)/laws/corners > $(LONG)/laws_corners.log 2>&1; \
	corners=$$?; cat $(LONG)/laws_corners.log; \
	signoff sim $(CONFIG) law -j 1 --corner tt --at temp=-40,125 --out $(LONG)/laws/temperatures > $(LONG)/laws_temperatures.log 2>&1; \
	temperatures=$$?; cat $(LONG)/laws_temperatures.log; \
	test $$corners -eq 0 && test $$temperatures -eq 0

levels: netlist extract
	@mkdir -p $(LONG)
	signoff sim $(CONFIG) levels -j 1 --corner tt --out $(LONG)/levels > $(LONG)/levels.log 2>&1; \
	status=$$?; cat $(LONG)/levels.log; exit $$status

# a tone at fs/4 and 25 kHz either side, at tt and ss_cold, each with the model on the same stimulus
EDGE_BENCHES := tone_below tone tone_above

edges: netlist extract
	@mkdir -p $(LONG)/edges
	status=0; for bench in $(EDGE_BENCHES); do \
	    signoff sim $(CONFIG) $$bench -j 2 --corner tt,ss_cold --out $(LONG)/edges/$$bench > $(LONG)/edges_$$bench.log 2>&1 \
	        || status=1; \
	    cat $(LONG)/edges_$$bench.log; \
	done; exit $$status

# the sweep needs only the three runs at tt, so make long runs it even when a law run at another
# corner has failed
SWEEP = rm -f $(LONG)/calsweep.csv; \
	$(PYTHON) -m model.calsweep $(LONG)/laws $(LONG)/calsweep.csv > $(LONG)/calsweep.log 2>&1; \
	status=$$?; cat $(LONG)/calsweep.log; exit $$status

calsweep: laws
	$(SWEEP)

# every run even after a failure, then the record, which shows the failures. The sub-make has a
# line of its own, because make -n runs such a line, and would run the rest of it too
long:
	@mkdir -p $(LONG)
	{ git rev-parse --short HEAD; test -z "$$(git status --porcelain)" && echo clean || echo modified; \
	  date -u +%Y-%m-%d; } > $(LONG)/run.txt
	$(MAKE) -j1 -k laws levels edges; echo $$? > $(LONG)/runs.status
	( $(SWEEP) ); echo $$? > $(LONG)/sweep.status
	$(PYTHON) doc/long_runs.py
	test "$$(cat $(LONG)/runs.status)" -eq 0 && test "$$(cat $(LONG)/sweep.status)" -eq 0

# the datasheet from the last make signoff and make long, with its plots and the layout's picture
# (doc/plot_layout.py needs a Python with the klayout module, $(PYTHON_EXE) on this machine)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: datasheet

datasheet: layout
	@test -n "$(KLAYOUT_PYTHON)" || { echo "datasheet: set KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) doc/plot_layout.py
	$(PYTHON) doc/plots.py --build build
	$(PYTHON) doc/datasheet.py build
