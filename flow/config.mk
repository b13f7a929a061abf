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

# Keep ABC off the slowest cells at the slow corner
# ABC maps with the typical Liberty, where they look cheap, but at the slow
# corner an or4 or or3 takes 1.0 to 1.7 ns through its PMOS stack, an a2111oi
# 0.7 to 1.0 ns and a mux2 0.65 to 0.8 ns, a quarter of the period, and repair
# can only resize them. NAND, NOR and inverting mux trees do the same work in
# about half the time, for the same area.
export DONT_USE_CELLS = \
  sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* \
  sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__a2111o_* sky130_fd_sc_hd__a2111oi_* \
  sky130_fd_sc_hd__mux2_*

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
# At 55 % the core is a fifth smaller than at 40 % and still routes with no
# violation. At 65 % detailed routing had more violations to clear and took longer.
export CORE_UTILIZATION = 55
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
