# Switched-capacitor array and phase generators: block benches and their records

ARRAY_BUILD := $(BUILD)/array
ARRAY_CORNERS := tt slow fast ss_cold_capwcs ff_hot_vin07 ff_capbcs
ARRAY_TRANSFER_FIGURES := co_ff|transfer_048|transfer_052|settle_048|settle_052|overshoot_mv|undershoot_mv
ARRAY_CURRENT_FIGURES := (iu_ua|g_us|step_mv)_body_[a-z]+_wn_[0-9]+
ARRAY_SIZING_FIGURES := (transfer|settle)_05?[0-9]+_body_[a-z]+_wn_[0-9]+
ARRAY_LOSS_FIGURES := (loss|ground|vout)_ua_per_unit_w[0-9]+_gate_[a-z]+|vdd_ua_w[0-9]+_gate_[a-z]+
ARRAY_OVERLAP_FIGURES := gap_[a-z_]+_ps|(pa|na)_(rise|fall)_ps|transfer_w64

.PHONY: array array-transfer array-current array-overlap array-cpu
array: array-transfer array-current array-overlap array-cpu

# keep only the named figures and insist on their count: array_figures PATTERN COUNT FILE
array_figures = grep -E '^[a-z_0-9]+ ($(1)) = ' $(3) > $(3).kept; \
	test "$$(wc -l < $(3).kept)" -eq $(2) || { echo "array: expected $(2) figures in $(3)" >&2; exit 1; }

# one-unit transfer at every corner and crossing
array-transfer:
	@mkdir -p $(ARRAY_BUILD)
	@for corner in $(ARRAY_CORNERS); do \
	  scripts/run_block.sh unit_transfer $$corner $(ARRAY_BUILD)/unit_transfer/$$corner || exit 1; \
	done > $(ARRAY_BUILD)/unit_transfer.raw
	@$(call array_figures,$(ARRAY_TRANSFER_FIGURES),42,$(ARRAY_BUILD)/unit_transfer.raw)
	@{ echo "# One-unit transfer, schematic, deck unit_transfer, VOUT from 0.48 and 0.52 V through 0.5 ohm"; \
	  cat $(ARRAY_BUILD)/unit_transfer.raw.kept; } > results/unit_transfer.txt
	@cat results/unit_transfer.txt

# switch sizing at slow, unit current and code step at fast, loss at fast with VIN 0.7 V
array-current:
	@mkdir -p $(ARRAY_BUILD)
	@scripts/run_block.sh unit_sizing slow $(ARRAY_BUILD)/unit_sizing/slow > $(ARRAY_BUILD)/unit_sizing.raw
	@$(call array_figures,$(ARRAY_SIZING_FIGURES),32,$(ARRAY_BUILD)/unit_sizing.raw)
	@scripts/run_block.sh unit_current fast $(ARRAY_BUILD)/unit_current/fast > $(ARRAY_BUILD)/unit_current.raw
	@$(call array_figures,$(ARRAY_CURRENT_FIGURES),24,$(ARRAY_BUILD)/unit_current.raw)
	@scripts/run_block.sh unit_loss ff_hot_vin07 $(ARRAY_BUILD)/unit_loss/ff_hot_vin07 > $(ARRAY_BUILD)/unit_loss.raw
	@$(call array_figures,$(ARRAY_LOSS_FIGURES),16,$(ARRAY_BUILD)/unit_loss.raw)
	@{ echo "# Whole unit current into VOUT, its slope and the code step at 0.2 mA, schematic, deck unit_current"; \
	  cat $(ARRAY_BUILD)/unit_current.raw.kept; \
	  echo "# Switch sizing at VOUT 0.48 and 0.52 V through 0.5 ohm, schematic, deck unit_sizing"; \
	  cat $(ARRAY_BUILD)/unit_sizing.raw.kept; \
	  echo "# Current lost to ground per enabled unit, PMOS gates swung to VIN or VDD, schematic, deck unit_loss"; \
	  cat $(ARRAY_BUILD)/unit_loss.raw.kept; } > results/unit_current.txt
	@cat results/unit_current.txt

# gate edges and non-overlap of segment 6
array-overlap:
	@mkdir -p $(ARRAY_BUILD)
	@for corner in slow fast; do \
	  scripts/run_block.sh segment_overlap $$corner $(ARRAY_BUILD)/segment_overlap/$$corner || exit 1; \
	done > $(ARRAY_BUILD)/segment_overlap.raw
	@$(call array_figures,$(ARRAY_OVERLAP_FIGURES),28,$(ARRAY_BUILD)/segment_overlap.raw)
	@cat $(ARRAY_BUILD)/segment_overlap.raw.kept

# CPU seconds per simulated microsecond of segment 6 with its generator
array-cpu:
	@mkdir -p $(ARRAY_BUILD)
	@/usr/bin/time -f "%U %S" -o $(ARRAY_BUILD)/segment_cpu.time \
	  scripts/run_block.sh segment_cpu tt $(ARRAY_BUILD)/segment_cpu/tt > $(ARRAY_BUILD)/segment_cpu.raw
	@grep -q '^tt simulated_us = ' $(ARRAY_BUILD)/segment_cpu.raw || { echo "array: segment_cpu printed no length" >&2; exit 1; }
	@awk '/simulated_us/ { length_us = $$4 } END { \
	  getline times < "$(ARRAY_BUILD)/segment_cpu.time"; split(times, t, " "); \
	  printf "tt cpu_s_per_us = %.2f\n", (t[1] + t[2])/length_us }' $(ARRAY_BUILD)/segment_cpu.raw
