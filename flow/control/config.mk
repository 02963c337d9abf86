# THURA control in the kit's OpenROAD flow

# CONTROL_ROOT is the project's root, given by scripts/control_flow.sh
export DESIGN_NAME = thura_control
export DESIGN_NICKNAME = thura_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONTROL_ROOT)/rtl/thura_control.sv
export SDC_FILE = $(CONTROL_ROOT)/flow/control/constraint.sdc

# Output loads for the SDC, at the fast library, whose pin figures are the largest
export CONTROL_LOADS = $(CONTROL_ROOT)/scripts/control_loads.tcl
export CONTROL_LOAD_LIBRARY = fast

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# No buffers on the ports: the clock-gated enables leave through their own gates.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, with room left for the router
export MAKE_TRACKS = $(CONTROL_ROOT)/flow/control/tracks.tcl
export FASTROUTE_TCL = $(CONTROL_ROOT)/flow/control/fastroute.tcl

# Filler only, because decap cells placed after routing break the rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No clock tree below the gates of the enables
export PRE_CTS_TCL = $(CONTROL_ROOT)/flow/control/pre_cts.tcl
export POST_CTS_TCL = $(CONTROL_ROOT)/flow/control/post_cts.tcl
