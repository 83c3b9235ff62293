export DESIGN_NAME = gain_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gain_sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/gain_sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The block holds 23 flip-flops and has 24 signal pins. The core is sized so that the placed cells, the
# flow's buffers included, fill about a third of it.
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# RUN
export NUM_CORES = 2
export OR_SEED = 1
