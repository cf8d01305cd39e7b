# ---------------------------------------------------------------------------
# Makefile    Davit-rail netlists, sizing, benches and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
JOBS     ?= 2
# About 60 minutes on 8 cores
SIZE_FLAGS ?= --evaluations 200 --iterations 5

export PDK_ROOT ?= /opt/pdk
export PDK      ?= ihp-sg13g2
CONFIGS  := $(wildcard signoff/*.toml)
RUNNABLE := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := openloop loop psrr tracking settling noise quiescent function startup trim

# The included netlist rules come first, so the default goal is named here.
.DEFAULT_GOAL := all

include xschem/netlist.mk

.PHONY: all typical size crossings test pytest signoff clean

# ---------------------------------------------------------------------------
# Benches at typical
# ---------------------------------------------------------------------------
all: typical

# The table is printed even when a row is missed, and the status is kept.
typical: netlist
	@status=0; \
	$(SIGNOFF) sim signoff/davit_rail.toml $(BENCHES) --corner tt_3v3_27 --samples 0 -j $(JOBS) || status=$$?; \
	cat build/signoff/davit_rail.sim.$$(echo $(BENCHES) | tr " " "+")/spec/table.md || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Sizing: writes sizing/history.csv, sizing/sizes.json and the schematics
# ---------------------------------------------------------------------------
size: netlist
	$(PYTHON) -m davit.size $(SIZE_FLAGS)
	rm -f $(DAVIT_SPICE)
	$(MAKE) netlist

# ---------------------------------------------------------------------------
# Crossings of the ranges: writes doc/crossings.rst, misses too
# ---------------------------------------------------------------------------
crossings: netlist
	$(PYTHON) -m davit.crossings -j $(JOBS)

# ---------------------------------------------------------------------------
# Continuous integration
# ---------------------------------------------------------------------------
test: netlist pytest signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@status=0; for config in $(RUNNABLE); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
