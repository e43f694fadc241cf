# crenel: `make` runs the main job (venv, layouts, LEF, reports, signoff, datasheets);
# `make test` runs the tests and signoff, checks the datasheets, and prints the pending list.
SHELL := /bin/bash
PY ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
# Run as a module from the project's root, so that a copy of the project (a
# signoff fault) runs its own sources and not those the venv was installed from.
CRENEL := $(VPY) -m crenel
STATS := $(VPY) -m crenel.runstats
# Ring cells drawn so far
CELLS := crenel_term100 crenel_ibias crenel_clamp33 crenel_rx
# Drawn after the ring cells, from their GDS; no LEF
ABUT := crenel_abut
# Every cell with a schematic
SCHEMATICS := $(sort $(basename $(notdir $(wildcard cdl/*.cdl))))
# Signoff configurations in the order they run: the central cells first
CONFIGS := signoff/crenel_central.toml signoff/crenel.toml

.PHONY: all venv layout lef lef-update reports spec check-em check-oxide signoff datasheets datasheets-check test pytest route-test kit-clamp kit-pad-hbm stats clean

all: signoff reports datasheets

$(VENV)/.done: requirements.txt pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	$(VPY) -m pip install -q -e .
	touch $@

venv: $(VENV)/.done

layout: venv
	$(CRENEL) layout $(CELLS)
	$(CRENEL) layout $(ABUT)

# Built abstracts go to build/lef; signoff's `rebuilt` compares them with lef/.
lef: layout
	$(CRENEL) lef $(CELLS)

# After a layout change: copy the new abstracts into lef/ and commit them.
lef-update: lef
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) lef/

reports: layout
	$(CRENEL) report

spec: venv
	$(CRENEL) spec

# Current paths of every ring cell against the process's current densities.
check-em: layout
	$(CRENEL) check-em $(CELLS)

# Thick oxide on every MOS with a terminal on a pad net
check-oxide: venv
	$(CRENEL) check-oxide $(SCHEMATICS)

# signoff exits 1 on SIGNOFF FAIL and 2 on ERROR; OPEN (all failures pending) exits 0.
# A configuration runs only when the one before it exited 0.
# Its printed verdict and the commit go into build/signoff/NAME.run.json for the datasheets.
signoff: lef spec
	@set -o pipefail; for c in $(CONFIGS); do \
	  out=build/$$(basename $$c .toml).signoff.out; \
	  $(STATS) run $$c -- signoff run $$c | tee $$out || exit 1; \
	  $(CRENEL) datasheet $$c --record $$out || exit 1; \
	done

datasheets: signoff
	@for c in $(CONFIGS); do $(CRENEL) datasheet $$c || exit 1; done

# Committed datasheets against this run's values.
datasheets-check: signoff
	@for c in $(CONFIGS); do $(CRENEL) datasheet $$c --check || exit 1; done

# One pytest worker a core (PYTEST_WORKERS=0: one process). Every worker runs signoff
# sim in its own temporary folder; tests that share a costly fixture or one bench's runs
# share an xdist group, so that it is made once.
PYTEST_WORKERS ?= auto
pytest: lef
	$(STATS) run pytest -- $(VPY) -m pytest -q -n $(PYTEST_WORKERS) --dist loadgroup

stats:
	@$(STATS) summary $(CONFIGS)

# The ring cells among the kit's pads in OpenROAD, each core-side pin routed to a core cell.
route-test: venv
	$(STATS) run route-test -- $(CRENEL) route-test

# The clamp of the kit's sg13g2_IOPadIOVdd on crenel_clamp33's ESD bench: reports/kit-clamp33.md
kit-clamp: venv
	$(STATS) run kit-clamp -- $(CRENEL) kit-clamp

# The kit's sg13g2_IOPadIn zapped on the pad HBM bench, with extracted crenel_clamp33
# on its rails: reports/kit-pad-hbm.md, whose figures are the pads' binding HBM limits
kit-pad-hbm: layout
	signoff extract signoff/crenel_central.toml crenel_clamp33 --to build/extracted
	$(STATS) run kit-pad-hbm -- $(CRENEL) pad-hbm --kit sg13g2_IOPadIn

test: pytest check-em check-oxide route-test signoff datasheets-check
	@$(MAKE) --no-print-directory stats
	@echo "== signoff/pending"; grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
