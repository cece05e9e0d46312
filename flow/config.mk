export DESIGN_NAME = fossa_ctrl
export PLATFORM    = ihp-sg13g2

FOSSA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FOSSA_ROOT := $(abspath $(FOSSA_FLOW)/..)

export VERILOG_FILES      = $(FOSSA_ROOT)/rtl/fossa_search.sv $(FOSSA_ROOT)/rtl/fossa_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FOSSA_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before CTS, and post_cts.tcl reads the SDC again from here.
export FOSSA_SDC = $(FOSSA_FLOW)/constraint.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FOSSA_FLOW)/tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FOSSA_FLOW)/post_cts.tcl

# ROUTE
export FASTROUTE_TCL        = $(FOSSA_FLOW)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FOSSA_FLOW)/pre_route.tcl
