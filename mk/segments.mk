# Per-unit lines of the array's segments, the code's current at the major carries
# and the mode step, on the merged extraction at tt, slow and fast (outside CI)

SEGMENTS_BUILD := $(BUILD)/segments
# one ngspice thread a run, at most 3 runs at once
SEGMENTS_JOBS ?= 3

.PHONY: segments

# array-extracted redraws the layout, so it runs only when the merged netlist is missing
segments:
	@test -f $(BUILD)/extracted/sc_array_merged.spice || $(MAKE) array-extracted
	@rm -rf $(SEGMENTS_BUILD)
	@mkdir -p $(SEGMENTS_BUILD) results
	$(PYTHON) scripts/segments.py --jobs $(SEGMENTS_JOBS) --build $(SEGMENTS_BUILD) \
	  --out $(SEGMENTS_BUILD)/segments.txt --written-by "make segments"
	@mv $(SEGMENTS_BUILD)/segments.txt results/segments.txt
	@cat results/segments.txt
