export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SINC3_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(SINC3_ROOT)/flow/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# hold is repaired to 0.1 ns, above the 25 ps by which the flow's last slack can differ from
# timing with one corner loaded
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' pin pitch
export MAKE_TRACKS = $(SINC3_ROOT)/flow/make_tracks.tcl
