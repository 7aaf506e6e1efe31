PYTHON ?= python3
SIGNOFF ?= signoff
MODEL_CARDS ?=
TRANSISTORS ?=
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid rtl model build flow layout layout-plot wakeup test pytest signoff phase-sweep crossings \
	model-wakeups model-surface clean

all: build

gmid:
	$(PYTHON) design/gmid.py

rtl: model
	bash tests/sequencer/run.sh

model:
	mkdir -p build/model
	openvaf model/amecolpitts.va -o build/model/amecolpitts.osdi

build: gmid rtl model

# sequencer through OpenROAD on sky130hd, results under build/flow
flow:
	bash flow/run.sh

# vco_core from Magic's device generators, placed and wired by gdstk
layout:
	$(PYTHON) layout/vco_core.py

layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/gds/vco_core.gds -rd png=doc/vco_core_layout.png

# whole macro wake-up at typical, figures and envelope plot
wakeup: rtl layout
	$(SIGNOFF) sim signoff/amecolpitts.toml wakeup --corner tt --samples 0
	$(PYTHON) benches/plot_wakeup.py build/signoff/amecolpitts.sim.wakeup/spec/wakeup/tt/wakeup.txt build/wakeup_envelope.png

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@for config in $(RUNS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# pytest runs on a copy of the sources beside the sign-off, because both rebuild the sequencer and the model
# under build/, which the sign-off's decks read while they run
test: build layout
	@rm -rf build/pytest && mkdir -p build/pytest
	@tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/pytest
	@status=0; \
	($(MAKE) -s -C build/pytest pytest > build/pytest.log 2>&1) & tests=$$!; \
	for config in $(RUNS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || status=1; done; \
	wait $$tests || status=1; \
	echo "pytest on a copy of the sources:"; cat build/pytest.log; \
	exit $$status

# EN at 8 phases of CLK_REF at typical, results into doc/wakeup_phase_sweep.txt
phase-sweep: rtl layout
	$(PYTHON) benches/phase_sweep.py > doc/wakeup_phase_sweep.txt

# shortest benches at the crossings of the ranges, results into doc/crossings.txt
crossings: rtl layout
	$(PYTHON) benches/crossings.py > doc/crossings.txt

# the sequencer around the Verilog-A model, hundreds of seeded wake-ups, results into doc/model_wakeups.txt
model-wakeups: rtl
	$(PYTHON) tests/sequencer/model_bench.py --set long --record doc/model_wakeups.txt

# the model over codes and VTUNE at each corner's card, from a run of the model bench unless MODEL_CARDS="tt=FILE ..." names them,
# transistor points from the CSV files in TRANSISTORS (the model bench writes driven_points.csv), results into doc/model_surface.txt and doc/model_surface.png
model-surface: model
ifeq ($(MODEL_CARDS),)
	$(SIGNOFF) sim signoff/amecolpitts.toml model --samples 0
endif
	$(PYTHON) model/surface.py $(foreach card,$(MODEL_CARDS),--card $(card)) $(foreach points,$(TRANSISTORS),--transistors $(points))

clean:
	rm -rf build
