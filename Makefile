# Maucap build: netlists, sequencer, budget plot, layout, tests.
SHELL := /bin/bash
# the venv that .ci/run makes (numpy, scipy, matplotlib, pytest), first on PATH when it exists
VENV := $(CURDIR)/build/venv/bin
ifneq ($(wildcard $(VENV)/python3),)
export PATH := $(VENV):$(PATH)
endif
PYTHON ?= python3
BLOCKS := ota cmfb chopper ctn bias phases
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
# xschem wants a writable home with a .xschem folder: one inside build/ (HOME may be empty)
XHOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist rtl plot test readout results crossings staircase slow-ramp datasheet flow clean \
        model-run model-plot model-long model-sine
# every leaf block's netlist, the sequencer, the budget plot, the core's layout and its extraction
all: netlist rtl plot extraction

# the budget's plot of minimum detectable capacitance against parasitics (committed)
plot: doc/mdc_vs_parasitics.png
doc/mdc_vs_parasitics.png: $(wildcard budget/*.py)
	$(PYTHON) -m budget.plot $@

# the readout at tt, 1.8 V, 27 C: gain over C1 - C2, offset at C1 = C2 without mismatch, resolution
readout: netlist rtl extraction
	signoff sim signoff/maucap.toml gain --corner tt --at vdd=1.8 --at temp=27
	signoff sim signoff/maucap.toml offset --corner tt --samples 0
	signoff sim signoff/maucap.toml resolution --corner tt

# the budget's tests, the drawn core's sign-off, then the whole sign-off, whose verdict is the last
# line (only SIGNOFF PASS is signed off); the pending list before it
test: all
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending: figures not yet met and parts not yet built =="
	@cat signoff/pending
	signoff run signoff/core.toml
	signoff run signoff/maucap.toml

netlist: $(NETLISTS) build/xschem/core.spice

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XHOME)/.xschem
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# the drawn core's schematic, for its LVS: spice/core.spice over its blocks' netlists
build/xschem/core.spice: spice/core.spice build/xschem/ota.spice build/xschem/chopper.spice build/xschem/cmfb.spice
	cat $^ > $@

# the sequencer: a synthesis check (Yosys, read_slang) and the d_cosim image the benches load
rtl: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_synth.log

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv benches/lib/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

build/rtl/sequencer_synth.log: rtl/sequencer.sv
	@mkdir -p build/rtl
	yosys -q -l $@ -p 'read_slang $<; synth -top sequencer; check -assert; stat' > /dev/null

# The sequencer's stock ORFS flow on sky130hd, then its routed design timed at the slow and fast
# corners, the kit's KLayout DRC and Magic and Netgen LVS (flow bench; about 2 minutes on one core).
flow:
	$(PYTHON) benches/flow.py

comma := ,
space := $(empty) $(empty)

# crossings, outside CI: each block's shortest bench at three crossing corners, into doc/crossings.md
CROSS_BENCHES := startup ota headroom cmloop drives loop ph1loop power
CROSS_CORNERS := ss_cold_lowrc,ff_hot_lowvdd_highrc,ff_cold_highrc
crossings: netlist rtl extraction
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j 8 \
	  --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	$(PYTHON) doc/crossings.py build/crossings.log signoff/crossings.toml \
	  "$(subst $(space),$(comma),$(CROSS_BENCHES))" "$(CROSS_CORNERS)" \
	  "of $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" \
	  && exit $$status

# staircase check, outside CI: inl's nine levels in one transient and in nine runs, at tt
staircase: netlist rtl extraction
	signoff sim signoff/staircase.toml inl inl_separate --corner tt -j 2 --out build/staircase

# the readout's start-up from a 1 ms vdd ramp, outside CI (a 1.1 ms transient at tt)
slow-ramp: netlist rtl extraction
	signoff sim signoff/slow_ramp.toml readout_startup_slow --corner tt --out build/slow_ramp

# the model, outside CI: the model bench at tt into build/model (its run folder and the run's
# date and commit in build/model/stamp), the datasheet's spectrum from it, the model's spectra over
# 2^20 samples from its parameters, and a one-cycle sine of 512 samples on the transistors against
# the model (signoff/model_sine.toml, about 20 minutes on one core). doc/model.md holds the results.
MODEL_RUN := build/model
MODEL_TT := $(MODEL_RUN)/spec/model/tt
model-run: netlist rtl extraction
	start="$$(date -u '+%Y-%m-%d %H:%M')"; \
	signoff sim signoff/maucap.toml model --corner tt --out $(MODEL_RUN) && \
	echo "signoff sim of $$start UTC on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" > $(MODEL_RUN)/stamp

model-plot:
	@test -f $(MODEL_TT)/model_spectrum.dat -a -f $(MODEL_RUN)/stamp || \
	  { echo "model-plot: no model run in $(MODEL_RUN): make model-run first"; exit 1; }
	$(PYTHON) model/spectrum_plot.py $(MODEL_TT)/model_spectrum.dat "$$(cat $(MODEL_RUN)/stamp)" doc/model_spectrum.png

model-long:
	@test -f $(MODEL_TT)/maucap_params.svh || \
	  { echo "model-long: no model run in $(MODEL_RUN): make model-run first"; exit 1; }
	$(PYTHON) benches/model.py long $(MODEL_TT) 1048576

model-sine: netlist rtl extraction
	signoff sim signoff/model_sine.toml model_sine --corner tt --out build/model_sine


# the datasheet's curves (doc/ds_*.png, committed) and rows table from a sign-off run's folder:
#   make datasheet RUN=build/signoff/maucap RUN_NAME="the .ci/run of ... on ..."
RUN ?= build/signoff/maucap
datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME, the run's name"; exit 1; }
	$(PYTHON) doc/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)"

# the README's results section from the last sign-off run's report
results:
	$(PYTHON) doc/results_table.py

clean:
	rm -rf build/xschem build/rtl build/layout build/extracted

include layout/Makefile.inc
