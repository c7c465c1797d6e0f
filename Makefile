# murlo: benches, tests and sign-off
CONFIG := signoff/murlo.toml
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

BENCHES := regulation no_load trim dropout quiescent loop psrr load_step startup bias_startup noise amp bias divider

.PHONY: all venv test pytest signoff results layout clean $(BENCHES)

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest
	touch $@

# one bench at one corner: make loop CORNER=slow_cold
$(BENCHES): venv
	$(RUN) $(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@

# every bench at tt, then the results table
results: venv
	$(RUN) $(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --out build/results
	cat build/results/spec/table.md

# the core's GDS and its PNG
layout:
	$(PYTHON_EXE) layout/murlo_core.py --png

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv
	$(RUN) $(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
