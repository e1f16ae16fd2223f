# tetgate build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := circuits/tetgate_array.sp circuits/tetgate.sp \
	benches/pattern.sp benches/pattern_samples.csv \
	benches/bit_write.sp benches/bit_write_samples.csv \
	benches/bit_write_hold.sp benches/bit_write_hold_samples.csv benches/standby_leakage_samples.csv \
	benches/bit_write_setup.sp benches/bit_write_setup_samples.csv \
	benches/wakeup.sp benches/wakeup_samples.csv benches/read_access.sp \
	benches/standby_entry.sp benches/standby_entry_samples.csv \
	benches/read_energy.sp benches/standby_leakage.sp
TABLES := sizing/tables/gm_over_id.csv sizing/tables/off_current_fast.csv \
	sizing/tables/on_current_slow.csv sizing/tables/write_trip_slow_fast.csv \
	sizing/tables/read_stack_slow.csv sizing/tables/vssl_standby.csv

.PHONY: all plan deps generated tables pattern test unit lint signoff fresh results clean

all: plan deps generated tables layout pattern

# Say what the default build runs before it starts
plan:
	@echo "make: installs the Python packages, types out the netlists and benches,"
	@echo "make: sweeps the sizing tables (under a minute) and draws the core tile,"
	@echo "make: then runs the pattern once on the whole macro at typical, 0.80 V and 27 C."
	@echo "make: The pattern takes about 35 minutes on one core, and signoff prints"
	@echo "make: nothing until it ends. Its run folder is build/pattern."

# Install the Python packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Type out the array, the top level and the whole-macro benches
generated:
	$(PYTHON) -m tetgate.array
	$(PYTHON) -m tetgate.decks

# Sweep the sizing tables
tables: deps
	$(PYTHON) sizing/sweep.py

# Run the pattern once on the whole macro at typical
# Both pattern rows reach typical (pattern_corners at 0.72 V), so --at sets one supply
# for the call and the two runs become one.
pattern: generated layout
	signoff sim signoff/tetgate.toml pattern --corner typical --at vdd=0.80 -j 1 --out build/pattern

# Check that the committed generated files are the ones just made
fresh: generated tables
	@git diff --exit-code --stat -- $(GENERATED) $(TABLES) || \
	  { echo "fresh: committed generated files differ from the ones just made"; exit 1; }
	@echo "fresh: generated files match their generators"

unit: deps
	$(PYTHON) -m pytest -v tests

# Lint the self-test controller; .ci/run installs verilator where it is missing
lint:
	@command -v verilator >/dev/null 2>&1 || \
	  { echo "lint: verilator is not on PATH; install it (Debian package verilator) or run .ci/run"; exit 1; }
	verilator --lint-only -Wall rtl/tetgate_bist.sv

# Run every sign-off configuration whole; FAIL or ERROR stops the build
signoff: generated
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff.$$name.log 2>&1; code=$$?; \
	  cat build/signoff.$$name.log; \
	  last=$$(tail -n 1 build/signoff.$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "pending rows:"; cat signoff/pending; \
	exit $$status

test: fresh lint unit signoff

# Rewrite the README's table of results from the last sign-off run
results:
	$(PYTHON) tools/results_table.py build/signoff/tetgate/report.json README.md
	$(PYTHON) tools/run_counts.py build/signoff/tetgate build/signoff/tile README.md

clean:
	rm -rf build spec

# Draw the core tile and plot it
.PHONY: layout plot
layout:
	$(PYTHON) layout/tile.py
	$(PYTHON) layout/rules.py build/layout/tetgate_tile.gds

plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

signoff: layout

# Sweep read access over the supply and standby leakage over temperature, draw
# CLK to Q's spread at the corners that the sign-off does not sample, and take
# standby leakage and the pin capacitances at typical
.PHONY: datasheet_sweeps datasheet_plots model_table
DATASHEET := build/datasheet

datasheet_sweeps: generated layout
	signoff sim signoff/tetgate.toml read_access --corner slow,typical,fast \
	  --at vdd=0.72,0.80,0.88 --samples 0 --out $(DATASHEET)/read_access -j 2
	signoff sim signoff/tetgate.toml read_access --corner typical,fast,fast_slow \
	  --samples 100 --out $(DATASHEET)/clk_to_q -j 2
	signoff sim signoff/tetgate.toml standby_leakage --corner fast \
	  --at temp=0,27,55,85 --samples 0 --out $(DATASHEET)/standby_leakage -j 2
	signoff sim signoff/tetgate.toml standby_leakage --corner typical \
	  --samples 0 --out $(DATASHEET)/standby_leakage_typical
	signoff sim signoff/tetgate.toml pin_cap --corner typical --out $(DATASHEET)/pin_cap

# Draw the datasheet's plots from the sweeps and the last sign-off run
datasheet_plots: deps
	$(PYTHON) tools/plot_datasheet.py --access $(DATASHEET)/read_access \
	  --leakage $(DATASHEET)/standby_leakage --margins build/signoff/tetgate \
	  --model tetgate/model_fits.csv --out doc/plots

# Take the model's fits at every corner from a run of the model bench
MODEL_RUN ?= build/signoff/tetgate
model_table:
	@test -n "$(RUN_NAME)" || { echo "model_table: set RUN_NAME to the run that made $(MODEL_RUN)"; exit 1; }
	$(PYTHON) tools/model_table.py $(MODEL_RUN) tetgate/model_fits.csv "$(RUN_NAME)"

# Run the self-test controller's cocotb bench and its reset test
.PHONY: bist
bist: deps
	$(PYTHON) tests/bist/run_bench.py
	$(PYTHON) tests/bist/run_reset.py
