export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/sequencer.sv)
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform's own Liberty copies are an older revision with other footprints, so
# every view is taken from the kit.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6
export MAKE_TRACKS       = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL     = $(FLOW_SOURCE)/fastroute.tcl

# CLOCK TREE AND REPAIR
# The tree is repaired in POST_CTS_TCL once the port delays follow the built tree.
# SDC_FILE is unset by then, so the hook finds the SDC as CONSTRAINT_SDC.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export CONSTRAINT_SDC         = $(SDC_FILE)

# ROUTE AND FINISH
# Decap cells placed after detailed routing break the rules, so the rows are filled
# with plain fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
