# Block benches at the corner crossings, run once outside CI

.PHONY: crossings crossings-test

crossings: crossings-test
	$(PYTHON) scripts/crossings.py --jobs 2 --build $(BUILD)/crossings --out results/crossings.txt

crossings-test:
	$(PYTHON) -m pytest -q tests/test_crossings.py
