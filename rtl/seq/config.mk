# gc_sequencer on the stock flow
seq_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gc_sequencer
export DESIGN_NICKNAME = gc_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(seq_dir)/../gc_sequencer.sv)
export SDC_FILE = $(seq_dir)/gc_sequencer.sdc

# floorplan
# The margin holds the platform's power ring. A 40 um core has no room for the platform's
# TopMetal1 straps (PDN-0185), so the core is 60 um wide.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.45
export PRE_PDN_TCL = $(seq_dir)/pdn_open.tcl
export POST_PDN_TCL = $(seq_dir)/pdn_close.tcl
export MAKE_TRACKS = $(seq_dir)/tracks.tcl
export FASTROUTE_TCL = $(seq_dir)/fastroute.tcl

# timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# clock tree
# Liberty limits fanout to 8, which binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells, which the flow places after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
