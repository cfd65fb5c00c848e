# ---------------------------------------------------------------------------
# config.mk   ORFS design configuration of sar_ctrl
# ---------------------------------------------------------------------------
CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT     := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc

# ORFS reads a bare period from the SDC as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# SDC_FILE is unset by the time of the tree, so the hook reads its own copy
export CTRL_SDC_FILE      = $(CTRL_FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# ss 100 C 1.60 V is slower than the channel's worst case (1.62 V, 85 C),
# and ff -40 C 1.95 V is the fastest view in the kit. Its supply is 30 mV
# below the channel's 1.98 V, which the 5% early derate and the hold margin
# cover.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# The port budgets follow the built tree, so timing is repaired in the hook
# after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
# The tree takes the smallest clock buffer. It drives 29 flip-flops at
# 1 MHz, and the default choice of clkbuf_16 drew 2.0 uW of the block's
# 4.7 uW, against 0.65 uW with clkbuf_1.
export CTS_BUF_LIST           = sky130_fd_sc_hd__clkbuf_1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
