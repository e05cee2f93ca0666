export DESIGN_NAME = burst_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/burst_controller.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 3279

# both Liberty corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid. Tracks every 0.48 um across and 0.42 um up on Metal1 to Metal5
# route in a third of the time, with the global router's layer adjustment at 0.3.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# filler, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Pins on the left and right edges sit beside the via stacks that join the Metal1 rails to the ring, where a
# Metal3 pin left one spacing violation that detailed routing took five minutes to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The stages' own timing reports are left out: the routed design is timed after the flow, one corner at a time.
export SKIP_REPORT_METRICS = 1

# The RTL stops a code stream that runs on in power-down at the first gate behind each code pin, so nothing
# else may switch there: the ports get no buffers, and the two-input gates with an inverted input are left out,
# whose inverter switched with every code and drew 2.6 uA at ff_hot. Each output drives only an sg13g2_buf_2.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS = sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nand2b_1 sg13g2_nand2b_2
