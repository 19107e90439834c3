CONFIG := signoff/stim_driver.toml
PYTHON ?= python3
ifeq ($(strip $(PYTHON_EXE)),)
PYTHON_EXE := python3
endif
JOBS ?= 4
PULSE_RUN := build/signoff/stim_driver.sim.pulse/spec/pulse/tt

.PHONY: all setup rtl routed gates layout bus model pulse test signoff crossings pin-cap results records datasheet-plots clean

all: setup rtl gates layout bus model

# tools of the machine image are checked, and the python packages that the measurements import are installed
TOOLS := ngspice iverilog vvp openvaf yosys openroad signoff
setup:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "missing tools:$$missing" >&2; exit 1; fi
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing: the IHP SG13G2 kit under PDK_ROOT" >&2; exit 1; }
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "missing: OpenROAD-flow-scripts under FLOW_HOME" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing: the klayout module under $(PYTHON_EXE)" >&2; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

rtl: build/sequencer.vvp

# the arm latch is a kit cell, simulated from the kit's own verilog
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL := rtl/sequencer.sv rtl/sequencer_hold.sv rtl/sequencer_core.sv

build/sequencer.vvp: rtl/sequencer_cosim.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s sequencer_cosim $^ $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
	  2> build/sequencer.iverilog.log || { cat build/sequencer.iverilog.log; exit 1; }

# the sequencer's two blocks routed apart, so that the switched one sits on its own rail
BLOCKS := sequencer_hold sequencer_core
ROUTED := $(BLOCKS:%=build/flow/%.v)
FLOW_SETUP := flow/run_flow.py flow/common.mk flow/keep_isolate.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/fill.tcl

routed: $(ROUTED)

build/flow/%.v: rtl/%.sv flow/%.mk flow/%.sdc $(FLOW_SETUP)
	$(PYTHON) flow/run_flow.py --route $*

# the two blocks as kit cells, synthesised apart, for the power_down and gate-level benches
# the routed netlists stopped the gate-level pulse with "timestep too small" under every setting tried (Design failures)
gates: build/gates/sequencer_core.spice

build/gates/sequencer_core.spice: flow/gate_netlist.py $(RTL)
	$(PYTHON) flow/gate_netlist.py

model: build/model/stim_driver.osdi

build/model/stim_driver.osdi: model/stim_driver.va
	mkdir -p build/model
	openvaf $< -o $@

layout: build/gds/dac_core.gds

build/gds/dac_core.gds: layout/dac_core.py
	$(PYTHON_EXE) layout/dac_core.py

# the extracted core with the drawn bus resistances, for the dnl_bus bench
bus: build/layout/dac_core_bus.spice

build/layout/dac_core_bus.spice: layout/bus_resistance.py build/gds/dac_core.gds spice/dac_core.spice
	signoff extract signoff/dac_core.toml dac_core
	$(PYTHON_EXE) layout/bus_resistance.py

pulse: setup rtl model layout
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m measure.plot_pulse $(PULSE_RUN)/pulse.txt doc/plots/pulse_tt.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# corners the locked set leaves out, one sample each, outside CI
CROSSINGS := slow_cold_high,fast_hot_low,slow_bcs,fast_wcs
CROSSING_BENCHES := startup settle stability headroom clamp_trip clamp_release pulse
CROSSING_SAMPLED := dnl level_shifter

crossings: all
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings || status=$$?; \
	signoff sim crossings/crossings.toml $(CROSSING_SAMPLED) --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/signoff/crossings_sampled || status=$$?; \
	exit $$status

# the pulse with 2 pF added on each electrode pin, at fast_hot, outside CI
pin-cap: all
	signoff sim crossings/crossings.toml pulse_pin_cap --corner fast_hot --out build/signoff/pin_cap

# the README's and the datasheet's results tables, from the values.csv of a whole run
RUNS ?= build/signoff/stim_driver/spec
VALUES ?= $(RUNS)/values.csv
results:
	$(PYTHON) -m measure.results_table $(VALUES) "$$RUN" --runs $(RUNS) --datasheet doc/datasheet.rst

# records too long for CI, carried by the model with its parameters from a whole run
records: model
	$(PYTHON) -m measure.model_records linearity --runs $(RUNS) --label "$$RUN"
	$(PYTHON) -m measure.model_records train --runs $(RUNS) --label "$$RUN"

# the datasheet's plots, from a whole run
datasheet-plots:
	$(PYTHON) -m measure.plot_datasheet $(RUNS) "$$RUN"

clean:
	rm -rf build
