export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# the flow's own synthesis reads the RTL through read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,sequencer.sv sequencer_hold.sv sequencer_core.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# the kit's Liberty, which is newer than the platform's copy
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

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
