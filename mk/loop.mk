# Settled regulation records, the fast-corner yield run and the frozen-counter run

LOOP_BUILD := $(BUILD)/loop
FAST_LIGHT := --corner fast --at vin=0.8 --at iload=0.2e-3
YIELD_SAMPLES := 20
YIELD_JOBS ?= 8
REGULATION_RUNS := build/signoff/gaubrel.sim.regulation/spec/regulation

.PHONY: regulation-edge regulation-frozen yield

# one point at fast, VIN 0.8 V, 0.2 mA, with every run's decision
regulation-edge: cosim array-extracted
	@mkdir -p $(LOOP_BUILD)
	signoff sim signoff/gaubrel.toml regulation $(FAST_LIGHT) --samples 0 > $(LOOP_BUILD)/edge.txt 2>&1 || true
	@{ echo "# Written by make regulation-edge: signoff sim signoff/gaubrel.toml regulation $(FAST_LIGHT) --samples 0"; \
	  echo "# (sc_array from its merged extraction, the other blocks from their schematics, ngspice),"; \
	  echo "# with the restart decisions of scripts/settle.py. The rows efficiency"; \
	  echo "# (1 mA) and quiescent (tt) do not apply at this point and are printed only because --at sets it."; \
	  grep -h . $(REGULATION_RUNS)/*/command.log; \
	  grep -vE '^(Not a sign-off|$$)' $(LOOP_BUILD)/edge.txt; } > results/regulation_fast_edge.txt
	@cat results/regulation_fast_edge.txt

# the project with its drawn array in folder $(1), patch $(2) applied and the counter rebuilt
patched_copy = rm -rf $(1) && mkdir -p $(1) && \
	git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $(1) && \
	cp --parents -r build/layout build/extracted $(1) && \
	cd $(1) && patch -s -p1 < $(2) && $(MAKE) -s cosim

# the same point with the counter's outputs frozen at PRESET: its rows must fail
regulation-frozen: array-extracted
	$(call patched_copy,$(LOOP_BUILD)/frozen,tests/cases/frozen_counter.patch)
	cd $(LOOP_BUILD)/frozen && signoff sim signoff/gaubrel.toml regulation $(FAST_LIGHT) --samples 0 \
	  > ../frozen.txt 2>&1 || true
	@{ echo "# Written by make regulation-frozen: the fast point of make regulation-edge on a copy"; \
	  echo "# with tests/cases/frozen_counter.patch applied (sc_array from its merged extraction, ngspice)."; \
	  echo "# Every row must fail;"; \
	  echo "# efficiency (1 mA) and quiescent (tt) do not apply at this point and appear only because --at sets it."; \
	  grep -h . $(LOOP_BUILD)/frozen/$(REGULATION_RUNS)/*/command.log; \
	  grep -vE '^(Not a sign-off|$$)' $(LOOP_BUILD)/frozen.txt; } > results/regulation_frozen.txt
	@cat results/regulation_frozen.txt
	@! grep -q '^row [a-z_]*, met' results/regulation_frozen.txt || { echo "frozen counter: a row passed" >&2; exit 1; }

# 20 fixed-seed mismatch samples at fast, VIN 0.8 V, 0.2 mA, approached from above
# and from below; each approach is its own target and record
YIELD_SIDES := above below

.PHONY: $(YIELD_SIDES:%=yield-%) $(YIELD_SIDES:%=record-yield-%)
yield: $(YIELD_SIDES:%=yield-%)

# a sample that fails still gives a line, so the status of signoff sim is not used here
$(YIELD_SIDES:%=yield-%): yield-%: cosim array-extracted
	@mkdir -p $(LOOP_BUILD)
	GAUBREL_APPROACH=$* signoff sim signoff/gaubrel.toml regulation $(FAST_LIGHT) \
	  --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) --out $(LOOP_BUILD)/yield_$* \
	  > $(LOOP_BUILD)/yield_$*.txt 2>&1 || true
	$(MAKE) -s record-yield-$*

# one line a run, failures too; the record fails unless every run of the approach is in it
$(YIELD_SIDES:%=record-yield-%): record-yield-%:
	@test -d $(LOOP_BUILD)/yield_$*/spec/regulation || { echo "record-yield-$*: no runs in $(LOOP_BUILD)/yield_$*" >&2; exit 1; }
	@{ echo "# Written by make yield-$*: GAUBREL_APPROACH=$* signoff sim signoff/gaubrel.toml regulation"; \
	  echo "# $(FAST_LIGHT) --samples $(YIELD_SAMPLES), first code four $(if $(filter above,$*),above,below) the technique's own;"; \
	  echo "# sc_array from its merged extraction, the other blocks from their schematics, ngspice."; \
	  echo "# One line a run, failures too (FAILED: the point printed no figures)."; \
	  for log in $(LOOP_BUILD)/yield_$*/spec/regulation/*/command.log; do \
	    run=$$(dirname $$log); \
	    echo "$* $$(basename $$run) $$(grep -hE '^(error_mv|equilibrium_mv|code_held|restarts|runs|trip_[a-z]+_mv) = ' $$log \
	      | tr '\n' ' ' | sed 's/ = /=/g') $$(grep -q '^restarts = ' $$log || echo FAILED)"; \
	    grep -h 'settle: .*settled' $$log | tail -n 1 | sed 's/^/    /'; \
	  done; \
	  grep -h '^regulation' $(LOOP_BUILD)/yield_$*.txt; } > results/yield_fast_$*.txt
	@test $$(grep -c '^$* ' results/yield_fast_$*.txt) -eq $$(( $(YIELD_SAMPLES) + 1 )) || \
	  { echo "record-yield-$*: results/yield_fast_$*.txt does not hold $(YIELD_SAMPLES) samples and the nominal run" >&2; exit 1; }
	@cat results/yield_fast_$*.txt

# trip points of the short comparator bench against a fine ramp of the whole loop, at tt, slow and fast
TRIP_CORNERS := tt slow fast

.PHONY: trip-check
trip-check: cosim array-extracted
	@mkdir -p $(LOOP_BUILD)
	@for corner in $(TRIP_CORNERS); do \
	  rm -rf $(LOOP_BUILD)/trip_check_$$corner; \
	  GAUBREL_TRIP_CHECK=1 signoff sim signoff/gaubrel.toml regulation --corner $$corner --at vin=0.7 --at iload=1e-3 \
	    --samples 0 --out $(LOOP_BUILD)/trip_check_$$corner > $(LOOP_BUILD)/trip_check_$$corner.txt 2>&1 || true; \
	done
	@{ echo "# Written by make trip-check: GAUBREL_TRIP_CHECK=1 signoff sim signoff/gaubrel.toml regulation --corner C"; \
	  echo "# (sc_array from its merged extraction, the other blocks from their schematics, ngspice). trip_*_mv come from"; \
	  echo "# the short comparator bench (benches/trips.sp, 0.5 mV a cycle, the last decision with the flag clear),"; \
	  echo "# loop_trip_*_mv from the whole loop on a ramp of 0.1 mV a cycle across them, the array off and the load"; \
	  echo "# returned; trip_miss_mv is how far a loop trip point lies outside the bench's 0.5 mV bracket."; \
	  for corner in $(TRIP_CORNERS); do \
	    grep -hE '^(loop_)?trip_[a-z_]+ = ' $(LOOP_BUILD)/trip_check_$$corner/spec/regulation/*/command.log \
	      | sed "s/^/$$corner /"; \
	  done; } > results/trip_points.txt
	@cat results/trip_points.txt
	@test $$(grep -c ' trip_miss_mv = ' results/trip_points.txt) -eq 3 || { echo "trip-check: a corner gave no figures" >&2; exit 1; }
	@awk '/ trip_miss_mv = / { if ($$4 > 0) { print "trip-check: " $$1 " lies " $$4 " mV outside the bracket" > "/dev/stderr"; bad = 1 } } \
	  END { exit bad }' results/trip_points.txt

# tt, VIN 0.7 V, 1 mA approached from above, so the loop keeps the code whose
# equilibrium lies nearest the high trip point, with each comparator's noise at
# its input (tests/cases/comparator_noise.patch on a copy)
.PHONY: noise-trip
noise-trip: array-extracted
	$(call patched_copy,$(LOOP_BUILD)/noise,tests/cases/comparator_noise.patch)
	cd $(LOOP_BUILD)/noise && GAUBREL_APPROACH=above signoff sim signoff/gaubrel.toml regulation --corner tt \
	  --at vin=0.7 --at iload=1e-3 --samples 0 > ../noise.txt 2>&1 || true
	@{ echo "# Written by make noise-trip: GAUBREL_APPROACH=above signoff sim signoff/gaubrel.toml regulation"; \
	  echo "# --corner tt --at vin=0.7 --at iload=1e-3 on a copy with tests/cases/comparator_noise.patch, a Gaussian"; \
	  echo "# source of each comparator's .noise sigma in series with its input, new every cycle, fixed seed"; \
	  echo "# (sc_array from its merged extraction, the other blocks from their schematics, ngspice)."; \
	  echo "# The quiescent rows (0.2 mA) do not apply at this point and appear only because --at sets it."; \
	  grep -h . $(LOOP_BUILD)/noise/$(REGULATION_RUNS)/*/command.log; \
	  grep -vE '^(Not a sign-off|$$)' $(LOOP_BUILD)/noise.txt; } > results/noise_trip.txt
	@cat results/noise_trip.txt
