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
MAGIC    ?= magic
MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
OPENVAF  ?= openvaf
CONFIGS  := $(wildcard signoff/*.toml)
RUNNABLE := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := openloop loop local psrr ripple tracking settling slewing noise quiescent function startup trim model

# The included netlist rules come first, so the default goal is named here.
.DEFAULT_GOAL := all

include xschem/netlist.mk

DRAWN    := davit_input davit_summing davit_output
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.joined.spice)

MODEL    := build/model/davit_rail.osdi

.PHONY: all typical size crossings layout extract model test pytest signoff clean

# ---------------------------------------------------------------------------
# Benches at typical
# ---------------------------------------------------------------------------
all: typical

# The table is printed even when a row is missed, and the status is kept.
# The run gets its own folder, since signoff shortens a long default name.
TYPICAL_OUT := build/typical

typical: netlist extract model
	@rm -rf $(TYPICAL_OUT); status=0; \
	$(SIGNOFF) sim signoff/davit_rail.toml $(BENCHES) --corner tt_3v3_27 --samples 0 -j $(JOBS) \
	    --out $(TYPICAL_OUT) || status=$$?; \
	cat $(TYPICAL_OUT)/spec/table.md || status=1; \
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
# Drawn leaves: GDS under build/, the project's own rules, a picture each
# ---------------------------------------------------------------------------
layout: $(LAYOUTS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)
	@for cell in $(DRAWN); do \
	    $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$$cell.png 640 || exit 1; \
	done
	$(PYTHON_EXE) layout/floorplan.py build/layout/davit_core_floorplan.gds
	$(PYTHON_EXE) layout/picture.py build/layout/davit_core_floorplan.gds doc/davit_floorplan.png 640

# Magic goes on after a Tcl error, so a layout counts only if the script wrote it.
build/layout/%.gds: layout/%.tcl layout/netlist.tcl $(NETLIST_DIR)/%.spice
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

# Magic's extraction (signoff extract runs the match too), fingers joined,
# with the wells off VDD that the layout script wrote
extract: $(EXTRACTED)

WELLS_davit_input := build/layout/davit_input.wells

build/extracted/%.joined.spice: build/layout/%.gds $(NETLIST_DIR)/%.spice davit/extract.py
	$(SIGNOFF) extract signoff/davit_core.toml $* -D joined= --out build/extract.$*
	$(PYTHON) -m davit.extract build/extracted/$*.spice $(NETLIST_DIR)/$*.spice $@ $(WELLS_$*)

# ---------------------------------------------------------------------------
# Verilog-A model, compiled for ngspice
# ---------------------------------------------------------------------------
model: $(MODEL)

$(MODEL): model/davit_rail.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# ---------------------------------------------------------------------------
# Continuous integration
# ---------------------------------------------------------------------------
test: netlist layout model pytest signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout extract model
	@status=0; for config in $(RUNNABLE); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
