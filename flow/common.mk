export PLATFORM = ihp-sg13g2

# the flow's own synthesis reads the RTL through read_slang
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty, which is newer than the platform's copy
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# the ports face the other block a few microns away, and a port buffer on the always-powered side
# would put a gate on a switched output that floats in power-down
export DONT_BUFFER_PORTS = 1

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

export NUM_CORES = 2
