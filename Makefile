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

# Shortest benches at the crossings of the specification's ranges, outside CI
# threshold stands for the detector, trim array and hysteresis pair, function for the filter and driver.
# No locked corner holds the passive crossings, so benches/crossings.py runs them with the kit's header.
CROSSING_BENCHES := threshold function
CROSSING_CORES ?= 2
CROSSINGS := ss_70c ff_0c ff_70c_2v2 ss_passives_low ff_passives_high
.PHONY: crossings $(addprefix crossing-,$(CROSSINGS))

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-ss_70c:
	@mkdir -p build/crossings
	signoff sim signoff/vigil.toml $(CROSSING_BENCHES) --corner ss_cold --at temp=70 --samples 0 -j $(CROSSING_CORES) \
		--out build/crossings/ss_70c > build/crossings/ss_70c.log 2>&1; status=$$?; cat build/crossings/ss_70c.log; exit $$status

crossing-ff_0c:
	@mkdir -p build/crossings
	signoff sim signoff/vigil.toml $(CROSSING_BENCHES) --corner ff_hot --at temp=0 --samples 0 -j $(CROSSING_CORES) \
		--out build/crossings/ff_0c > build/crossings/ff_0c.log 2>&1; status=$$?; cat build/crossings/ff_0c.log; exit $$status

crossing-ff_70c_2v2:
	@mkdir -p build/crossings
	signoff sim signoff/vigil.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=2.2 --samples 0 -j $(CROSSING_CORES) \
		--out build/crossings/ff_70c_2v2 > build/crossings/ff_70c_2v2.log 2>&1; status=$$?; cat build/crossings/ff_70c_2v2.log; exit $$status

crossing-ss_passives_low:
	@mkdir -p build/crossings
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES) --process ss --temp 0 --vdd 2.2 --res low --cap low \
		--out build/crossings/ss_passives_low > build/crossings/ss_passives_low.log 2>&1; status=$$?; cat build/crossings/ss_passives_low.log; exit $$status

crossing-ff_passives_high:
	@mkdir -p build/crossings
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES) --process ff --temp 70 --vdd 3.6 --res high --cap high \
		--out build/crossings/ff_passives_high > build/crossings/ff_passives_high.log 2>&1; status=$$?; cat build/crossings/ff_passives_high.log; exit $$status
