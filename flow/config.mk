# tx_logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = tx_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export TX_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# Map the counters' adders with ABC, because the kit's half-adder chain of the
# 32-bit checker counters takes twice the period at the slow corner.
export ADDER_MAP_FILE :=

# The SDC sets its period through a variable, which the flow's own parser can't
# read for ABC.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# corners
# The flow repairs every corner it reads, so both extremes go in. The slow one
# is the kit's ss at 100 C and 1.60 V, under the slice's 1.71 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# timing repair after the tree
# The register port's budgets need the built tree, and the flow unsets SDC_FILE
# before the tree stage, so the repair runs from a hook that reads the SDC again
# by a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# run
export NUM_CORES ?= 2
export OR_SEED = 1

# hooks
# conb_1 next to some cells breaks npc.2 in the kit's DRC. Every stage that
# legalises gets the tie cell's padding again, because it is not kept in the odb.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
