# Register file reference in the kit's OpenROAD flow

# RF_ROOT is the project's root, given by the make target
export DESIGN_NAME = register_file
export DESIGN_NICKNAME = register_file
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RF_ROOT)/flow/register_file/register_file.sv
export SDC_FILE = $(RF_ROOT)/flow/register_file/constraint.sdc

# Floorplan and placement, denser than the control because the array is regular
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# Tracks on the cells' grid, as for the control
export MAKE_TRACKS = $(RF_ROOT)/flow/control/tracks.tcl
export FASTROUTE_TCL = $(RF_ROOT)/flow/control/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
