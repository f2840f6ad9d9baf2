# Pucrel: benches, plots and the sign-off run
CONFIG := signoff/pucrel.toml
SIM := build/signoff/pucrel.sim

# The project's Python (NumPy, SciPy, python-control, Matplotlib, cocotb, pytest) lives in a venv that make
# builds on first use. Its bin goes first on PATH, so the benches' python3 is the venv's as well.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
BOOT_PYTHON := $(shell command -v python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv osc loop full-loop plots test check clean

all: osc loop plots

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BOOT_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

osc: venv
	signoff sim $(CONFIG) osc --corner tt

loop: venv
	signoff sim $(CONFIG) loop --corner tt

# The whole transistor loop from preset codes until settled, one corner after another (about an hour of one
# core each)
full-loop: venv
	for corner in tt ss ff; do \
	    PUCREL_LOOP=full signoff sim $(CONFIG) loop --corner $$corner -j 1 --out build/full-loop/$$corner || exit 1; \
	done

# The loop bench at N = 20 and N = 32 at tt, one after the other, each into its own folder (outside CI).
# Both run even when the first fails.
.PHONY: loop-channels
loop-channels: venv
	status=0; \
	for n in 20 32; do \
	    PUCREL_CHANNEL=$$n signoff sim $(CONFIG) loop --corner tt -j 1 --out build/loop-channels/n$$n || status=1; \
	done; \
	exit $$status

plots: venv
	$(PYTHON) scripts/plots.py $(SIM).osc/spec/osc $(SIM).loop/spec/loop/tt doc

test: venv
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# CI's command: own measurement tests, then the whole sign-off, then what is still open
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Control logic: lint, reset test and the generated pump table
.PHONY: lint-rtl reset-test pump-table
RTL := $(sort $(wildcard rtl/*.sv))

lint-rtl:
	mkdir -p build/lint-rtl
	TMPDIR=/tmp yosys -q -l build/lint-rtl/yosys.log -c scripts/lint_rtl.tcl

reset-test:
	mkdir -p build/reset
	iverilog -g2012 -o build/reset/reset_tb -s reset_tb tb/reset/reset_tb.sv $(RTL)
	vvp -n build/reset/reset_tb > build/reset/reset.log; status=$$?; cat build/reset/reset.log; \
	test $$status -eq 0 && grep -qx 'reset_unknowns = 0' build/reset/reset.log

pump-table: venv
	$(PYTHON) scripts/pump_table.py

# Each block's shortest bench at the specification's crossings, one case after another (about an hour of one
# core, outside CI); the tables go to doc/crossings.md
.PHONY: crossings
crossings: venv
	tclsh scripts/crossings.tcl run

# Control logic for ngspice's d_cosim (simulation="ivlng"); the decks load build/cosim/pucrel_cosim.vvp
.PHONY: cosim
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/pucrel_cosim.vvp -s pucrel_cosim tb/cosim/pucrel_cosim.sv $(RTL)

# The whole transistor loop at tt with the control logic co-simulated, from reset until the lock detector
# declares lock (some three hours of one core, outside CI). It resumes after the last finished segment in
# build/long-loop; remove that folder to start again. The netlists and ngspice's init come from a loop
# bench run at tt (make loop), or from the signoff folder given as LONG_FROM.
LONG_FROM ?= $(SIM).loop
.PHONY: long-loop
long-loop: cosim venv
	mkdir -p build/long-loop
	SIGNOFF_HEADER=$(LONG_FROM)/spec/loop/tt/header.spice SIGNOFF_NETLIST=$(LONG_FROM)/spec/loop/tt/cells.spice \
	SPICE_USERINIT_DIR=$(abspath $(LONG_FROM))/spice SIGNOFF_DIR=build/long-loop tclsh scripts/longloop.tcl

# The benches again with every local net at 0.30 fF, one after another (some 40 minutes of one core, outside
# CI), then the doc of how each margin moves against the 0.15 fF figures of a CI run's folder
WIRE_LOADS_CI ?= build/signoff/pucrel
.PHONY: wire-loads wire-loads-doc
wire-loads: venv
	tclsh scripts/wireloads.tcl run

wire-loads-doc: venv
	tclsh scripts/wireloads.tcl doc --ci $(WIRE_LOADS_CI)

# Datasheet tables from a sign-off run folder, the long loop's folder, make flow's figures and make
# full-loop's runs; RUN_NAME, FLOW_NAME and FULL_NAME name the runs in them, for example make datasheet RUN_NAME="CI run of commit 6aeb60e"
# KEEP names blocks whose committed tables stay as they are, for a run not at hand (KEEP="full-loop long-loop")
RUN ?= build/signoff/pucrel
RUN_NAME ?=
FLOW_NAME ?=
FULL_NAME ?=
.PHONY: datasheet
datasheet: venv
	$(PYTHON) scripts/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)" --long-loop build/long-loop \
	    $(if $(FLOW_NAME),--flow build/flow/figures.log --flow-name "$(FLOW_NAME)") $(foreach block,$(KEEP),--keep $(block)) \
	    $(if $(FULL_NAME),--full $(foreach c,tt ss ff,build/full-loop/$(c)/spec/loop/$(c)/command.log) \
	        --full-name "$(FULL_NAME)")

# The whole transistor loop at ss until settled (make full-loop's run), with every local net's wire load at
# 0.15 fF and doubled to 0.30 fF, outside CI; about an hour of one core each. The figures are in
# command.log under spec/loop/ of each folder.
SLOW_LOOP := build/slow-loop
.PHONY: slow-loop slow-loop-2x
slow-loop: venv
	PUCREL_LOOP=full signoff sim $(CONFIG) loop --corner ss -j 1 --out $(SLOW_LOOP)/cwire-0.15

slow-loop-2x: venv
	PUCREL_LOOP=full signoff sim $(CONFIG) loop --corner ss --at cwire=0.3e-15 -j 1 --out $(SLOW_LOOP)/cwire-0.30

# Control logic through the kit's stock ORFS asap7 flow and the flow bench's figures, in build/flow (CI runs the
# same bench on one core), and the plot of its routed layout
FLOW_CORES ?= 2
.PHONY: flow layout-png
flow: venv
	rm -rf build/flow && mkdir -p build/flow
	SIGNOFF_DIR=build/flow tclsh benches/flow.tcl $(FLOW_CORES) > build/flow/figures.log; status=$$?; \
	cat build/flow/figures.log; exit $$status

layout-png:
	$(PYTHON_EXE) scripts/layout_png.py build/flow/orfs/results/asap7/pucrel_ctrl/base/6_final.gds doc/layout.png

# Noise runs at both window edges, outside CI, at ss, where the model bench gives the most jitter: the model bench
# at 105 and 0 degC, then the kicks, bias points and other noise runs at each edge with the band that locks 8 GHz
# nearest it (some 15 minutes of one core). The table beside the lock points goes to
# build/noise-edges/noise_edges.log. A missed row of the model bench does not stop it, because at 0 degC some
# of its lock rows miss while its fit and noise runs stand; the edges step fails on a run without them.
.PHONY: noise-edges
noise-edges: venv
	for temp in 105 0; do \
	    signoff sim $(CONFIG) model --corner ss --at temp=$$temp -j 1 --out build/noise-edges/model-$$temp \
	        || echo "noise-edges: the model bench at $$temp degC missed rows or failed"; \
	done
	tclsh scripts/noisesims.tcl edges build/noise-edges build/noise-edges/model-105 build/noise-edges/model-0

# Every switch of the output bench at eight fixed-seed phases, tt, ss and ff one after another (outside CI), then
# the table of each switch's worst period and phase in doc/output_phases.md. The table is written even when a
# corner misses a row, as long as every corner's bench ran through. outdiv's deck runs at a 2.5 ps largest step
# here, because at 5 ps a divide-by-2 period read up to 1.6 ps short at some of the drawn phases.
.PHONY: output-phases
output-phases: venv
	status=0; \
	for corner in tt ss ff; do \
	    PUCREL_OUTPUT_PHASES=8 PUCREL_OUTPUT_DIV_STEP=2.5e-12 signoff sim $(CONFIG) output --corner $$corner -j 1 \
	        --out build/output-phases/$$corner \
	        || status=1; \
	done; \
	$(PYTHON) scripts/output_phases.py build/output-phases doc/output_phases.md || exit 1; \
	exit $$status

# The output through a ratio change, a bypass switch and a droop, from an output bench run folder
OUTPUT_RUN ?= build/sim/output_tt/spec/output/tt
.PHONY: output-plot
output-plot: venv
	$(PYTHON) scripts/output_plot.py $(OUTPUT_RUN) doc/output.png
