# The build of mobilerailguard: its characterisation, tests and sign-off, the detector's layout,
# the behavioural model and the documents written from the runs.

PYTHON ?= python3
CONFIG := signoff/mobilerailguard.toml
BENCHES := iq regulation ilimit flag dropout uv loop startup recovery sensehold limitloop model faulthold \
	reverse dip lostref lostbias otsense loadstart refsag
CHAR := build/characterise
BENCH ?= flag
CORNER ?= tt
AT ?=
DEPS := build/deps.stamp

.PHONY: all characterise test pytest signoff sim sizing deps results crossings clean layout layout-gds layout-png \
	datasheet error-budget model threshold-curve

all: characterise

# Python packages that measure/, sizing/ and tests/ import, from the package registry
$(DEPS):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check spicelib matplotlib pytest
	@mkdir -p build && touch $@

deps: $(DEPS)

# The drawn blocks: Magic in batch from the kit's device generators (layout/NAME.py, with
# layout/kit.py); each has its own sign-off, and the regulator's rows simulate its extraction.
LAYOUT_CELLS := dropout_detector pass_stage ot_sensor
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON) layout/$*.py --out build/layout

# The regulator's benches simulate each drawn block from its extraction with the parallel fingers
# merged (layout/extract.py): finger by finger, the pass array's 2265 fingers made every run ten
# times as long, and the detector's and the sensor's made the flag bench half as long again. The
# pass stage is extracted by layout/extract.py (Magic, flattened first), since its own sign-off
# simulates that netlist too; the detector and the sensor are merged from the sign-off's own
# extraction (`signoff extract` of their configurations, with the schematic's net names, which
# the benches probe), and their own sign-offs simulate it finger by finger.
MERGED := build/layout/pass_stage.merged.spice build/layout/dropout_detector.merged.spice \
	build/layout/ot_sensor.merged.spice
build/layout/pass_stage.merged.spice: build/layout/pass_stage.gds layout/extract.py layout/kit.py
	$(PYTHON) layout/extract.py pass_stage --out build/layout
build/layout/dropout_detector.merged.spice build/layout/ot_sensor.merged.spice: \
  build/layout/%.merged.spice: build/layout/%.gds layout/extract.py signoff/%.toml cells/%.spice
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/extract.py $* --out build/layout --from build/extracted/$*.spice

layout: $(LAYOUTS) $(MERGED)

# the drawn blocks' GDS alone: what a planted layout fault rebuilds, since the merged netlists
# need a layout that matches its schematic
layout-gds: $(LAYOUTS)

# their pictures, doc/NAME_layout.png, from KLayout's Python module (in $PYTHON_EXE)
layout-png: $(LAYOUTS)
	for c in $(LAYOUT_CELLS); do $${PYTHON_EXE:-python3} layout/plot.py build/layout/$$c.gds doc/$${c}_layout.png 900 || exit 1; done

# every bench at tt, in $(CHAR): the README's first command
characterise: $(DEPS) $(LAYOUTS) $(MERGED)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out $(CHAR)

# one bench at one corner, while designing: make sim BENCH=flag CORNER=tt [AT=iload=0.05]
sim: $(DEPS) $(LAYOUTS) $(MERGED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# the main sizes from the sizing equations
sizing: $(DEPS)
	$(PYTHON) -m sizing

# the measurement, sizing and layout tests (the layout's on the drawn GDS)
pytest: $(DEPS) $(LAYOUTS)
	$(PYTHON) -m pytest -q tests

# each drawn block's own sign-off (DRC, LVS, extraction, its row), then the regulator's; every
# configuration runs, and the target fails if any of them failed
SIGNOFF_CONFIGS := $(LAYOUT_CELLS:%=signoff/%.toml) $(CONFIG)
signoff: $(DEPS) $(LAYOUTS) $(MERGED)
	@status=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; exit $$status

# the tests, then the whole sign-off
test: pytest signoff

# everything generated, under build/
clean:
	rm -rf build

# The README's results table, from the last `make test` (every signoff run) and `make characterise`
results:
	$(PYTHON) tools/results_table.py build/signoff/mobilerailguard \
	  "signoff run signoff/mobilerailguard.toml" \
	  $(CHAR) \
	  "make characterise" \
	  $(foreach c,$(LAYOUT_CELLS),build/signoff/$(c) "signoff run signoff/$(c).toml")

# Every bench of the sign-off at the crossings of signoff/crossings.toml, one crossing at a time and at
# most 3 runs at once; doc/crossings.md is the table, misses and errors included
crossings: $(DEPS) $(LAYOUTS) $(MERGED)
	$(PYTHON) tools/crossings.py

# The datasheet. DS_RUNS holds the last `make test` (both sign-off runs); point it at another
# project's build/signoff to read its runs. The application-note benches run here at tt first, and
# the sheet names these commands as their runs.
DS_RUNS ?= build/signoff
FAULTHOLD_SIM := faulthold --corner tt --at iload=0.05,0.001
REVERSE_SIM := reverse --corner tt
datasheet: $(DEPS) $(LAYOUTS) $(MERGED)
	signoff sim $(CONFIG) $(FAULTHOLD_SIM)
	signoff sim $(CONFIG) $(REVERSE_SIM)
	$(PYTHON) tools/datasheet.py $(DS_RUNS) \
	  build/signoff/mobilerailguard.sim.faulthold "signoff sim $(CONFIG) $(FAULTHOLD_SIM)" \
	  build/signoff/mobilerailguard.sim.reverse "signoff sim $(CONFIG) $(REVERSE_SIM)"

# The error budget of the flag's VL/dropout ratio: the budget bench (benches/budget.sp) through
# `signoff sim` at the five corners and over 30 fixed-seed mismatch samples at tt, 10 and 50 mA;
# doc/error-budget.md is generated, with no date, and reproduces byte for byte
error-budget: $(DEPS) $(LAYOUTS) $(MERGED)
	$(PYTHON) tools/error_budget.py

# The behavioural model: OpenVAF compiles it for ngspice (pre_osdi). The `model` bench compiles its
# own copy into its run folder.
OSDI := build/model/ldo.osdi
$(OSDI): model/ldo.va
	@mkdir -p $(dir $@)
	openvaf model/ldo.va -o $@

model: $(OSDI)

# The model's flag thresholds over load and temperature at its typical-corner defaults, through the
# flag bench's deck, at most 3 ngspice at once
threshold-curve: $(DEPS) $(OSDI)
	$(PYTHON) tools/threshold_curve.py --osdi $(OSDI)
