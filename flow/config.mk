FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = kakora_seq
export DESIGN_NICKNAME = kakora_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kakora_seq.sv
export SDC_FILE = $(FLOW_DIR)/kakora_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring and TopMetal stripes need a core of about 100 um, 20 um inside the die.
# Corners sit on the 0.48 um site and 0.42 um track grid.
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96
export PLACE_DENSITY = 0.3
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break Metal1 spacing in the kit's DRC after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# RUN
export OR_SEED = 7
export NUM_CORES = 2
