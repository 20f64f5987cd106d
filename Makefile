# VIGIL build and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function threshold dynamics iq

.PHONY: all typical tables study steps steps-check figures test pytest signoff clean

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

figures:
	$(PYTHON) doc/figures.py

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
SIGNOFF_CROSSINGS := crossing-ss_70c crossing-ff_0c crossing-ff_70c_2v2
KIT_CROSSINGS := crossing-ss_passives_low crossing-ff_passives_high
.PHONY: crossings $(SIGNOFF_CROSSINGS) $(KIT_CROSSINGS)

crossings: $(SIGNOFF_CROSSINGS) $(KIT_CROSSINGS)

crossing-ss_70c: CROSSING = --corner ss_cold --at temp=70
crossing-ff_0c: CROSSING = --corner ff_hot --at temp=0
crossing-ff_70c_2v2: CROSSING = --corner ff_hot --at vdd=2.2
crossing-ss_passives_low: CROSSING = --process ss --temp 0 --vdd 2.2 --res low --cap low
crossing-ff_passives_high: CROSSING = --process ff --temp 70 --vdd 3.6 --res high --cap high

$(SIGNOFF_CROSSINGS): crossing-%:
	@mkdir -p build/crossings
	signoff sim signoff/vigil.toml $(CROSSING_BENCHES) $(CROSSING) --samples 0 -j $(CROSSING_CORES) \
		--out build/crossings/$* > build/crossings/$*.log 2>&1; status=$$?; cat build/crossings/$*.log; exit $$status

$(KIT_CROSSINGS): crossing-%:
	@mkdir -p build/crossings
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES) $(CROSSING) \
		--out build/crossings/$* > build/crossings/$*.log 2>&1; status=$$?; cat build/crossings/$*.log; exit $$status

# Threshold spread from the model: the model bench at each corner gives the parameters, then a few
# thousand model dies before and after the production trim. The transistors' own mismatch samples
# are read from the last sign-off run, so run make signoff first.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_DIES ?= 3000
TRANSISTOR_SAMPLES ?= build/signoff/vigil/spec/threshold
.PHONY: model-spread $(addprefix model-,$(MODEL_CORNERS))

$(addprefix model-,$(MODEL_CORNERS)): model-%:
	@mkdir -p build/model
	signoff sim signoff/vigil.toml model --corner $* --samples 0 -j 1 --out build/model/$* \
		> build/model/$*.log 2>&1; status=$$?; tail -3 build/model/$*.log; exit $$status

model-spread: $(addprefix model-,$(MODEL_CORNERS))
	$(PYTHON) -m vigil.spread $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner)/parameters.json) \
		--samples $(MODEL_DIES) --seed 1 --transistors $(TRANSISTOR_SAMPLES) --plot doc/threshold_spread.png \
		> build/model/spread.txt; status=$$?; cat build/model/spread.txt; exit $$status

# Wide mismatch draw, outside CI: the threshold bench on more dies per corner than the sign-off's
# and on another seed, each trimmed at 27 C and measured at 0 and 70 C, then every die listed
MISMATCH_SAMPLES ?= 30
MISMATCH_SEED ?= 7
MISMATCH_CORES ?= 2
MISMATCH_CORNERS ?= tt,ss_cold,ff_hot
.PHONY: mismatch-wide

mismatch-wide:
	@mkdir -p build
	signoff sim signoff/vigil.toml threshold --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) --at temp=0,70 -j $(MISMATCH_CORES) --out build/mismatch-wide \
		> build/mismatch-wide.log 2>&1; tail -3 build/mismatch-wide.log
	$(PYTHON) -m vigil.wide build/mismatch-wide --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) \
		--corners $(MISMATCH_CORNERS) > build/mismatch-wide.txt; status=$$?; cat build/mismatch-wide.txt; exit $$status
