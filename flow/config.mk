# ==============================================================================
# config.mk    Hebarr logic through the ORFS flow for ihp-sg13g2
# ==============================================================================

export HEBARR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = hebarr_logic
export DESIGN_NICKNAME = hebarr_logic
export PLATFORM        = ihp-sg13g2
export WORK_HOME       = $(HEBARR_ROOT)/build/flow

export VERILOG_FILES      = $(HEBARR_ROOT)/rtl/hebarr_sequencer.sv \
                            $(HEBARR_ROOT)/rtl/hebarr_counter.sv \
                            $(HEBARR_ROOT)/rtl/hebarr_select.sv \
                            $(HEBARR_ROOT)/rtl/hebarr_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HEBARR_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HEBARR_ROOT)/flow/make_tracks.tcl

# The platform fills with decap cells as well, which leak 0.4 to 0.8 nW each
# at typical. The always-on budget takes fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The default list takes buf_4 and larger, whose internal power at 32.768 kHz
# is about twice that of buf_2
export CTS_BUF_LIST = sg13g2_buf_2

# The stock arguments, and no delay buffers that match the ungated branch to
# the clock gate's insertion delay. They ran at the full clock rate, and at
# 32.768 kHz the skew they remove costs no slack.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -buf_list $(CTS_BUF_LIST) -no_insertion_delay

export FASTROUTE_TCL = $(HEBARR_ROOT)/flow/fastroute.tcl
