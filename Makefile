# Pucrel: benches, plots and the sign-off run
CONFIG := signoff/pucrel.toml
SIM := build/signoff/pucrel.sim
PYTHON ?= python3

.PHONY: all osc loop full-loop plots test check clean

all: osc loop plots

osc:
	signoff sim $(CONFIG) osc --corner tt

loop:
	signoff sim $(CONFIG) loop --corner tt

# The whole transistor loop from preset codes until settled, one corner after another (10 to 25 minutes each)
full-loop:
	for corner in tt ss ff; do PUCREL_LOOP=full signoff sim $(CONFIG) loop --corner $$corner || exit 1; done

plots:
	$(PYTHON) scripts/plots.py $(SIM).osc/spec/osc $(SIM).loop/spec/loop/tt doc

test:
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

pump-table:
	$(PYTHON) scripts/pump_table.py

# Each block's shortest bench at the specification's crossings, one case after another (about an hour of one
# core, outside CI); the tables go to doc/crossings.md
.PHONY: crossings
crossings:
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
long-loop: cosim
	mkdir -p build/long-loop
	SIGNOFF_HEADER=$(LONG_FROM)/spec/loop/tt/header.spice SIGNOFF_NETLIST=$(LONG_FROM)/spec/loop/tt/cells.spice \
	SPICE_USERINIT_DIR=$(abspath $(LONG_FROM))/spice SIGNOFF_DIR=build/long-loop tclsh scripts/longloop.tcl
