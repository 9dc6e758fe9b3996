# finstep_logic through the stock OpenROAD flow on ihp-sg13g2 (scripts/flow.py)
export DESIGN_NAME = finstep_logic
export PLATFORM    = ihp-sg13g2

export FINSTEP_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export FINSTEP_ROOT := $(abspath $(FINSTEP_FLOW)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FINSTEP_ROOT)/rtl/thermo_decoder.sv $(FINSTEP_ROOT)/rtl/finstep_logic.sv
export SDC_FILE      = $(FINSTEP_FLOW)/constraint.sdc
# SDC_FILE is erased before POST_CTS_TCL runs, so the hook reads this name
export FINSTEP_SDC   = $(FINSTEP_FLOW)/constraint.sdc

# Corners
# The kit's Liberty (newer than the platform's copy), as in the project's own synthesis
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif
export KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The stock grid needs a core over 54 um wide for its TopMetal1 straps (PDN-0185).
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FINSTEP_FLOW)/make_tracks.tcl

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FINSTEP_FLOW)/post_cts.tcl

# Route
export FASTROUTE_TCL = $(FINSTEP_FLOW)/fastroute.tcl
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
