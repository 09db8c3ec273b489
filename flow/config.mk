# Shalor control logic flow settings

export DESIGN_NAME = shalor_ctrl
export PLATFORM = ihp-sg13g2

# Sources, read by the slang front end as SystemVerilog
export VERILOG_FILES = $(sort $(wildcard $(SHALOR_ROOT)/rtl/shalor_*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SHALOR_ROOT)/flow/shalor_ctrl.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8

# Buffer the tree every 50 um, because at 100 um the root of pclk's short tree drove all 16 of
# its leaf buffers
export CTS_BUF_DISTANCE = 50

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(SHALOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SHALOR_ROOT)/flow/fastroute.tcl

# Hold margin against the gap between this timer and sign-off
export HOLD_SLACK_MARGIN = 0.05

# Fill without decap cells, which are not clean before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner slack report after the final timing
export POST_FINAL_REPORT_TCL = $(SHALOR_ROOT)/flow/corner_slack.tcl
