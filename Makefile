# Pucrel: benches, plots and the sign-off run
CONFIG := signoff/pucrel.toml
SIM := build/signoff/pucrel.sim
PYTHON ?= python3

.PHONY: all osc loop plots test check clean

all: osc loop plots

osc:
	signoff sim $(CONFIG) osc --corner tt

loop:
	signoff sim $(CONFIG) loop --corner tt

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
