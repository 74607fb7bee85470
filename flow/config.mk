# Sequencer on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
STANDARD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# Design and constraints
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Library corners
# The 1.60 V views lie below the 1.71 V supply and the 1.95 V views above 1.89 V.
# At 1.60 V the cold view is the slower one, and at 1.95 V the cold view is the faster one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# Timing repair after the clock tree
# The flow has dropped SDC_FILE by that step, so the constraints are passed again as SEQUENCER_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Slack of each corner
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

export OR_SEED = 1
