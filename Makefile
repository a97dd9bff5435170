# rutile_lna build and checks

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise cancel tran sparam startup

.PHONY: all setup lna plots test pytest signoff pending clean

all: test

# set up the Python environment
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# run the whole LNA at the typical corner, every bench
lna: setup
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/rutile_lna.toml $$bench --corner tt || exit 1; \
	done

# redraw the plots in doc from typical runs
plots: setup
	@for bench in gmid ac noise; do \
		signoff sim signoff/rutile_lna.toml $$bench --corner tt --samples 0 >/dev/null || exit 1; \
	done
	PYTHONPATH=. $(PYTHON) scripts/plots.py build/signoff doc

# run the measurement tests, then the whole sign-off on every configuration
test: pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
