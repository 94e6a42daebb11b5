# ------------------------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts design configuration of hurdle_ctrl
# ------------------------------------------------------------------------------------------
HURDLE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design
export DESIGN_NAME            = hurdle_ctrl
export PLATFORM               = asap7
export VERILOG_FILES          = $(sort $(wildcard $(HURDLE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(HURDLE_ROOT)/flow/hurdle_ctrl.sdc

# The flow drops SDC_FILE before clock tree synthesis. post_cts.tcl reads it by this name.
export HURDLE_SDC_FILE        = $(HURDLE_ROOT)/flow/hurdle_ctrl.sdc

# Corners, synthesis at the slow one and every later step at both
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# ABC maps against FB's period. The flow would take the SDC's first clock, REF, which is slower.
export ABC_CLOCK_PERIOD_IN_PS = 1200

# Floorplan
export CORE_UTILIZATION       = 50
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
# Density 0.50 spreads the larger watchdog logic: at 0.60 the deck marked 86 places, at 0.50 55.
export PLACE_DENSITY          = 0.50

# Pins
# Pins ten M5 tracks apart: at the default two, the bottom edge's M5 pins met short M4 stubs.
export PLACE_PINS_ARGS        = -min_distance 0.48

# Cells left out
# The platform's list, then AND3x1 and OR3x1: the router's via on their output stub leaves
# an M1 notch the deck marks (M1.S.2). The platform sets this list after the design's, so the
# design's needs override.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* AND3x1_ASAP7* OR3x1_ASAP7*

# Timing repair on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HURDLE_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0
export HOLD_SLACK_MARGIN      = 20

# Corner report for benches/flow.py
export POST_FINAL_REPORT_TCL  = $(HURDLE_ROOT)/flow/corner_report.tcl
