# murlo: benches, tests and sign-off
CONFIG := signoff/murlo.toml
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
# the venv's KLayout module draws with the kit's PCells
KLAYOUT_PYTHON ?= $(PYTHON)

BENCHES := regulation no_load trim dropout quiescent loop psrr load_step fast_release loop_sink_on startup bias_startup noise model amp bias divider

.PHONY: all venv test pytest signoff results schematic layout crossings datasheet offset clean $(BENCHES)

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest klayout psutil
	touch $@

# the core's GDS, drawn when it is missing or older than its script
GDS := build/gds/murlo_core.gds
$(GDS): layout/murlo_core.py $(VENV)/.installed
	$(KLAYOUT_PYTHON) layout/murlo_core.py

# one bench at one corner: make loop CORNER=slow_cold
$(BENCHES): venv $(GDS)
	$(RUN) $(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@

# every bench at tt, then the results table
# signoff sim exits non-zero while a row is missed, and a missed row is a result here, so the
# table is printed whatever, and only a row without a figure fails the target.
NO_FIGURE = | not measured |
results: venv $(GDS)
	-$(RUN) $(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --out build/results
	cat build/results/spec/table.md
	@! grep -q '$(NO_FIGURE)' build/results/spec/table.md || { echo "results: a row has no figure, see build/results"; exit 1; }

# every bench at every corner on the schematic, for the README's schematic column
CORNERS := tt,slow_cold,fast_hot,slow_cold_bcs,fast_hot_1v8
schematic: venv
	-$(RUN) $(SIGNOFF) sim $(CONFIG) $(filter-out trim,$(BENCHES)) --schematic --corner $(CORNERS) --out build/schematic
	-$(RUN) $(SIGNOFF) sim $(CONFIG) trim --schematic --samples 30 --corner tt,slow_cold,fast_hot --out build/schematic_trim
	cat build/schematic/spec/table.md build/schematic_trim/spec/table.md
	@! grep -q '$(NO_FIGURE)' build/schematic/spec/table.md build/schematic_trim/spec/table.md || { echo "schematic: a row has no figure, see build/schematic"; exit 1; }

# the core's GDS and its PNG
layout: venv
	$(KLAYOUT_PYTHON) layout/murlo_core.py --png

# runs outside CI at the crossings of the ranges, recorded in doc/crossings.md
CROSSINGS := runs/crossings.toml
crossings: venv $(GDS)
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) bias amp divider -j 4 --corner fast_hot --at temp=-40 --at vdd=1.8,3.3 --samples 0 --out build/crossings/blocks_ff_cold
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) bias amp divider -j 4 --corner slow_cold,slow_cold_bcs --at temp=85 --samples 0 --out build/crossings/blocks_ss_hot
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) bias amp divider -j 4 --corner slow_cold_bcs,fast_hot_1v8 --samples 0 --out build/crossings/blocks_passives
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) load_step -j 4 --corner fast_hot --at temp=-40 --at vdd=1.8,3.3 --samples 0 --out build/crossings/sink_ff_cold
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) load_step -j 4 --corner slow_cold,slow_cold_bcs --at temp=85 --samples 0 --out build/crossings/sink_ss_hot
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) loop -j 4 --corner slow_cold --at vdd=1.5 --at iload=10m --at cload=0,50p --samples 0 --out build/crossings/loop_1v5
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) dropout_ramp --corner slow_cold --samples 0 --out build/crossings/dropout_ramp
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) trim_step -j 4 --corner tt,slow_cold,fast_hot --at vdd=3.3 --samples 0 --out build/crossings/trim_step
	$(RUN) $(SIGNOFF) sim $(CROSSINGS) loop -j 4 --samples 30 --corner tt,slow_cold_bcs --at vdd=1.8 --at iload=0,100u --at cload=50p --out build/crossings/loop_mismatch

# runs outside CI for the datasheet's plots, on the extracted core, then the plots in doc/plots
DATASHEET := runs/datasheet.toml
datasheet: venv $(GDS)
	$(RUN) $(SIGNOFF) sim $(DATASHEET) load_step_wave --corner tt --at vdd=1.8 --at cload=50p --out build/datasheet/load_step
	$(RUN) $(SIGNOFF) sim $(DATASHEET) fast_release_wave --corner fast_hot_1v8 --at vdd=1.8 --at iload=10m --at cload=50p --out build/datasheet/fast_release
	$(RUN) $(SIGNOFF) sim $(DATASHEET) trim -j 3 --corner tt --samples 30 --out build/datasheet/trim
	$(RUN) $(SIGNOFF) sim $(DATASHEET) dropout_load -j 3 --corner slow_cold --at iload=0.1m,1m,3m,10m --out build/datasheet/dropout
	$(RUN) $(SIGNOFF) sim $(DATASHEET) startup_wave --corner tt --at vdd=1.8 --at iload=10m --at cload=50p --out build/datasheet/startup
	$(RUN) $(SIGNOFF) sim $(DATASHEET) noise --corner tt --at vdd=1.8 --at iload=10m --out build/datasheet/noise
	$(RUN) $(SIGNOFF) sim $(DATASHEET) model -j 3 --corner tt --at vdd=1.8 --at iload=100u,1m,10m --at cload=50p --out build/datasheet/psrr
	$(PYTHON) doc/plots.py build/datasheet doc/plots

# the untrimmed output on 200 samples at three corners, seeded apart from CI, on the extracted
# core, against the trim range; outside CI, its table goes into the design notes
OFFSET_SEED ?= 7
offset: venv $(GDS)
	$(RUN) $(SIGNOFF) sim runs/offset.toml reading --samples 200 --seed $(OFFSET_SEED) --corner tt,slow_cold,fast_hot --out build/offset
	$(PYTHON) -m murlo.offset build/offset/spec/values.csv 200

pytest: venv
	$(PYTHON) -m pytest -q

# the drawn core alone (DRC, LVS, extraction), then the regulator with the core extracted
signoff: venv layout
	status=0; \
	$(RUN) $(SIGNOFF) run signoff/murlo_core.toml || status=1; \
	$(RUN) $(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
