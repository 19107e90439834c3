export DESIGN_NAME = sequencer_hold
export DESIGN_NICKNAME = sequencer_hold
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer_hold.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer_hold.sdc

# the isolating term stays a net of its own, so that abc can't fold it into the gates
export SYNTH_CANONICALIZE_TCL = $(DESIGN_DIR)/keep_isolate.tcl


include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
