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

.PHONY: all netlists lane test check signoff pending plots clean lane-patterns lane-cold-start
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

# Plots for the datasheet; the eye needs a lane run at typical first (make lane)
plots:
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/lane_eye.py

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
