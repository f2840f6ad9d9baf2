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
