# ==============================================================================
# config.mk: seg_ctrl design setup for the stock OpenROAD flow
# ==============================================================================

# --- Sources -------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME        = seg_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seg_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/seg_ctrl.sdc

# --- Synthesis -----------------------------------------------------------------

export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/keep_flops.tcl

# Map the set flops to reset flops and inverters. A set flop takes 1.4 ns from clock
# to Q at ss_n40C_1v60, nearly all of the 1.5 ns output budget.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
                        sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# --- Corners -------------------------------------------------------------------

# Repair at both corners. ss_n40C_1v60 times slower here than ss_100C_1v60.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, a margin for timing one corner at a time
export HOLD_SLACK_MARGIN = 0.1

# --- Clock and ports -----------------------------------------------------------

# Clock the seven flops straight from CK2: the clock tree's two buffer levels cost 0.5 ns
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/no_clock_tree.tcl

# Buffer the inputs only; each output cell drives its port
export BUFFER_PORTS_ARGS = -inputs

# --- Floorplan -----------------------------------------------------------------

# One met4 and one met5 stripe of each supply cross the 40 um core
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
