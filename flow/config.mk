flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = asaki_ctrl
export DESIGN_NICKNAME = asaki_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/asaki_ctrl.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, repaired at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid; the platform's miss it and triple the routing time.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill only. The stock list adds decap cells, which would be most of the controller's standby leakage.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Pins on the left and right edges sit beside the via stacks where the Metal1 rails meet the ring, and the
# router leaves a Metal3 spacing error there, so every pin goes on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
