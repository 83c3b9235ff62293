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
# The block holds 23 flip-flops and has 24 signal pins. The core was sized so that the placed cells, with
# the port buffers that the flow then added, filled about a third of it; without them they fill 23%
# (1084 um2, the flow's report on commit 44d99f7).
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# RUN
export NUM_CORES = 2
export OR_SEED = 1

# SIZE
# Every transistor of this block is simulated in the channel's benches at every LO time point, idle or not,
# so it is kept small. Its pins meet the Schmitt-trigger cells, the comparators and the DAC switches over
# short wires, so no port buffers (24 cells, 192 transistors); the strobe reaches 23 flip-flops through
# clkbuf_4 cells without CTS's dummy loads (in place of four clkbuf_16 and two bufinv_16); and synthesis
# maps for area. 1128 transistors in place of 1632, with slack and hold met at slow and fast.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 \
    -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
export ABC_AREA = 1
