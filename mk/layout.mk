# Drawn switched-capacitor array: layout, its picture and the merged extraction

PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout layout-wells array-extracted
layout:
	@mkdir -p $(LAYOUT_BUILD) doc
	$(PYTHON_KLAYOUT) layout/sc_array.py $(LAYOUT_BUILD)/sc_array.gds --png doc/sc_array_layout.png

# the isolbox's n-side on VIN and its p-well on VOUT, which LVS does not compare
layout-wells: layout
	$(PYTHON_KLAYOUT) scripts/check_wells.py $(LAYOUT_BUILD)/sc_array.gds

# one kit device per segment and switch, for the loop
array-extracted: layout
	signoff extract signoff/sc_array.toml sc_array -D merged=
	$(PYTHON) scripts/merge_extracted.py $(BUILD)/extracted/sc_array.spice $(BUILD)/extracted/sc_array_merged.spice

# Gate-line and plate wiring of the first drawn array (layout/sc_array.py at
# d7fafed) beside this one's, both from Magic's flat extraction
FIRST_ARRAY := d7fafed
FIRST_BUILD := $(BUILD)/first_array

.PHONY: array-wiring
array-wiring:
	@mkdir -p $(FIRST_BUILD) results
	git show $(FIRST_ARRAY):layout/sc_array.py > $(FIRST_BUILD)/sc_array.py
	$(PYTHON_KLAYOUT) $(FIRST_BUILD)/sc_array.py $(FIRST_BUILD)/sc_array.gds
	signoff extract signoff/sc_array.toml sc_array -D merged= -D gds=$(FIRST_BUILD)
	mv $(BUILD)/extracted/sc_array.spice $(FIRST_BUILD)/sc_array.spice
	$(MAKE) array-extracted
	{ echo "# Written by make array-wiring (scripts/line_caps.py)."; \
	  $(PYTHON) scripts/line_caps.py $(FIRST_BUILD)/sc_array.spice $(BUILD)/extracted/sc_array.spice \
	    --first-name "layout/sc_array.py at $(FIRST_ARRAY), signoff extract" \
	    --compact-name "layout/sc_array.py, signoff extract (make array-extracted)"; } > results/array_wiring.txt
	@cat results/array_wiring.txt
