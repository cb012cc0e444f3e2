export DESIGN_NAME = sopab_tap
export PLATFORM    = ihp-sg13g2

SOPAB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(SOPAB_FLOW)/../rtl/sopab_tap.sv)
export SDC_FILE           = $(SOPAB_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both. They are the kit's own views, which the timing
# after routing reads as well.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(SOPAB_FLOW)/tracks.tcl

# CLOCK TREE
# The library's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL         = $(SOPAB_FLOW)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(SOPAB_FLOW)/waveform.tcl
export SOPAB_SDC             = $(SDC_FILE)

# Fill without decaps, which are not clean when placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
