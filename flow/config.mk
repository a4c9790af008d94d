# Wake-up sequencer on sky130hd

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_seq.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Read the RTL with slang and type the arming latch as the kit's dlrtn cell
# Generic latch mapping folds RESET_B into the gate, so the latch stays a black
# box until SYNTH_CANONICALIZE_TCL retypes it.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = reset_latch
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)latch.tcl

# Liberty corners
# Both are at -40 C, because these cells are slowest cold at 1.60 V and fastest
# cold at 1.95 V. The kit has no Liberty at 1.62 or 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Two threads, so the flow leaves cores to the benches that run beside it
export NUM_CORES = 2
