export DESIGN_NAME = sar10_logic
export DESIGN_NICKNAME = sar10_logic
export PLATFORM = sky130hd

SAR10_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAR10_ROOT := $(abspath $(SAR10_FLOW)/..)
SAR10_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SAR10_ROOT)/rtl/sar10_logic.sv
export SDC_FILE = $(SAR10_FLOW)/sar10_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR10_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SAR10_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Reports
export POST_FINAL_REPORT_TCL = $(SAR10_FLOW)/corner_checks.tcl
