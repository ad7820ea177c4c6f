# Window comparator: block benches, fixed-seed mismatch runs and their record

CMP_BUILD := $(BUILD)/comparator
CMP_CORNERS := tt slow fast ss_cold_capwcs ff_hot_vin07 ff_capbcs
CMP_FIGURES := td_(hi|lo)_ns_(52|48)|idd_ua|idd_toggle_ua|ref_[a-z_]+_(uv|mv)|hi_steady|sim_us
CMP_KICK_FIGURES := shift_(up_|down_)?mv|offset_ideal_mv
CMP_OFFSET_FIGURES := offset_(up_|down_)?mv|hysteresis_mv
CMP_MC_SAMPLES := 30
CMP_NOISE_CORNERS := tt slow fast

.PHONY: comparator comparator-test comparator-bench comparator-kick comparator-offset \
	comparator-mc comparator-cpu comparator-results comparator-noise

comparator: comparator-test comparator-bench comparator-kick comparator-offset \
	comparator-mc comparator-cpu comparator-results

comparator-test:
	$(PYTHON) -m pytest -q tests/test_comparator_offset.py

# run DECK at the listed corners and keep the named figures: cmp_run DECK FIGURES CORNERS
cmp_run = mkdir -p $(CMP_BUILD); \
	for corner in $(3); do \
	  scripts/run_block.sh $(1) $$corner $(CMP_BUILD)/$(1)/$$corner || exit 1; \
	done > $(CMP_BUILD)/$(1).raw; \
	grep -E '^[a-z_0-9]+ ($(2)) = ' $(CMP_BUILD)/$(1).raw > $(CMP_BUILD)/$(1).rec; \
	cat $(CMP_BUILD)/$(1).rec

# decision time, supply current and REF ripple at every corner and crossing
comparator-bench:
	@$(call cmp_run,comparator,$(CMP_FIGURES),$(CMP_CORNERS))

# threshold shift from the REF kick (5 kOhm against an ideal source)
comparator-kick:
	@$(call cmp_run,comparator_kick,$(CMP_KICK_FIGURES),tt slow fast)

# offset without mismatch, REF from 5 kOhm
comparator-offset:
	@$(call cmp_run,comparator_offset,$(CMP_OFFSET_FIGURES),tt slow fast)

# fixed-seed mismatch runs, seeds 1 to 30, at every corner
comparator-mc:
	@mkdir -p $(CMP_BUILD)
	@for corner in tt slow fast; do \
	  $(PYTHON) scripts/comparator_offset.py run --corner $$corner --samples $(CMP_MC_SAMPLES) \
	    --first-seed 1 --jobs 2 --out $(CMP_BUILD)/offset_mc/$$corner > $(CMP_BUILD)/offset_mc_$$corner.raw || exit 1; \
	  sed "s/^/$$corner /" $(CMP_BUILD)/offset_mc_$$corner.raw; \
	done > $(CMP_BUILD)/offset_mc.rec
	@cat $(CMP_BUILD)/offset_mc.rec

# CPU seconds per simulated microsecond of the comparator bench, and the PSP count
comparator-cpu:
	@mkdir -p $(CMP_BUILD)
	@/usr/bin/time -f "%U %S" -o $(CMP_BUILD)/cpu.time \
	  scripts/run_block.sh comparator tt $(CMP_BUILD)/cpu/tt > $(CMP_BUILD)/cpu.raw
	@sim=$$(sed -n 's/^tt sim_us = //p' $(CMP_BUILD)/cpu.raw); \
	  test -n "$$sim" || { echo "comparator: the bench printed no sim_us" >&2; exit 1; }; \
	  psp=$$(grep -cE '^X[A-Z0-9]+ .* sg13_lv_[np]mos ' circuits/window_comparator.spice); \
	  awk -v sim="$$sim" -v psp="$$psp" '{ printf "tt cpu_s_per_us = %.3g\ntt psp_instances = %d\n", ($$1 + $$2) / sim, psp }' \
	    $(CMP_BUILD)/cpu.time > $(CMP_BUILD)/cpu.rec
	@cat $(CMP_BUILD)/cpu.rec

# decision noise of both comparators, estimate from .noise
comparator-noise:
	$(PYTHON) -m pytest -q tests/test_comparator_noise.py
	@for corner in $(CMP_NOISE_CORNERS); do \
	  scripts/run_block.sh comparator_noise $$corner $(CMP_BUILD)/comparator_noise/$$corner > /dev/null || exit 1; \
	done
	@$(PYTHON) scripts/comparator_noise.py report \
	  $(foreach corner,$(CMP_NOISE_CORNERS),$(corner)=$(CMP_BUILD)/comparator_noise/$(corner)/run.log) \
	  > $(CMP_BUILD)/comparator_noise.txt
	@mkdir -p results
	@cp $(CMP_BUILD)/comparator_noise.txt results/comparator_noise.txt
	@cat results/comparator_noise.txt

comparator-results:
	@for part in comparator comparator_kick comparator_offset offset_mc cpu; do \
	  test -s $(CMP_BUILD)/$$part.rec || { echo "comparator: no record $(CMP_BUILD)/$$part.rec" >&2; exit 1; }; \
	done
	@{ echo "# Window comparator, schematic, ngspice, written by make comparator (mk/comparator.mk). Figures are 'corner name = value'."; \
	  echo "# Targets: decision at most 4 ns at slow, offset sigma at most 1.2 mV, about 4 uA per comparator."; \
	  echo "# Deck comparator: decision time (CLK 50% to HI/LO 50%, 2 mV overdrive, inputs at 0.52 and 0.48 V),"; \
	  echo "# VDD current with a steady and with an alternating decision, REF against its 5 kOhm source"; \
	  cat $(CMP_BUILD)/comparator.rec; \
	  echo "# Deck comparator_kick: threshold with REF from 5 kOhm minus threshold with REF held ideal"; \
	  cat $(CMP_BUILD)/comparator_kick.rec; \
	  echo "# Deck comparator_offset: slow ramp, no mismatch, REF from 5 kOhm"; \
	  cat $(CMP_BUILD)/comparator_offset.rec; \
	  echo "# Deck comparator_offset with mos_*_mismatch, seeds 1 to $(CMP_MC_SAMPLES) (scripts/comparator_offset.py)"; \
	  cat $(CMP_BUILD)/offset_mc.rec; \
	  echo "# Deck comparator at tt: CPU seconds per simulated microsecond, PSP instances of one comparator"; \
	  cat $(CMP_BUILD)/cpu.rec; } > results/comparator.txt
	@cat results/comparator.txt
