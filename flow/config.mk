# The counter through the kit's stock OpenROAD flow; flow/run.sh passes this file as DESIGN_CONFIG.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = lfsr_counter
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/lfsr_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/lfsr_counter.sdc

# CORNERS
# The flow repairs one corner unless given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The ports face the level shifter and the neighbouring channels a few micrometres away, so
# they get no buffers; 21 of them took 0.8 uW.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 2
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too. The tree is built without insertion
# delay, delay buffers or dummy loads: the ungated and the gated sinks act half a cycle apart,
# and balancing them cost 2.7 uW of clock power at full scale. pre_cts.tcl limits it to the
# gated clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay -delay_buffer_derate 0 -dont_use_dummy_load
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
# Port timing is repaired once the tree is built, in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export COUNTER_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export OR_SEED = 7
export NUM_CORES = 2
