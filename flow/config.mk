# Sequencer through the kit's OpenROAD flow
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; SEQ_ROOT is the project root.

export DESIGN_NAME     = ldo_seq
export DESIGN_NICKNAME = ldo_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(SEQ_ROOT)/rtl/ldo_seq.sv
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE        = $(SEQ_ROOT)/flow/ldo_seq.sdc

# Time both ends of the supply range: 1.60 V hot and 1.95 V cold
export SEQ_LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SEQ_LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SEQ_LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.35

# Build the clock tree of small buffers
# The gate-level SPICE netlist simulates every cell of the tree at each clock
# edge, and eighteen registers at 1 MHz need no strong drive.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Report each corner's slack after the final report
export POST_FINAL_REPORT_TCL = $(SEQ_ROOT)/flow/seq_final.tcl

export NUM_CORES = 2
