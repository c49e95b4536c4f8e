# ==============================================================================
# config.mk                          Trim search in the stock sky130hd flow
# ==============================================================================
export DESIGN_NAME     = isagate_trim
export DESIGN_NICKNAME = isagate_trim
export PLATFORM        = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/isagate_trim.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The corners follow the macro's ss_cold (1.62 V, -40 C) and ff_cold (1.98 V,
# -40 C) logic supplies, at the nearest voltages the kit characterises.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core spans more than one pitch of the met4 and met5 straps, so the power
# grid reaches every row.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.16

export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
# The stock report gives the worst slack over both corners at once, so each
# corner is also reported on its own.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
