# crenel: `make` runs the main job, `make test` passes the tests.
SHELL := /bin/bash
PY := python3
VENV := .venv
VPY := $(VENV)/bin/python
CRENEL := $(VENV)/bin/crenel
CELLS := crenel_term100
CONFIGS := signoff/crenel.toml

.PHONY: all venv layout lef reports spec signoff test pytest signoff-test clean

all: venv layout lef reports spec signoff

$(VENV)/.done: requirements.txt pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	$(VPY) -m pip install -q -e .
	touch $@

venv: $(VENV)/.done

layout: venv
	$(CRENEL) layout $(CELLS)

lef: layout
	$(CRENEL) lef $(CELLS)

reports: layout
	$(CRENEL) report

spec: venv
	$(CRENEL) spec

signoff: layout lef
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pytest: layout lef
	$(VPY) -m pytest -q

signoff-test: layout lef
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: pytest signoff-test
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
