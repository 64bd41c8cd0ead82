# SPANLO LNA

PYTHON ?= python3
BENCHES := sp stab noise psrr tran loop
TABLES := build/gmid/sizes.json

.PHONY: all tables sim test signoff iref-ends clean

all: test

# gm/ID tables and device sizes
$(TABLES): sizing/gmid.py sizing/size_lna.py
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/size_lna.py

tables: $(TABLES)

# every bench once at the typical corner, then its figures
sim: tables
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

signoff:
	@echo "== pending rows"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the ends of IREF's tolerance at slow_cold, outside CI
iref-ends: tables
	@for bench in sp stab noise psrr; do \
		signoff sim signoff/lna.toml $$bench --corner slow_cold --samples 0 --at irefnom=0.38m,0.42m || exit 1; \
	done

# the crossings outside CI, recorded in doc/crossings.rst
.PHONY: crossings
crossings:
	$(PYTHON) -m measure.crossings

clean:
	rm -rf build

# drawn core and its picture, in the kit's Python, which has the klayout module and gdstk
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: gds plots

gds:
	$(PYTHON_EXE) layout/lna_core.py

plots: gds
	$(PYTHON_EXE) layout/plot_core.py

signoff: gds
