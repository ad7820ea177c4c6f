# Block benches and the settled regulation bench at the corner crossings, run
# once outside CI. Each target rewrites only its own section of results/crossings.txt.

.PHONY: crossings crossings-regulation crossings-test

crossings: crossings-test
	$(PYTHON) scripts/crossings.py --jobs 2 --build $(BUILD)/crossings --out results/crossings.txt

# VIN 0.7 V and 1 mA, one folder and one ngspice thread for each crossing, both at once.
# array-extracted redraws the layout, so it runs only when the merged netlist is missing.
crossings-regulation: crossings-test cosim
	@test -f $(BUILD)/extracted/sc_array_merged.spice || $(MAKE) array-extracted
	$(PYTHON) scripts/crossings.py regulation --jobs 2 --build $(BUILD)/crossings_regulation \
	  --out results/crossings.txt

crossings-test:
	$(PYTHON) -m pytest -q tests/test_crossings.py tests/test_regulation_crossings.py
