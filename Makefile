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

.PHONY: all netlists lane test check signoff pending plots clean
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
