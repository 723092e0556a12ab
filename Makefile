# METRA build: leaf netlists from xschem, then the benches through signoff.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/metra.toml
CORNER ?= typical
SCHEMATICS := $(wildcard cells/*.sch)
CELLS := $(basename $(notdir $(SCHEMATICS)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM_FLAGS := --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x

.PHONY: all netlists lane test check signoff pending plots clean lane-patterns lane-cold-start crossings \
	model-params monitor-sweep flow single-loads wire-loads lane-second-draw
.SECONDARY:

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch $(wildcard cells/sym/*.sym) xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1)

build/cells/%.spice: build/xschem/%.spice cells/%.sch metra/netlist.py
	$(PYTHON) -m metra.netlist $< cells/$*.sch -o $@

# Lane at one corner, with its figures
lane: netlists
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Everything CI runs: netlists, measurement tests, the whole sign-off, then the open list
check: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Plots for the datasheet, from a whole sign-off run's bench folders (make signoff first)
RUNS ?= build/signoff/metra/spec
plots:
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/eye_overlay.py $(RUNS)/lane/typical doc/img/model_eye_overlay_typical.png
	$(PYTHON) doc/plots/bathtub.py $(RUNS)/model/slow doc/img/model_bathtub_slow.png
	$(PYTHON) doc/plots/training_trace.py $(RUNS)/logic/typical doc/img/logic_training_trace_typical.png
	$(PYTHON) doc/plots/eye_scan.py $(RUNS)/logic/typical doc/img/logic_eye_scan_typical.png
	$(PYTHON) doc/plots/slice_waveforms.py $(RUNS)/lane/typical doc/img/slice_waveforms_typical.png

# Review finding R3, outside CI: the lane with its pattern starting on a 1 (the lane bench starts
# on a 0), and a copy whose photocurrent starts at 0 A, which the lane bench must refuse.
COLD := build/cold_start
lane-patterns: netlists
	signoff sim $(CONFIG) lane_first_one --corner $(CORNER)

lane-cold-start:
	rm -rf $(COLD) && mkdir -p $(COLD)
	git ls-files | tar -cf - -T - | tar -xf - -C $(COLD)
	patch -d $(COLD) -p1 < tests/cases/lane_cold_start.patch
	$(MAKE) -C $(COLD) netlists
	cd $(COLD) && if signoff sim $(CONFIG) lane --corner $(CORNER) > run.log 2>&1; then \
	    echo "lane-cold-start: the lane accepted a run started at 0 A"; exit 1; fi
	grep -m1 -o "exited with 1: lane: [^;]*" $(COLD)/run.log || (cat $(COLD)/run.log; exit 1)
	@echo "lane-cold-start: the lane refused the run started at 0 A"

# The lane at slow on a second mismatch draw, outside CI (review findings P11 and P12): bench
# lane_second_draw, seed 7102 in place of the lane's own draw.
lane-second-draw: netlists
	signoff sim $(CONFIG) lane_second_draw --corner slow --out build/lane_second_draw

# Crossings of the specification's ranges, outside CI: each block's shortest bench, the model and the
# lane at four crossings, every run in its own folder. make -j crossings runs them side by side.
CROSS := build/crossings
CROSSING_BENCHES := lane model delay demux sampler loops amp noise tia
CROSSING_slow_cold := --corner slow --at temp=0
CROSSING_fast_hot_low := --corner fast --at temp=110 --at vdd=0.665
CROSSING_slow_low_passives := --corner slow --at res_scale=0.85 --at cap_scale=0.85
CROSSING_fast_high_passives := --corner fast --at res_scale=1.15 --at cap_scale=1.15
CROSSING_NAMES := slow_cold fast_hot_low slow_low_passives fast_high_passives
# The lanes come first, because they take longest.
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach name,$(CROSSING_NAMES),$(CROSS)/$(name)/$(bench).log))

# A run that misses a row or fails is recorded, not stopped on.
$(CROSS)/%.log: | netlists
	@mkdir -p $(@D)
	-signoff sim $(CONFIG) $(notdir $*) $(CROSSING_$(patsubst %/,%,$(dir $*))) --out $(CROSS)/$*.run > $@ 2>&1

crossings: $(CROSSING_LOGS)
	$(PYTHON) -m metra.crossings $(CROSS) doc/corners_results.rst

# Parameter files of the real-number models (rnm/params), outside CI: bench model_params at each corner,
# with the monitor clock's whole delay table measured. The logic bench reads these files.
model-params: netlists
	$(PYTHON) -m metra.params --out build/model_params

# The monitor's capture on transistors at every phase select, delay code and capture edge, outside CI
# (review finding M4); the monitor bench computes the same margins from its delay table and latencies.
MONITOR_CORNER ?= typical
monitor-sweep: netlists
	signoff sim $(CONFIG) monitor_sweep --corner $(MONITOR_CORNER) --out build/monitor_sweep

# TIA wire loads as drawn, outside CI. The sign-off runs them doubled (spice/params.spice), so this runs
# a copy of the tracked tree with tia_wire=1: the tia, noise, loops and model benches at each corner and
# the lane at slow, every run in its own folder. A run that misses a row or fails does not stop the
# others; the target fails at the end and names it. make wire-loads then tabulates them against a
# whole sign-off run (make signoff first).
SINGLE := build/single_loads
single-loads:
	rm -rf $(SINGLE) && mkdir -p $(SINGLE)/tree
	git ls-files | tar -cf - -T - | tar -xf - -C $(SINGLE)/tree
	sed -i 's/tia_wire=2/tia_wire=1/' $(SINGLE)/tree/spice/params.spice
	grep -q '^\.param mm=1 tia_wire=1$$' $(SINGLE)/tree/spice/params.spice
	$(MAKE) -C $(SINGLE)/tree netlists
	cd $(SINGLE)/tree && failed=""; \
	for corner in typical slow fast; do \
	    for bench in tia noise loops model; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner --out ../$${bench}_$$corner \
	            || failed="$$failed $${bench}_$$corner"; \
	    done; \
	done; \
	signoff sim $(CONFIG) lane --corner slow --out ../lane_slow || failed="$$failed lane_slow"; \
	if [ -n "$$failed" ]; then echo "single-loads: a row missed or a run failed in:$$failed"; exit 1; fi

wire-loads:
	$(PYTHON) -m metra.wire_loads $(SINGLE) $(RUNS) -o doc/wire_loads.rst

# The logic through the stock OpenROAD flow outside sign-off, with its figures and the routed layout's plot.
# The plot needs the Python that carries the klayout module.
FLOW_RUN := build/flow
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
flow:
	$(PYTHON) -m metra.flow_bench --out $(FLOW_RUN)
	$(KLAYOUT_PYTHON) doc/plots/logic_layout.py $(FLOW_RUN) doc/img/logic_layout.png
