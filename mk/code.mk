# Code bench against the whole loop: the held code's equilibrium from
# benches/array_code.sp next to the loop's own V_inf of run 0

CODE_BUILD := $(BUILD)/code_check
CODE_CORNERS := tt slow fast
CODE_AT := --at vin=0.7,0.8 --at iload=0.2e-3,1e-3
CODE_POINTS := 4
CODE_JOBS ?= 3

.PHONY: code-check record-code-check

# rows that miss at a point still leave its figures, so the status of signoff sim is not used
code-check: cosim
	@test -f $(BUILD)/extracted/sc_array_merged.spice || $(MAKE) array-extracted
	@mkdir -p $(CODE_BUILD) results
	@for corner in $(CODE_CORNERS); do \
	  signoff sim signoff/gaubrel.toml regulation --corner $$corner $(CODE_AT) --samples 0 -j $(CODE_JOBS) \
	    --out $(CODE_BUILD)/$$corner > $(CODE_BUILD)/$$corner.txt 2>&1 || true; \
	done
	@$(MAKE) -s record-code-check

# A point has figures only when run 0 started at the code that the code bench
# measured last and held it, since V_inf of another code says nothing of the bench.
record-code-check:
	@{ echo "# Written by make code-check: signoff sim signoff/gaubrel.toml regulation --corner C $(CODE_AT)"; \
	  echo "# --samples 0 (sc_array from its merged extraction, the other blocks from their schematics, ngspice)."; \
	  echo "# bench_mv is the held code's equilibrium from benches/array_code.sp (settle: code N measured),"; \
	  echo "# loop_mv the loop's V_inf of run 0, difference_mv the loop less the bench."; \
	  for corner in $(CODE_CORNERS); do \
	    for log in $(CODE_BUILD)/$$corner/spec/regulation/*/command.log; do \
	      test -f $$log || continue; \
	      point=$$(basename $$(dirname $$log)); \
	      awk -v point=$$point -f scripts/code_check.awk $$log; \
	    done; \
	  done; } > results/code_bench.txt
	@cat results/code_bench.txt
	@for corner in $(CODE_CORNERS); do \
	  grep -q "^$${corner}_.* difference_mv = " results/code_bench.txt || \
	    { echo "code-check: $$corner gave no figures" >&2; exit 1; }; \
	done
	@! grep -q ' no figures' results/code_bench.txt || { echo "code-check: a point gave no figures" >&2; exit 1; }
	@test $$(grep -c ' difference_mv = ' results/code_bench.txt) -eq $$(( $(words $(CODE_CORNERS)) * $(CODE_POINTS) )) || \
	  { echo "code-check: results/code_bench.txt lacks points" >&2; exit 1; }
