# Trobi: the two jobs of a fresh clone, and the sign-off.
#   make run    the whole circuit at typical through power-up, power-down and release: prints its
#               figures and writes build/function_tt.png
#   make test   the measurement tests, then `signoff run` on each configuration in signoff/, then the
#               pending list; fails on SIGNOFF FAIL or ERROR
# Both install the pinned Python packages first (requirements.txt).
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test pytest signoff

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@touch $@

run: build/.deps
	signoff sim signoff/trobi.toml function --corner tt
	$(PYTHON) measure/plot_function.py build/function_tt.png

pytest: build/.deps
	$(PYTHON) -m pytest -q tests

signoff: build/.deps
	@status=0; for c in $(CONFIGS); do \
	  log=build/signoff_$$(basename $$c .toml).log; \
	  signoff run $$c > $$log 2>&1; \
	  grep -v '^        note: .* met on the schematic' $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$c: $$last"; status=1;; esac; \
	done; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; exit $$status

test: pytest
	@$(MAKE) --no-print-directory signoff
