# nascam_logic through the stock flow. benches/flow.py copies this file into its run folder and sets
# NASCAM_ROOT; the netlist is the one that the macro simulates (make rtl), so the flow does not synthesise.
export DESIGN_NAME = nascam_logic
export PLATFORM    = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(NASCAM_ROOT)/build/nascam_logic.v
export SDC_FILE            = $(NASCAM_ROOT)/rtl/nascam_logic.sdc

# CORNERS
# The flow repairs and times both kit corners at once.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The netlist's drivers are sized for the loads of the macro, and its ports face analog blocks on the same
# die: no port buffers, and no buffer removal by timing-driven placement.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# CLOCK TREES
# CLK has one flop and needs no tree. OPEN comes from the timer, whose edges are measured with the latch gates
# as its load: a tree on it would add its delay to every latch, so it gets none.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets CLK

# FILL: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
