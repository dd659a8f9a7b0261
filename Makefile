# Maucap build: netlists, budget plot, sequencer, tests.
#   make            netlist every leaf block, compile the sequencer, draw the budget plot and the core
#   make layout     draw the core in Magic (build/layout/core.gds; layout/Makefile.inc)
#   make readout    the main job: simulate the readout at tt over C1-C2, print gain, offset, resolution
#   make test       pytest, the core's sign-off, then the whole sign-off (SIGNOFF PASS is the only sign-off)
SHELL := /bin/bash
# the venv that .ci/run makes (numpy, scipy, matplotlib, pytest), first on PATH when it exists
VENV := $(CURDIR)/build/venv/bin
ifneq ($(wildcard $(VENV)/python3),)
export PATH := $(VENV):$(PATH)
endif
PYTHON ?= python3
BLOCKS := ota cmfb chopper ctn bias phases
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
# xschem wants a writable home with a .xschem folder; give it one inside build/ so that
# an empty HOME (CI) works the same as a developer's.
XHOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist rtl plot test readout results crossings staircase slow-ramp clean \
        model-run model-plot model-long model-sine
all: netlist rtl plot layout

# The budget's plot of minimum detectable capacitance against parasitics (generated, committed).
plot: doc/mdc_vs_parasitics.png
doc/mdc_vs_parasitics.png: $(wildcard budget/*.py)
	$(PYTHON) -m budget.plot $@

# The main job: the readout at tt, 1.8 V, 27 C over C1 - C2 (gain), at C1 = C2 without mismatch
# (offset), and its resolution (a few minutes on one core).
readout: netlist rtl layout
	signoff sim signoff/maucap.toml gain --corner tt --at vdd=1.8 --at temp=27
	signoff sim signoff/maucap.toml offset --corner tt --samples 0
	signoff sim signoff/maucap.toml resolution --corner tt

# The tests: the budget's known-answer tests, the drawn core's sign-off, then the whole sign-off. Its
# last line is the verdict; only SIGNOFF PASS is signed off. The pending list is printed first, so the
# verdict stays last.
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

# The drawn core's schematic (its LVS, and the core cell's schematic): spice/core.spice over the
# netlists of its blocks.
build/xschem/core.spice: spice/core.spice build/xschem/ota.spice build/xschem/chopper.spice build/xschem/cmfb.spice
	cat $^ > $@

# The sequencer: a synthesis check (Yosys, read_slang) and the d_cosim image the benches load.
rtl: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_synth.log

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv benches/lib/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

build/rtl/sequencer_synth.log: rtl/sequencer.sv
	@mkdir -p build/rtl
	yosys -q -l $@ -p 'read_slang $<; synth -top sequencer; check -assert; stat' > /dev/null

comma := ,
space := $(empty) $(empty)

# Crossings, outside CI: each block's shortest bench at three crossing corners (doc/crossings.md).
CROSS_BENCHES := startup ota headroom cmloop drives loop ph1loop power
CROSS_CORNERS := ss_cold_lowrc,ff_hot_lowvdd_highrc,ff_cold_highrc
crossings: netlist rtl layout
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j 8 \
	  --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	$(PYTHON) doc/crossings.py build/crossings.log signoff/crossings.toml \
	  "$(subst $(space),$(comma),$(CROSS_BENCHES))" "$(CROSS_CORNERS)" \
	  "of $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" \
	  && exit $$status

# Staircase check, outside CI: inl's nine levels in one transient and in nine runs, at tt.
staircase: netlist rtl layout
	signoff sim signoff/staircase.toml inl inl_separate --corner tt -j 2 --out build/staircase

# The readout's start-up from a 1 ms vdd ramp, outside CI (a 1.1 ms transient at tt).
slow-ramp: netlist rtl layout
	signoff sim signoff/slow_ramp.toml readout_startup_slow --corner tt --out build/slow_ramp

# The model, outside CI: the model bench at tt into build/model (its run folder and the run's
# date and commit in build/model/stamp), the datasheet's spectrum from it, the model's spectra over
# 2^20 samples from its parameters, and a one-cycle sine of 512 samples on the transistors against
# the model (signoff/model_sine.toml, about half an hour on one core). doc/model.md holds the results.
MODEL_RUN := build/model
MODEL_TT := $(MODEL_RUN)/spec/model/tt
model-run: netlist rtl layout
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

model-sine: netlist rtl layout
	signoff sim signoff/model_sine.toml model_sine --corner tt --out build/model_sine

# The README's results section, regenerated from the last sign-off run's report.
results:
	$(PYTHON) doc/results_table.py

clean:
	rm -rf build/xschem build/rtl build/layout

include layout/Makefile.inc
