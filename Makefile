CONFIG := signoff/stim_driver.toml
PYTHON ?= python3
ifeq ($(strip $(PYTHON_EXE)),)
PYTHON_EXE := python3
endif
JOBS ?= 4
PULSE_RUN := build/signoff/stim_driver.sim.pulse/spec/pulse/tt

.PHONY: all rtl layout bus model pulse test signoff crossings results clean

all: rtl layout bus model

rtl: build/sequencer.vvp

# the arm latch is a kit cell, simulated from the kit's own verilog
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL := rtl/sequencer.sv rtl/sequencer_hold.sv rtl/sequencer_core.sv

build/sequencer.vvp: rtl/sequencer_cosim.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s sequencer_cosim $^ $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
	  2> build/sequencer.iverilog.log || { cat build/sequencer.iverilog.log; exit 1; }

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

pulse: rtl
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m measure.plot_pulse $(PULSE_RUN)/pulse.txt doc/plots/pulse_tt.png

test:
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

# the README's results table, from the values.csv of a whole run
RUNS ?= build/signoff/stim_driver/spec
VALUES ?= $(RUNS)/values.csv
results:
	$(PYTHON) -m measure.results_table $(VALUES) "$$RUN" --runs $(RUNS)

clean:
	rm -rf build
