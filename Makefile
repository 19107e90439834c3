CONFIG := signoff/stim_driver.toml
PYTHON ?= python3
PULSE_RUN := build/signoff/stim_driver.sim.pulse/spec/pulse/tt

.PHONY: all rtl pulse test signoff clean

all: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s sequencer_cosim rtl/sequencer_cosim.sv rtl/sequencer.sv

pulse: rtl
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m measure.plot_pulse $(PULSE_RUN)/pulse.txt doc/plots/pulse_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
