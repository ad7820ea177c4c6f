# ngspice settings for the loop decks against the baseline, run for run

SETTINGS_BUILD := $(BUILD)/settings
# --reuse keeps the finished runs
SIM_SETTINGS_FLAGS ?=

.PHONY: sim-settings

# array-extracted redraws the layout, so it runs only when the merged netlist is missing
sim-settings: cosim
	@test -f $(BUILD)/extracted/sc_array_merged.spice || $(MAKE) array-extracted
	@mkdir -p $(SETTINGS_BUILD) results
	$(PYTHON) scripts/sim_settings.py $(SIM_SETTINGS_FLAGS) --out $(SETTINGS_BUILD)/sim_settings.txt
	mv $(SETTINGS_BUILD)/sim_settings.txt results/sim_settings.txt
