export PROJECT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME ?= ilotrim_digital
export DESIGN_NICKNAME = ilotrim
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES ?= $(PROJECT_ROOT)/rtl/ilotrim_ctrl.sv $(PROJECT_ROOT)/rtl/trim_seq.sv $(PROJECT_ROOT)/rtl/ilotrim_digital.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The SDC's period is in ns, which the flow would read as ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# CORNERS
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export CORNERS = slow fast

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# Padding keeps the met1 access of neighbouring cells apart. It cut the detailed router's first-pass
# violations from about 900 to 560, and the flow's CPU time by about a third.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# The detailed router reuses the access points found before global routing instead of searching again,
# which saves about three CPU-minutes. Cells that the repair after global routing adds or swaps can lack
# access points, so drop -no_pin_access if routing then fails.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -no_pin_access

# TIMING REPAIR
# The SDC is read again once the tree is built, so that port delays count from the registers' clock arrival.
# SDC_FILE is unset at that step, so the path goes under a name of its own.
export ILOTRIM_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# REPORTS
# No check reads the flow's own metric reports, and skipping them leaves every database unchanged.
export SKIP_REPORT_METRICS = 1
