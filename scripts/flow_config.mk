export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = adc_logic
export DESIGN_NICKNAME = adc_logic

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 1000

# CORNERS
# Repair against both libraries at once, and map in synthesis against the slow one.
export CORNERS        = slow fast
export LIB_FILES      = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.03
export TNS_END_PERCENT    = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
# Pins on the left and right edges meet the Metal3 vias of the supply rails.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*
export MAKE_TRACKS      = $(FLOW_SCRIPTS)/flow_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_SCRIPTS)/flow_fastroute.tcl

# Decap cells placed after routing break the routing rules, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# The library's fanout limit of 8 holds on the clock net too. Buffers every 70 um
# give the root an upper tree. At 100 um on a 233 um die the root drove all 32 leaf
# buffers itself, with 0.54 ns of skew.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 70

# After calibration only 19 registers stay on the 1 GHz clock, and with the default
# buffers and dummy loads their tree took a sixth of the power. sg13g2_buf_1 cost
# setup slack and saved nothing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -buf_list sg13g2_buf_2

# REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SCRIPTS)/flow_post_cts.tcl
