# Gaubrel build, block benches and studies

PYTHON ?= python3
NGSPICE ?= ngspice
BUILD := build

.PHONY: all test clean
all: cosim

# block bench at one corner: make block DECK=unit_transfer CORNER=slow
DECK ?=
CORNER ?= tt

.PHONY: block
block:
	@test -n "$(DECK)" || { echo "set DECK"; exit 2; }
	@scripts/run_block.sh $(DECK) $(CORNER)

include $(wildcard mk/*.mk)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# block benches, recorded at the corners and the crossings
BLOCK_CORNERS := tt slow fast ss_cold_capwcs ff_hot_vin07 ff_capbcs

.PHONY: clock-gate
clock-gate:
	scripts/record_block.sh clock_gate results/clock_gate.txt $(BLOCK_CORNERS)

# fresh machine: Python packages and the counter library
.PHONY: setup
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(MAKE) cosim

# main job: the start-up bench at the typical corner
.PHONY: startup-tt
startup-tt: array-extracted
	signoff sim signoff/gaubrel.toml startup --corner tt

# 30 us light-load approach to 0.2 mA from both sides, on transistors
APPROACH_CORNER ?= tt

.PHONY: approach
approach: cosim
	scripts/record_approach.sh $(APPROACH_CORNER) results/approach_$(APPROACH_CORNER).txt
