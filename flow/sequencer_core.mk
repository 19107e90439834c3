export DESIGN_NAME = sequencer_core
export DESIGN_NICKNAME = sequencer_core
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer_core.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer_core.sdc

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
