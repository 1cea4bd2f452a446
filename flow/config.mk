export PLATFORM        = asap7
export DESIGN_NAME     = tx_top
export DESIGN_NICKNAME = tx_top

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D KIT_CELLS

# The RVT flop that launches d8 misses the serializer's 200 ps window at the slow corner.
export ASAP7_USE_VT = LVT

# CORNERS
# Synthesis maps at the slow corner; placement, tree and repair time slow and fast together.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# A port buffer on clk500 makes the tree builder skip the whole clk500 net (CTS-0105).
export DONT_BUFFER_PORTS = 1

# POST-CTS REPAIR
# Port delays are read again once the tree is built, so the repair after CTS runs from
# flow/post_cts.tcl. The flow unsets SDC_FILE by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TX_SDC_FILE  = $(SDC_FILE)

# SLACK REPORTS
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/grt_slack.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Every step gives the same routed database at one and four threads. The override keeps a
# NUM_CORES from the make command line, which ORFS would otherwise take, from changing it.
override export NUM_CORES = 4
