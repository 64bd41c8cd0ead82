# SPANLO LNA

PYTHON ?= python3
# the kit's Python, which has the klayout module (and gdstk once .ci/run installs it)
PYTHON_EXE ?= /opt/eda/bin/python3
BENCHES := sp stab noise psrr tran loop
TABLES := build/gmid/sizes.json

.PHONY: all tables gds plots sim test signoff iref-ends crossings clean

all: test

# gm/ID tables and device sizes
$(TABLES): sizing/gmid.py sizing/size_lna.py
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/size_lna.py

tables: $(TABLES)

# drawn core and its picture
gds:
	$(PYTHON_EXE) layout/lna_core.py

plots: gds
	$(PYTHON_EXE) layout/plot_core.py

# every bench once at the typical corner, on the extracted core, then its figures
sim: tables gds
	@for bench in $(BENCHES); do \
		echo "== $$bench at typ"; \
		signoff sim signoff/lna.toml $$bench --corner typ --samples 0 || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/lna.sim.$$bench/spec/table.md; echo; done

# what CI runs
test: tables
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: gds
	@echo "== pending rows"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the ends of IREF's tolerance at slow_cold, outside CI
iref-ends: tables gds
	@for bench in sp stab noise psrr; do \
		signoff sim signoff/lna.toml $$bench --corner slow_cold --samples 0 --at irefnom=0.38m,0.42m || exit 1; \
	done

# the crossings outside CI, recorded in doc/crossings.rst
crossings: tables gds
	$(PYTHON) -m measure.crossings

clean:
	rm -rf build
