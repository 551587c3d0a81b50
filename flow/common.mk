# the flow repairs one corner unless given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# the fill goes in after routing, where the decap cells' Metal1 would meet the wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
