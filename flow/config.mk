# muna_ctrl on ihp-sg13g2 in the stock OpenROAD flow

export MUNA_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = muna_ctrl
export DESIGN_NICKNAME = muna_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MUNA_ROOT)/rtl/muna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MUNA_ROOT)/flow/muna_ctrl.sdc
export MUNA_SDC           = $(SDC_FILE)

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power grid's rings need a core of about 120 um, far more than the cells need.
export DIE_AREA    = 0 0 160 160
export CORE_AREA   = 20 20 140 140
export MAKE_TRACKS = $(MUNA_ROOT)/flow/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 also binds the tree, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MUNA_ROOT)/flow/post_cts.tcl

# Routing and fill
export FASTROUTE_TCL = $(MUNA_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
