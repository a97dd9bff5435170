# rutile_lna build and checks

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise cancel tran sparam startup loops sleep wake model
CORNER ?= tt
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
# SCHEMATIC=1 builds the views from the schematic, for work while the drawing lags it
SCHEMATIC ?=

.PHONY: all setup lna plots test pytest signoff pending clean layout layout-png twotone package lumps wiring-lumps crossings noise-contributors supply oppoint views update-views

all: test

# set up the Python environment
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# run the whole LNA at the typical corner, every bench
lna: setup layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/rutile_lna.toml $$bench --corner tt || exit 1; \
	done

# redraw the plots and the layout picture in doc from runs of the extracted LNA, at most two simulations at a time
# Each bench runs at all its corners in one call, because every signoff sim empties its own run folder.
# The picture is drawn from the GDS in place: layout-png redraws the GDS and would leave the extraction older than it.
plots: setup layout
	signoff sim signoff/rutile_lna.toml ac --samples 0 -j 2
	signoff sim signoff/rutile_lna.toml noise --samples 0 -j 2
	signoff sim signoff/rutile_lna.toml twotone --corner tt --samples 0
	signoff sim signoff/rutile_lna.toml gmid --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) scripts/plots.py build/signoff doc
	PYTHONPATH=scripts $(LAYOUT_PYTHON) -c 'from pathlib import Path; import layout; layout.picture(Path("build/layout/rutile_lna.gds"), Path("doc/layout.png"))'

# draw the LNA, and build its extracted netlist and LEF abstract from the drawing
layout: build/extract/rutile_lna.spice build/layout/rutile_lna.lef

build/layout/rutile_lna.gds: scripts/layout.py $(wildcard circuit/*.spice)
	$(LAYOUT_PYTHON) scripts/layout.py

build/extract/rutile_lna.spice: build/layout/rutile_lna.gds scripts/extract.py
	$(LAYOUT_PYTHON) scripts/extract.py

build/layout/rutile_lna.lef: build/layout/rutile_lna.gds scripts/lef.py circuit/rutile_lna.spice
	$(LAYOUT_PYTHON) scripts/lef.py

# redraw the layout picture in doc
layout-png: build/layout/rutile_lna.gds
	$(LAYOUT_PYTHON) scripts/layout.py --png doc/layout.png

# record the two-tone intercept beside the model at every locked corner in doc/twotone.rst
twotone: setup layout
	$(PYTHON) scripts/records.py twotone

# record gain, S11, NF and mu in the package beside the bare die at tt and ss_hot_bcs in doc/package.rst
package: setup layout
	$(PYTHON) scripts/records.py package

# record the drawn supply wiring as a lump in series with vdd and vss at ss_hot_bcs in doc/supply_lumps.rst
lumps: setup layout
	$(PYTHON) scripts/records.py lumps

# record the series wiring and gate resistances as lumps in the extraction, against the plain one, in doc/wiring_lumps.rst
wiring-lumps: setup layout
	PYTHONPATH=. $(PYTHON) scripts/records.py wiring-lumps

# run the short benches on the extracted LNA at the corner crossings, recorded in doc/crossings.rst
crossings: setup layout
	$(PYTHON) scripts/records.py crossings

# print the largest noise contributors at 170, 500 and 900 MHz (CORNER=tt by default)
noise-contributors: setup
	$(PYTHON) scripts/records.py noise $(CORNER)

# record the supply to differential output gain at 1, 4, 100 and 500 MHz and the ripple a user must hold, at every locked corner, in doc/supply.rst
supply: setup layout
	$(PYTHON) scripts/records.py supply

# print the device operating points at every locked corner, schematic only
oppoint: setup
	$(PYTHON) scripts/records.py oppoint

# build the Touchstone views of the extracted LNA at every locked corner in build/views
views: setup $(if $(SCHEMATIC),,layout)
	PYTHONPATH=. $(PYTHON) scripts/views.py $(if $(SCHEMATIC),--schematic)

# build the views and copy them to views for committing
update-views: views
	cp build/views/*.s3p views/

# run the measurement tests, then the whole sign-off on every configuration
test: pytest signoff pending

pytest: setup layout
	$(PYTHON) -m pytest -v tests

signoff: setup layout views
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
