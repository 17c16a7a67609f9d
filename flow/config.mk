# OpenROAD-flow-scripts design configuration of the SAR logic
JORSA_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
JORSA_ROOT := $(realpath $(JORSA_FLOW)/..)

export DESIGN_NAME = jorsa_sar
export DESIGN_NICKNAME = jorsa_sar
export PLATFORM = ihp-sg13g2

# Netlist
# The flow places the mapping of flow/synth_logic.sh (read_slang, then the
# kit's cells), which run_flow.sh writes under WORK_HOME first. The gate-level
# test and the transistor deck use that mapping too, and the stock synthesis
# would decode two down_n bits with an inverter and a NOR2 instead of a NOR2B.
export VERILOG_FILES = $(JORSA_ROOT)/rtl/jorsa_sar.sv
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/jorsa_logic.v
export SDC_FILE = $(JORSA_FLOW)/jorsa_sar.sdc

# The flow unsets SDC_FILE before the clock tree step, so the post-CTS hook
# finds the constraints under this name.
export JORSA_SDC = $(JORSA_FLOW)/jorsa_sar.sdc

# Corners
# Repair aims 0.1 ns past zero, because run_flow.sh times the result with a
# 5 % derate that the flow itself does not apply.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core starts on the site and row grid and sits over 17 um inside the
# die, which the stock supply ring needs.
export DIE_AREA = 0 0 110.4 113.4
export CORE_AREA = 17.28 18.9 93.12 94.5
export PLACE_DENSITY = 0.7

# Port buffers
# Every output drives one kit cell in the analog macro next to it, so the
# ports are left unbuffered. Each buf_1 leaks about 6 nA at ff, 85 C, 1.32 V,
# and the 31 port buffers took 0.2 uA of the 2 uA power-down budget.
export DONT_BUFFER_PORTS = 1
export MAKE_TRACKS = $(JORSA_FLOW)/make_tracks.tcl

# Clock gate
# The pin's AND with EN is an instance of the mapping (clock_gate), and the
# SDC defines the clock on its output.
export PRE_FLOORPLAN_TCL = $(JORSA_FLOW)/keep_clock_gate.tcl

# Clock tree
# The kit's Liberty limits fanout to 8 on clock nets too, so leaf clusters
# stay at 8 and the root gets a buffer every 100 um. The tree is idle and low
# in power-down, where a buf_4 leaks 21 nA against 6 nA for a buf_1, and the
# leaves drive at most 8 sinks over a short span. CTS would also balance the
# registers' latency against the clock gates' with chains of delay buffers and
# add dummy loads, all of which toggle in every cycle. We leave both out and let
# the timing repair see the skew. Timing repair runs in post_cts.tcl instead of
# the stock step.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list sg13g2_buf_1 -no_insertion_delay -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JORSA_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(JORSA_FLOW)/fastroute.tcl

# Fill
# The fill runs after detailed routing, where decap cells are not clean on
# this kit, so it uses fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
