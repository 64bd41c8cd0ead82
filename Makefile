# SPANLO LNA

PYTHON ?= python3
# the kit's Python, which has the klayout module (and gdstk once make setup installs it)
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
BENCHES := sp lg stab stab_gs noise noise_gs psrr idle wake tran loop loop_gs driver logic logic_reset flow
TABLES := build/gmid/sizes.json

.PHONY: all setup tables gds plots sim test signoff logic flow logic-netlist iref-ends crossings views datasheet yield linearity gain-change clean

all: test

# Python packages and tools that the targets use
PACKAGES := numpy scipy scikit-rf matplotlib pytest
MODULES := numpy scipy skrf matplotlib pytest
TOOLS := ngspice signoff magic netgen klayout iverilog vvp yosys openroad
PIP := -m pip install --no-cache-dir --disable-pip-version-check -q

# Look the modules up without importing them, so that a machine that has them all
# passes in a fraction of a second.
setup:
	@$(PYTHON) -c "import importlib.util, sys; sys.exit(any(importlib.util.find_spec(name) is None for name in sys.argv[1:]))" $(MODULES) \
		|| { echo "== installing $(PACKAGES) into $(PYTHON)"; $(PYTHON) $(PIP) $(PACKAGES); }
	@$(PYTHON_EXE) -c "import importlib.util, sys; sys.exit(importlib.util.find_spec('gdstk') is None)" \
		|| { echo "== installing gdstk into $(PYTHON_EXE)"; $(PYTHON_EXE) $(PIP) gdstk; }
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH, and make can't install it" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: the IHP SG13G2 PDK is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

# gm/ID tables and device sizes
$(TABLES): sizing/gmid.py sizing/size_lna.py | setup
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/size_lna.py

tables: $(TABLES)

# drawn blocks and their pictures
gds: setup
	$(PYTHON_EXE) layout/lna_core.py
	$(PYTHON_EXE) layout/lna_step.py

plots: gds
	$(PYTHON_EXE) layout/plot_layout.py

# Run every bench once at the typical corner on the extracted core, then print one table of
# every row. A bench that misses a row or fails still lets the table print, and fails sim at
# the end.
sim: setup tables gds
	@status=0; \
	for bench in $(BENCHES); do \
		echo "== $$bench at typ"; \
		signoff sim signoff/lna.toml $$bench --corner typ --samples 0 --out build/sim/$$bench || status=1; \
	done; \
	echo "== results at typ"; \
	head -n 2 build/sim/$(firstword $(BENCHES))/spec/table.md || status=1; \
	for bench in $(BENCHES); do tail -n +3 build/sim/$$bench/spec/table.md || status=1; done; \
	exit $$status

# the control logic's Icarus testbenches, and its routing by the stock OpenROAD flow
logic:
	bench/logic/sim.sh lna_ctrl_tb
	bench/logic/sim.sh lna_ctrl_reset_tb

flow: setup
	flow/run.sh

# Take the routed logic's transistor-level netlist into ip/ after a change to the RTL or the
# flow. The flow testbench counts every line in which the two differ.
logic-netlist: flow
	cp build/flow/lna_ctrl.sp ip/lna_ctrl.sp

# what CI runs
test: setup tables
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: gds
	@echo "== pending rows"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the ends of IREF's tolerance at slow_cold on both top levels, outside CI
iref-ends: tables gds
	@for bench in sp stab noise psrr lg stab_gs noise_gs; do \
		signoff sim signoff/lna.toml $$bench --corner slow_cold --samples 0 --at irefnom=0.418m,0.462m --out build/records/iref_ends/$$bench || exit 1; \
	done

# The crossings outside CI, one signoff sim a crossing and bench, then the record in
# doc/crossings.rst. CROSSINGS and CROSSING_BENCHES narrow the runs, and make -j runs them
# in parallel.
CROSSINGS ?= $(shell $(PYTHON) -m measure.crossings --corners)
CROSSING_BENCHES ?= tran sp stab noise psrr loop lg stab_gs noise_gs loop_gs
CROSSING_RUNS = $(foreach crossing,$(CROSSINGS),$(addprefix crossing-run/,$(addprefix $(crossing)/,$(CROSSING_BENCHES))))

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m measure.crossings --benches "$(CROSSING_BENCHES)" $(CROSSINGS)

# Carry on past a run's status, because a missed row ends signoff sim with 1. The record
# reads every run's tables and lists a run that left none as a failure.
crossing-run/%: tables gds
	@rm -rf build/crossings/$*
	-signoff sim crossings/lna.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 --out build/crossings/$*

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
	signoff sim signoff/lna.toml sp lg stab noise psrr model --samples 0 --out build/datasheet -j 4
	$(PYTHON) -m measure.datasheet build/datasheet
	$(PYTHON) -m measure.datasheet --table build/signoff/lna

# the mismatch yield outside CI, recorded in doc/yield.rst
yield: tables gds
	-signoff sim signoff/lna.toml sp --corner typ --samples 200 --out build/records/yield -j 3
	$(PYTHON) -m measure.records yield build/records/yield

# a 6 GHz tone through the amplifier while LG rises and falls, at the four corners outside CI
gain-change: tables gds
	signoff sim records/lna.toml gain_change --samples 0 --out build/records/gain_change -j 2

# compression and intercept at 6 GHz outside CI, recorded in doc/linearity.rst
linearity: tables gds
	-signoff sim records/lna.toml linearity --corner typ --samples 0 --at pin=-40,-37.5,-35,-32.5,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5,-10,-7.5,-5,-2.5,0 --out build/records/linearity/lna -j 2
	-signoff sim records/lna.toml linearity_gs --corner typ --samples 0 --at pin=-40,-37.5,-35,-32.5,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5,-10,-7.5,-5,-2.5,0 --at lg=0 --out build/records/linearity/lna_gs_high -j 2
	-signoff sim records/lna.toml linearity_gs --corner typ --samples 0 --at pin=-40,-37.5,-35,-32.5,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5,-10,-7.5,-5,-2.5,0 --at lg=1 --out build/records/linearity/lna_gs_low -j 2
	$(PYTHON) -m measure.records linearity build/records/linearity

clean:
	rm -rf build
