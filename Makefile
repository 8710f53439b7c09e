# DECANT build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

CELLS := bias integrator1 integrator1_cap dac integrator2 quantizer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem_home
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlist sequencer layout test check demo tcc-fit crossings datasheet sndr-sweep tone tone-sweep \
	tone-equivalence tone-runs tolerance clean
all: venv netlist sequencer layout

# python environment
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# leaf cells from xschem
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# wake-up sequencer, synthesised to kit cells
include rtl/sequencer.mk
sequencer: build/sequencer/sequencer.spice

# drawn cells
include layout/layout.mk

# tool tests
test: venv
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration and the tool tests, side by side
# The tests take a minute on one or two cores, so they run beside the sign-off instead of
# ahead of it; a failed test still fails the target.
check: all venv
	@mkdir -p build/check
	@pids=""; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	echo "tool tests"; $(PYTHON) -m pytest -q tests || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# whole modulator at tt, +50 % input
demo: all
	signoff sim signoff/decant.toml dc --corner tt
	@echo "stream written to build/signoff/decant.sim.dc/spec/dc/tt/stream.txt"

# unit-cell sweeps at the fit's conditions and the two-shape TCC fit (a few minutes)
tcc-fit: venv
	$(PYTHON) tools/tcc_sweeps.py --build build/tcc

# short benches at the crossings of the ranges, and mismatch records (outside CI)
CROSSINGS_JOBS ?= $(shell nproc)
crossings: all
	$(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS)

# datasheet table and plots from a finished signoff run (outside CI)
RUN ?= build/signoff
SWEEP ?= $(RUN)/../sndr_sweep/sndr_sweep.csv
RUN_COMMAND ?= make check
datasheet: venv
	$(PYTHON) tools/datasheet.py $(RUN)/decant $(RUN)/integrator1 --sweep $(SWEEP) \
	  --command "$(RUN_COMMAND)" $(DATASHEET_FLAGS)

# model SNDR over input level at tt, parameters from the sndr bench's block decks (outside CI)
sndr-sweep: all
	signoff sim signoff/decant.toml sndr --corner tt --out build/sndr_sweep/signoff
	$(PYTHON) tools/sndr.py sweep --params build/sndr_sweep/signoff/spec/sndr/tt/params.txt --out build/sndr_sweep

# whole-modulator tone at transistor level beside the model, one core a run (outside CI, hours)
TONE_CORNERS ?= tt ss_cold ff_hot
SWEEP_CORNERS ?= ss_cold ff_hot
SWEEP_STEPS ?= sweep_1e3 sweep_1e4 sweep_1e5 sweep_1e6
tone: all
	@$(MAKE) --no-print-directory tone-runs TONE_RUNS="$(foreach corner,$(TONE_CORNERS),tone:$(corner))"

# tolerance sweep of the record, each step ten times tighter than the one before
tone-sweep: all
	@$(MAKE) --no-print-directory tone-runs \
	  TONE_RUNS="$(foreach step,$(SWEEP_STEPS),$(foreach corner,$(SWEEP_CORNERS),$(step):$(corner)))"

# kit-cell and source-driven sequencer on the first clocks after valid
tone-equivalence: all
	@$(MAKE) --no-print-directory tone-runs TONE_RUNS="equivalence:tt"

tone-runs:
	@mkdir -p build/tone
	@pids=""; for run in $(TONE_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "$$bench at $$corner: build/tone/$${bench}_$$corner.log"; \
	  signoff sim benches/tone.toml $$bench --corner $$corner --out build/tone/$${bench}_$$corner \
	    > build/tone/$${bench}_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for run in $(TONE_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  grep -E "^$$bench $$corner:" build/tone/$${bench}_$$corner.log || echo "$$bench $$corner: no figures"; \
	done; \
	exit $$status

# whole-modulator rows at tt with reltol=1e-4, one bench after another (outside CI, about 20 minutes)
TOLERANCE_BENCHES ?= dc wakeup full_scale overload model_dc
tolerance: all
	@mkdir -p build/tolerance
	@status=0; for bench in $(TOLERANCE_BENCHES); do \
	  echo "tolerance $$bench at tt: build/tolerance/$$bench.log"; \
	  /usr/bin/time -f "$$bench: %e s wall, %U s user, %S s system" -o build/tolerance/$$bench.time \
	    signoff sim benches/tolerance.toml $$bench --corner tt --out build/tolerance/$$bench \
	    > build/tolerance/$$bench.log 2>&1 || status=1; \
	  cat build/tolerance/$$bench.time; grep -E "^$$bench tt:|^row " build/tolerance/$$bench.log; \
	done; \
	exit $$status

clean:
	rm -rf build
