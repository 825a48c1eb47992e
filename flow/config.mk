# Sirdop loop controller (rtl/sirdop_ctrl.sv) through the kit's stock OpenROAD flow, sky130hd.
# Used as DESIGN_CONFIG by flow/run.sh; WORK_HOME comes from there (build/flow or the signoff run
# folder), never the flow's own folder.

# Project root, from this file's place (the stock Makefile includes it by its absolute path)
SIRDOP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sirdop_ctrl
export DESIGN_NICKNAME = sirdop_ctrl
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end; whatever the RTL holds at run time
export VERILOG_FILES      = $(SIRDOP_ROOT)/rtl/sirdop_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SIRDOP_ROOT)/flow/constraint.sdc

# The SDC's period is in ns; the stock flow would hand that number to ABC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Timing and repair at both ends of the kit's Liberty: slow = ss, 100 C, 1.60 V (the channel's
# 1.62 V minimum, rounded down); fast = ff, -40 C, 1.95 V (the kit has no 1.98 V view: the
# channel's 1.98 V maximum is 30 mV above it). Synthesis maps with the platform's typical view.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Small fixed die: room for the controller as it grows (with tracking it is ~22000 um2 of cells,
# under a third of the core), pins on all four sides.
export DIE_AREA  = 0 0 300 300
export CORE_AREA = 10 10 290 290
# Placement density as the stock gcd example: the platform's default
export PLACE_DENSITY = 0.60

# Port buffers: the stock choice was the delay cell clkdlybuf4s15_1 (0.6 ns into 22 fF at the
# slow Liberty), which the footprint-matched sizer cannot replace; an ordinary buffer instead.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Per-corner timing of the routed design, inside the flow's final report session
export POST_FINAL_REPORT_TCL = $(SIRDOP_ROOT)/flow/corners.tcl

# Hold repaired with 100 ps to spare at the fast Liberty: a margin for what routing and
# extraction change after the last repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
