# ============================================================================
# config.mk                     Stock flow settings for trim_search
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design ---

export DESIGN_NAME        = trim_search
export DESIGN_NICKNAME    = trim_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# --------------------------------------------------------------- corners ---

# Repair at both library corners, not at the platform's typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------ floorplan ---

# Sized so that the met4 and met5 straps (27 um pitch) cross the
# core at least twice each.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# ------------------------------------------------------------------ run ---

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 7
export NUM_CORES         = 2
