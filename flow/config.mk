# Pucrel control logic on the kit's stock ORFS asap7 flow (run by flow/run.tcl)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = pucrel_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pucrel_ctrl.sdc

# A 4 ns cycle leaves room, so ABC maps for area.
export ABC_AREA = 1

# The pump table is a ROM (13 rows of 32 codes) that Yosys infers as a memory; it maps to gates.
export SYNTH_MEMORY_MAX_BITS = 16384

# Synthesis and repair on the slow library, timing at both ends
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold is repaired to 20 ps, which routing and extraction eat into.
export HOLD_SLACK_MARGIN = 20

# Core sized from the synthesised area, at the platform's own placement density. A fixed core spread thinner
# routed no faster in our runs (doc/failures.md).
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

export POST_CTS_TCL          = $(FLOW_DIR)/cts_timing.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl
