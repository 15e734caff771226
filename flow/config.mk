# -----------------------------------------------------------------------------
# config.mk  --  ORFS design configuration of the colsar sequencer
# -----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME     = colsar_seq
export DESIGN_NICKNAME = colsar_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(ROOT_DIR)/rtl/colsar_seq.sv
export VERILOG_DEFINES = -DCOLSAR_KIT_ICG
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

export NUM_CORES       = 2

# ---------------------------------------------------------------- corners

# The supply range is 1.62 to 1.98 V over -20 to 85 C, and the kit's nearest
# libraries lie just outside it. At 1.60 V most cells are slower at -40 C than
# at 100 C, and this block has less setup slack there, so the slow corner is
# ss at -40 C. The fast corner is ff at 1.95 V and -40 C, which leaves less
# hold slack than ff at 100 C. The SDC derates every delay by 5 percent (early
# 0.95, late 1.05) on top of both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- repair

export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.2

# ---------------------------------------------------------------- floorplan

# A column strip, 40 um wide
export DIE_AREA  = 0 0 40.02 266.56
export CORE_AREA = 2.30 2.72 37.72 263.84

# ---------------------------------------------------------------- clock tree

# The stock tree puts a non-default rule on the clock nets, and repair_timing
# after global routing then stops on it (ODB-0445). The tree is built without.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
