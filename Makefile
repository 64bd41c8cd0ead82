# SPANLO LNA

PYTHON ?= python3
# the kit's Python, which has the klayout module (and gdstk once .ci/run installs it)
PYTHON_EXE ?= /opt/eda/bin/python3
BENCHES := sp stab noise psrr tran loop
TABLES := build/gmid/sizes.json

.PHONY: all tables gds plots sim test signoff iref-ends crossings views datasheet yield linearity clean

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

CORNERS := typ slow_hot slow_cold fast_cold

# Touchstone views of the transistors and the model at every corner, from the model bench
views: tables gds
	signoff sim signoff/lna.toml model --samples 0 --out build/views/runs -j 4
	@for corner in $(CORNERS); do \
		cp build/views/runs/spec/model/$$corner/transistors.s2p build/views/lna_$$corner.s2p || exit 1; \
		cp build/views/runs/spec/model/$$corner/model.s2p build/views/lna_$${corner}_model.s2p || exit 1; \
	done
	@ls build/views/*.s2p

# datasheet curves at the four corners, then the characteristics of the last whole sign-off run
datasheet: tables gds
	signoff sim signoff/lna.toml sp stab noise psrr model --samples 0 --out build/datasheet -j 4
	$(PYTHON) -m measure.datasheet build/datasheet
	$(PYTHON) -m measure.datasheet --table build/signoff/lna

# the mismatch yield outside CI, recorded in doc/yield.rst
yield: tables gds
	-signoff sim signoff/lna.toml sp --corner typ --samples 200 --out build/records/yield -j 3
	$(PYTHON) -m measure.records yield build/records/yield

# compression and intercept at 6 GHz outside CI, recorded in doc/linearity.rst
linearity: tables gds
	-signoff sim records/lna.toml linearity --corner typ --samples 0 --at pin=-40,-37.5,-35,-32.5,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5,-10,-7.5,-5,-2.5,0 --out build/records/linearity -j 3
	$(PYTHON) -m measure.records linearity build/records/linearity

clean:
	rm -rf build
