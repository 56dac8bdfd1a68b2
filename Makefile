# Trobi: the two jobs of a fresh clone, and the sign-off.
#   make run    the whole circuit at typical through power-up, power-down and release: prints its
#               figures and writes docs/function_tt.png
#   make test   the measurement tests, then `signoff run` on each configuration in signoff/, then the
#               pending list; fails on SIGNOFF FAIL or ERROR
#   make deps   the pinned Python packages (CI runs it first)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test deps pytest signoff

deps:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

run:
	signoff sim signoff/trobi.toml function --corner tt
	$(PYTHON) measure/plot_function.py build/function_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for c in $(CONFIGS); do \
	  signoff run $$c > build/signoff_$$(basename $$c .toml).log 2>&1; \
	  tail -n 60 build/signoff_$$(basename $$c .toml).log; \
	  last=$$(tail -n 1 build/signoff_$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$c: $$last"; status=1;; esac; \
	done; \
	echo "--- signoff/pending (what is not met or not built yet) ---"; cat signoff/pending; exit $$status

test: pytest
	@mkdir -p build
	$(MAKE) --no-print-directory signoff
