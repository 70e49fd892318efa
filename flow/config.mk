# OCORE controller on the stock flow, sky130hd
export DESIGN_NAME = ocore_ctrl
export DESIGN_NICKNAME = ocore_ctrl
export PLATFORM = sky130hd

OCORE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
OCORE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(OCORE_FLOW)/../rtl/ocore_ctrl.sv
export SDC_FILE = $(OCORE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The kit has no Liberty at the channel's slow and fast corners (1.62 V at 0 C, 1.98 V at 70 C).
# We take ss at 1.60 V and 100 C, and ff at 1.95 V and -40 C, and keep a 0.1 ns hold margin
# for the 30 mV that the fast view lacks.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(OCORE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(OCORE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# With the default 1 um core margin, detailed routing kept four met3 spacing violations between
# VDD and the edge pins cmp and dac[2]. A 5 um margin routes clean.
export CORE_MARGIN = 5

# worst slack of each corner into the finish metrics
export POST_FINAL_REPORT_TCL = $(OCORE_FLOW)/corner_slack.tcl
