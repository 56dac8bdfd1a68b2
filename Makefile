# ------------------------------------------------------------------------------------------------
# Makefile: Trobi runs, layout, tests and sign-off
# ------------------------------------------------------------------------------------------------
# --- Tools and configurations -------------------------------------------------------------------
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test pytest signoff layout sweeps plots records schematic

# --- Python packages ----------------------------------------------------------------------------
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@touch $@

# --- Function run -------------------------------------------------------------------------------
run: build/.deps layout
	signoff sim signoff/trobi.toml function --corner tt
	$(PYTHON) measure/plot_function.py build/function_tt.png

# --- Layout -------------------------------------------------------------------------------------
# Magic carries on past a Tcl error, so the GDS is removed first and a missing one fails the plot.
layout:
	@mkdir -p build/layout doc
	rm -f build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/trobi.tcl </dev/null >magic.log 2>&1
	$(PYTHON_EXE) layout/plot_layout.py build/layout/trobi_bank.gds doc/layout_trobi_bank.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/trobi_startup.gds doc/layout_trobi_startup.png 800 600
	$(PYTHON_EXE) layout/plot_layout.py build/layout/trobi_core.gds doc/layout_trobi_core.png 500 760
	$(PYTHON_EXE) layout/latchup.py build/layout/trobi_core.gds build/layout/trobi_startup.gds \
	  build/layout/trobi_bank.gds

# --- Tests and sign-off -------------------------------------------------------------------------
pytest: build/.deps
	$(PYTHON) -m pytest -q tests

signoff: build/.deps layout
	@status=0; for c in $(CONFIGS); do \
	  log=build/signoff_$$(basename $$c .toml).log; \
	  signoff run $$c 2>&1 | tee $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$c: $$last"; status=1;; esac; \
	done; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; exit $$status

test: pytest
	@$(MAKE) --no-print-directory signoff

# --- Mismatch sweeps ----------------------------------------------------------------------------
# Longer than CI's 40 samples, for the flag's comparator margins and the 100 ns start
sweeps: build/.deps layout
	@mkdir -p doc/sweeps
	for c in tt ss_cold ff_hot ss_cold_rlow ff_hot_rhigh; do \
	  run="signoff sim signoff/trobi.toml flagmargin --corner $$c --samples 300"; \
	  { echo "# $$run ($$(date -u +%F))"; $$run 2>&1 | grep '^row flag_margin'; } \
	    > doc/sweeps/flagmargin_$$c.txt || exit 1; \
	done
	for c in ss_cold_rlow ff_hot_rhigh; do \
	  run="signoff sim signoff/trobi.toml startup --corner $$c --samples 200 --at tramp=1e-7 --at tmax=1e-9"; \
	  { echo "# $$run ($$(date -u +%F))"; $$run 2>&1 | grep '^row startup_.*_mismatch'; } \
	    > doc/sweeps/startup_$$c.txt || exit 1; \
	done

# --- Datasheet plots ---------------------------------------------------------------------------
plots: build/.deps layout
	for c in ss_cold_rlow ff_hot_rhigh; do \
	  $(PYTHON) measure/plot_transients.py $$c || exit 1; \
	done

# --- Schematic runs for the datasheet and README ---------------------------------------------------
# Every bench of signoff/trobi.toml at every corner on the schematic, three at a time, into
# build/schematic/CORNER_BENCH.log and .csv, which doc/results_table.py and doc/datasheet_tables.py read.
# A run that misses a typical-only row at another corner still leaves its values.
BENCHES = $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/trobi.toml)
schematic: build/.deps layout
	@mkdir -p build/schematic
	for c in tt ss_cold ff_hot ss_cold_rlow ff_hot_rhigh; do for b in $(BENCHES); do echo $$c $$b; done; done | \
	  xargs -P 3 -n 2 sh -c 'signoff sim signoff/trobi.toml $$1 --corner $$0 --schematic \
	    --out build/schematic/run_$$0_$$1 > build/schematic/$$0_$$1.log 2>&1; \
	    cp build/schematic/run_$$0_$$1/spec/values.csv build/schematic/$$0_$$1.csv'

# --- Records through the model ------------------------------------------------------------------
records: build/.deps layout
	$(PYTHON) model/records.py iout
	$(PYTHON) model/records.py noise
	$(PYTHON) model/records.py yield
