# mobilerailguard: characterisation, tests and sign-off.
#   make characterise              every bench at the typical corner (the README's first command)
#   make test                      the measurement and sizing tests, then the whole sign-off
#   make sim BENCH=flag CORNER=tt  one bench at one corner, while designing (AT=iload=0.05 optional)
#   make sizing                    print the main sizes from the plan's equations
#   make results                   rewrite the README's results table from the last two runs
#   make crossings                 every bench at the four crossings beyond the five corners, outside
#                                  CI (signoff/crossings.toml): writes doc/crossings.md

PYTHON ?= python3
CONFIG := signoff/mobilerailguard.toml
BENCHES := iq regulation ilimit flag dropout uv loop
BENCH ?= flag
CORNER ?= tt
AT ?=
DEPS := build/deps.stamp

.PHONY: all characterise test pytest signoff sim sizing deps results crossings clean

empty :=
space := $(empty) $(empty)

all: characterise

# Python packages that measure/, sizing/ and tests/ import, from the package registry
$(DEPS):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check spicelib matplotlib pytest
	@mkdir -p build && touch $@

deps: $(DEPS)

characterise: $(DEPS)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0

sim: $(DEPS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

sizing: $(DEPS)
	$(PYTHON) -m sizing

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

# The README's results table, from the last `make test` (signoff run) and `make characterise` folders
results:
	$(PYTHON) tools/results_table.py build/signoff/mobilerailguard \
	  "signoff run signoff/mobilerailguard.toml (schematic)" \
	  "build/signoff/mobilerailguard.sim.$(subst $(space),+,$(BENCHES))" \
	  "make characterise (schematic)"

# Every bench of the sign-off at the crossings of signoff/crossings.toml, one crossing at a time and at
# most 3 runs at once; doc/crossings.md is the table, misses and errors included
crossings: $(DEPS)
	$(PYTHON) tools/crossings.py
