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
