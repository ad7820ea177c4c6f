# Counter logic, its d_cosim library and the counter studies

COUNTER_RTL := rtl/gaubrel_counter.sv rtl/gaubrel_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COUNTER_DIR := $(BUILD)/counter
SG13G2_LIB ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

COUNTER_SYNTH = read_liberty -lib $(SG13G2_LIB); read_slang -D SYNTHESIS rtl/gaubrel_counter.sv; \
	synth -top gaubrel_counter; dfflibmap -liberty $(SG13G2_LIB); abc -liberty $(SG13G2_LIB); \
	opt_clean; write_json $(COUNTER_DIR)/synth.json; tee -o $(COUNTER_DIR)/stat.txt stat -liberty $(SG13G2_LIB)

.PHONY: cosim cosim_smoke study counter_cells counter_power

cosim: $(COSIM_DIR)/gaubrel_cosim.so

# vlnggen names its library after the first .v source and writes ".so" for
# .sv sources, and it exits 0 when Verilator fails, so the result is checked
# and renamed here.
$(COSIM_DIR)/gaubrel_cosim.so: $(COUNTER_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module gaubrel_cosim \
		$(abspath $(COUNTER_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; \
		echo "cosim: vlnggen built no library, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	mv $(COSIM_DIR)/.so $@

cosim_smoke: cosim
	scripts/run_block.sh cosim_smoke tt | tee $(COSIM_DIR)/smoke.txt
	@grep -q "^tt failures = 0$$" $(COSIM_DIR)/smoke.txt || { echo "cosim_smoke: failed"; exit 1; }

study:
	$(PYTHON) scripts/loop_study.py --out results/loop_study.txt

counter_cells:
	mkdir -p $(COUNTER_DIR)
	yosys -q -l $(COUNTER_DIR)/synth.log -p "$(COUNTER_SYNTH)"
	$(PYTHON) scripts/counter_power.py cells $(COUNTER_DIR)/synth.json --liberty $(SG13G2_LIB) \
		--command "make counter_cells, which runs" \
		--command "yosys -q -p '$(subst $(SG13G2_LIB),LIB,$(COUNTER_SYNTH))'" \
		--command "with LIB = \$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
		--command "and then scripts/counter_power.py cells $(COUNTER_DIR)/synth.json" \
		> $(COUNTER_DIR)/counter_cells.txt
	mv $(COUNTER_DIR)/counter_cells.txt results/counter_cells.txt

counter_power:
	mkdir -p $(COUNTER_DIR)
	$(PYTHON) scripts/counter_power.py table --cells results/counter_cells.txt \
		--liberty $(SG13G2_LIB) > $(COUNTER_DIR)/counter_power.txt
	mv $(COUNTER_DIR)/counter_power.txt results/counter_power.txt
