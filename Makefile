# VIGIL build and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function threshold dynamics iq

.PHONY: all typical tables study steps steps-check test pytest signoff clean

all: typical

# The macro's main job at the typical corner, one bench at a time
typical:
	@for bench in $(TYPICAL); do signoff sim signoff/vigil.toml $$bench --corner tt --samples 0 || exit 1; done

tables:
	$(PYTHON) -m vigil.tables

study:
	$(PYTHON) -m vigil.study --plot

# Regenerates the committed step table that the trim routine reads
steps:
	$(PYTHON) benches/steps.py

# The same run into build/, which sign-off compares with the committed table
steps-check:
	$(PYTHON) benches/steps.py --out build/steps/tt/steps.csv

pytest:
	$(PYTHON) -m pytest -q tests

# Draws the core into build/layout, where the sign-off checks read it
.PHONY: layout
layout:
	$(PYTHON) layout/core.py

signoff: steps-check layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
