# vigil_stim_driver

vigil_stim_driver is a hard macro for IHP SG13G2: one 3.3 V biphasic current-driver site of an implantable neurostimulator, controlled from 1.2 V logic. A 6-bit triode current DAC sinks 0 to 126 uA in 2 uA steps, and an H-bridge of 3.3 V switches steers that sink into the working electrode (WE) for the stim phase and into the counter electrode (CE) for the reversal phase, so one sink serves both phases. The DAC's gate line is shared with a four-unit replica that carries IREF at the same regulated drain voltage, so full scale is 126/8 of IREF and global threshold and temperature shifts cancel. Nothing is trimmed.

```
 CLK PD EN CODE[5:0]                          VDDH
   |  |  |    |                                 |
 [pin buffers, VDDL]                     +------+------+
   |  |                                  | top PMOS    |      stim: CE top, WE bottom
 [sequencer] --> [level shifters         WE           CE     reversal: WE top, CE bottom
   |  |           and gate drivers] ---->| bottom      |      discharge: WE, CE to VSS
 BUSY |           ^   VDDH side          +------+------+
      +-----------+ (PD acts at once)           | S         keep switch: S to KEEP (VDDL)
 [vddl_clamp] --> clamp and reset        [sink cascode] <--- sink_ota: holds N at R
                                                | N
 IREF --> X [replica cascode] -- R -- [4 replica units]   [63 array units with unit switches] -- VSS
          X --> [PMOS source follower] --> gate line G of all 67 units
 [bias_gen: cascoded beta multiplier on rppd with start-up] --> OTA, cascode and follower biases
```

## Results

The table below is written by `measure/results_table.py` (`make results RUNS=... RUN=...`) from the values.csv of one whole sign-off run (`signoff run signoff/stim_driver.toml`, as `.ci/run` calls it), so it can't drift from the run that it names. Each figure is the worst over the corners and mismatch samples that its row names, and the last column is signoff's label of the netlist. signoff labels a figure schematic whenever any block of its bench is simulated from its schematic, so figures of benches that hold the drawn dac_core read schematic too, although dac_core itself is simulated from its extraction there. Rows, parts and faults still open are listed in `signoff/pending`, which CI prints. clamp_current stands out of reach of the clamp's reference-fed design after four recorded attempts on that design, whose records are in `doc/attempts` and which the row names, so a release may carry it as unmet.

<!-- results table: written by measure/results_table.py from a run's values.csv, do not edit -->

Figures from the clean-clone .ci/run of commit 47fab98 on 2026-12-25 (SIGNOFF OPEN, 33 min 7 s of wall time on 8 cores). Each is the worst over the corners and samples that its row names.

| row | limit | worst figure | where | netlist |
|---|---|---|---|---|
| pulse_typical | at most 2 % | 0.0202 % | tt | schematic |
| pulse | at most 5 % | 0.0275 % | fast_hot | schematic |
| dnl | at most 0.5 LSB | 0.0769 LSB | tt sample 22 | schematic |
| fs_sigma | at most 1 % | 0.337 % | slow_cold, sigma/mean of 40 samples | schematic |
| net_charge | at most 0.5 % | 0.049 % | fast_hot | schematic |
| residual_charge (stretch) | at most 0.1 % | 0.034 % | fast_hot | schematic |
| headroom | at most 2 % | 0.0137 % | slow_cold | schematic |
| settle | at most 5 us | 3.39 us | slow_cold | schematic |
| level_shift | at most 20 ns | 4.71 ns | slow_cold vdd=3.6 sample 25 | schematic |
| overhead_power | at most 220 uW | 152 uW | tt | schematic |
| pd_current (stretch) | at most 50 nA | 238 nA, missed | fast_hot | schematic |
| phase_margin | at least 60 deg | 71.7 deg | fast_hot | schematic |
| startup | at most 3 us | 1.67 us | slow_cold | schematic |
| model_agreement | at most 2 % | 0.0414 % | fast_hot | schematic |
| logic_bench | at most 0 | 0 | tt | configured |
| logic_reset | at most 0 | 0 | tt | configured |
| setup_slack | at least 0 ns | 299 ns | tt | configured |
| hold_slack | at least 0 ns | 0.118 ns | tt | configured |
| flow_violations | at most 0 | 0 | tt | configured |
| gate_level_pulse (project) | at most 5 % | 0.0287 % | tt | schematic |
| pd_isolation_glitch (project) | at most 100 mV | 0.00497 mV | fast_hot | schematic |
| safe_vddl_hold (project) | at most 1 % | 0.0103 % | slow_cold | schematic |
| safe_vddl_ramp (project) | at most 1 % | 0.0121 % | slow_cold | schematic |
| safe_pd (project) | at most 1 % | 0.00467 % | fast_hot | schematic |
| safe_en_low (project) | at most 1 % | 0.000741 % | fast_hot | schematic |
| safe_vddh_ramp (project) | at most 1 % | 0.00101 % | fast_hot | schematic |
| code_path (project) | at most 0.5 LSB | 0.0805 LSB | fast_hot | schematic |
| iref_headroom (project) | at least 0.3 V | 0.908 V | slow_cold | schematic |
| clamp_rise_margin (project) | at least 30 mV | 34.5 mV | fast_hot sample 3 | schematic |
| clamp_rise_margin_high_vddh (project) | at least 30 mV | 94.6 mV | slow_cold vdd=3.6 sample 3 | schematic |
| clamp_rise_margin_low_vddh (project) | at least 30 mV | 44.1 mV | fast_hot vdd=3.0 sample 3 | schematic |
| clamp_fall_margin (project) | at least 30 mV | 64.4 mV | slow_cold sample 1 | schematic |
| clamp_fall_margin_high_vddh (project) | at least 30 mV | 51.3 mV | slow_cold vdd=3.6 sample 1 | schematic |
| clamp_fall_margin_low_vddh (project) | at least 30 mV | 309 mV | fast_hot vdd=3.0 sample 1 | schematic |
| clamp_current (project) | at most 20 nA | 40.2 nA, missed | fast_hot sample 3 | schematic |
| clamp_reset_hold (project) | 1 to 5 us | 1.13 us | fast_hot | schematic |
| bank_bounce (project) | at most 10 % | 0.426 % | tt vdd=3.6 | schematic |
| clamp_rise_margin_soft_start (project) | at least 30 mV | 57.1 mV | fast_hot vdd=3.6 sample 3 | schematic |
| clamp_fall_margin_soft_start (project) | at least 30 mV | 300 mV | fast_hot vdd=3.6 sample 1 | schematic |
| bus_dnl (project) | at most 0.5 LSB | 0.0313 LSB | fast_hot sample 4 | schematic |
| bus_fs_error_typical (project) | at most 2 % | 0.0145 % | tt | schematic |
| bus_fs_error (project) | at most 5 % | 0.0236 % | slow_cold | schematic |

<!-- end of results table -->

dac_core is drawn (layout/dac_core.py, `make layout`), and every bench that holds it simulates its capacitance-only extraction. Its own configuration, signoff/dac_core.toml, holds DRC, LVS, the extraction and one row on the core alone. In the same run it ended in SIGNOFF PASS: no DRC error in the kit's KLayout deck, LVS matched, fs_ratio read 0.998 (limits 0.99 to 1.01) on the extraction at tt, and the planted layout fault was caught by LVS. The site's configuration holds three more planted faults, and the run caught each: a compensation capacitor ten times too large by the settle row, an inverted keep-switch gate by model_agreement, and an arm latch without its reset by the sequencer's testbench. Every other block is still simulated from its schematic with estimated wire loads. signoff labels the figures of the model, logic and flow benches, which are commands, configured. pd_current is taken with the sequencer as kit cells behind its VDDL header, after a release, a start of the stim phase and PD asserted again, and read 237.7 nA at fast_hot (49.3 nA from VDDH, 188.3 nA from VDDL); the Datasheet breaks it down by block. The gate-level release and pulse (gate_level_pulse) runs the sequencer as kit cells behind its header from power-down through one full-scale pulse at tt. Its deck takes its clock from `benches/gate_clock.sp`, a pwl with every edge listed that `benches/gate_clock.py` writes, because the run stopped at the 31st edge of ngspice's pulse source under every setting tried (Design failures).

![dac_core as drawn](doc/plots/dac_core_layout.png)

## Commands

The main job simulates the typical pulse on the whole site, prints its figures and writes `doc/plots/pulse_tt.png`:

    make pulse

The tests of the measurement code:

    make test

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Icarus Verilog, OpenVAF, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module in `$PYTHON_EXE`. Both commands above first run `make setup`, which names any of these that is missing and installs the Python packages that the measurements import (numpy, pytest and matplotlib) when they are absent. `make all` builds the sequencer for d_cosim, compiles the Verilog-A model, draws dac_core into `build/gds/dac_core.gds` and writes the copy of its extraction with bus resistances. `make signoff` runs `signoff run signoff/stim_driver.toml` whole. CI runs every configuration in `signoff/`, which also holds `signoff/dac_core.toml` for the drawn core's DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Targets outside CI, whose results, misses too, are recorded in the documents:

| target | what it runs | recorded in |
|---|---|---|
| `make crossings` | the short benches once at corners that the locked set leaves out (slow and cold at 3.6 V and 1.32 V, fast and hot at 3.0 V and 1.08 V, and each process corner with the other extreme of its passives) | Crossings |
| `make pin-cap` | the full-scale pulse at fast_hot with 2 pF added on each electrode pin | Design review, R5 |
| `make records RUNS=path/spec RUN="..."` | the model's DNL and INL over 1000 draws of the bit weights fitted from the dnl samples of a whole run, and a pulse train at 500 Hz | Datasheet, doc/records |
| `make datasheet-plots RUNS=path/spec RUN="..."` | the datasheet's plots from a whole run | Datasheet |
| `make results RUNS=path/spec RUN="..."` | the results and CPU tables of this page and the datasheet's table from a whole run | this page, Datasheet |

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | H-bridge, DAC, OTA, bias, level-shifter outputs |
| VDDL | supply | 1.08 to 1.32 V | logic and level-shifter inputs, return of the keep switch |
| VSS | ground | | common ground and discharge rail |
| IREF | input | VDDH | 8 uA reference current into node X, which stays at VDDH less 0.3 V or lower |
| CLK | input | VDDL | 1 MHz clock |
| PD | input | VDDL | power-down, active high |
| EN | input | VDDL | pulse enable, sampled on the eighth edge after release |
| CODE[5:0] | input | VDDL | amplitude, 2 uA a step, latched on the first edge after release |
| BUSY | output | VDDL | high from the first sampling edge to the end of the discharge phase |
| WE, CE | inout | VDDH | electrodes, 0.5 pF at most each |

## Blocks

| cell | file |
|---|---|
| level_shifter | spice/level_shifter.spice |
| vddl_clamp | spice/vddl_clamp.spice |
| bias_gen | spice/bias_gen.spice |
| sink_ota | spice/sink_ota.spice |
| dac_core | spice/dac_core.spice, drawn by layout/dac_core.py (bus resistances added to a copy of its extraction by layout/bus_resistance.py) |
| h_bridge | spice/h_bridge.spice |
| stim_analog, stim_driver | spice/stim_analog.spice, spice/stim_driver.spice |
| sequencer | rtl/sequencer.sv (top), rtl/sequencer_hold.sv (always powered), rtl/sequencer_core.sv (behind the VDDL header); run in ngspice through d_cosim with Icarus, testbenches in benches/logic |
| sequencer as kit cells | spice/sequencer_gates.spice, spice/vddl_header.spice, spice/stim_driver_gates.spice, with the gate netlists written by flow/gate_netlist.py |
| model | model/stim_driver.va, compiled by OpenVAF; its bench is measure/model_bench.py |

dac_core is drawn as a grid of 6 by 20 units at a pitch of 16.6 by 9.0 um: the 63 array units and the four replica units, with the replica at the centre and each bit's units in pairs placed point-symmetric about it, inside a ring of dummy units. The periphery sits below the array, and the whole core measures 128.8 by 257.8 um. The full-scale matching of the array and the OTA, device group by device group, is in the Full-scale matching document.

Each bottom switch of the H-bridge is an NMOS with a PMOS in parallel, because an NMOS alone has almost no overdrive with S at 2 V and VDDH at 3.0 V.

The sequencer's switched logic sits behind a VDDL header that is off in power-down, with the EN and CODE input buffers, and its rail is discharged while the header is off. The always-powered part holds the arm latch (the kit's latch with reset, set while PD is high and cleared by the clamp's reset), releases the switched logic from reset on the first falling clock edge after PD falls, passes the clock to the switched logic through the kit's clock gate from then on, and isolates every output until then. Its isolation gates drive the level shifters and BUSY, and the PD input buffer is the only other cell on VDDL. A release after power-down therefore runs one pulse, and a VDDL recovery with PD low runs none. Its testbench and reset test run in Icarus, and flow/run_flow.py takes the always-powered part and the switched logic through the kit's stock OpenROAD flow as two blocks, times both at the slow and fast corners with a 5% derate, and flow/gate_netlist.py synthesises the same two blocks apart for the gate-level SPICE, because the routed netlists stopped the gate-level pulse under every simulator setting tried (Design failures).

The VDDL clamp takes its pull-up current from a beta-multiplier reference on the kit's rhigh resistor, which does not depend on VDDH, so its trips hold over the whole VDDH range. The safe-state rows read the sink current through S and the current from VDDH through the bridge's top switches, which the load's own bleed through the discharge switches never carries.

The Verilog-A model gives the electrode current against code and phase, continuous in time. Its bench fits the replica ratio and the bit weights from a DC sweep of every code, the sink's output conductance and knee from a DC sweep of the voltage across it, and the phase timing from the sequencer's RTL, at the same corner and on the same netlists as the rest of the run. It then compares one full-scale stim phase of the model with one of the transistors into the standard load. The Datasheet has the model's parameters and records.

The reference manual of the macro is the Datasheet (doc/datasheet.rst).

## CPU time

The table gives the CPU time of each bench in the whole run that gave the results above. Each run is one ngspice thread, so its time is taken from the file times of its run folder, on an 8-core machine running eight at once. The model, logic and flow benches are commands, timed from their command line to their last file. The flow runs OpenROAD on two threads, so its CPU time is up to twice the figure given.

<!-- cpu table: written by measure/results_table.py from a run's folders, do not edit -->

| bench | runs | CPU time a run | CPU minutes in all |
|---|---|---|---|
| bank_bounce | 2 | 9 s a sample at slow_cold (not run at tt) | 0.3 |
| clamp_release | 3 | 2 s | 0.1 |
| clamp_trip | 25 | 20 s a sample | 8.1 |
| clamp_trip_soft | 10 | 25 s a sample at fast_hot (not run at tt) | 4.2 |
| code_path | 3 | 6 min 24 s | 19.3 |
| dnl | 120 | 6 s a sample | 13.7 |
| dnl_bus | 18 | 12 s a sample | 4.3 |
| flow | 1 | 3 min 15 s | 3.3 |
| gate_pulse | 1 | 19 min 57 s | 19.9 |
| headroom | 1 | 1 min 7 s at slow_cold (not run at tt) | 1.1 |
| level_shifter | 100 | 9 s a sample at slow_cold (not run at tt) | 14.4 |
| logic | 1 | 1 s | 0.0 |
| model | 3 | 1 min 18 s | 3.7 |
| power_down | 1 | 13 min 0 s at fast_hot (not run at tt) | 13.0 |
| pulse | 3 | 4 min 27 s | 13.9 |
| safe_en_low | 3 | 2 min 0 s | 5.9 |
| safe_pd | 3 | 9 min 4 s | 27.7 |
| safe_vddh_ramp | 3 | 18 s | 0.9 |
| safe_vddl_hold | 3 | 2 min 4 s | 6.2 |
| safe_vddl_ramp | 3 | 5 min 34 s | 16.9 |
| settle | 3 | 48 s | 2.4 |
| stability | 3 | 1 min 49 s | 5.6 |
| startup | 3 | 1 min 26 s | 4.6 |
| whole run | 316 |  | 189.4 |

<!-- end of cpu table -->

The same run took 177.6 CPU-minutes in all by `/usr/bin/time` around `.ci/run` (10,570 s user and 88 s system) and 33 min 7 s of wall time on 8 cores. That is over the budget of 150 CPU-minutes that keeps a 2-core machine well inside 120 minutes, and over the 30 minutes that CI aims at, and it stands in `signoff/pending` as `ci_cpu_budget`. The file times above add up to 189.4 minutes, more than the CPU time that `/usr/bin/time` counts. The run before it, of commit 369c9d7, took 164.8 CPU-minutes and 31 min 16 s, with three benches that stopped early (level_shifter and bank_bounce at slow_cold, safe_vddl_hold at two corners), which the commit after it mended. Against the run that the previous table named, the power-down bench now runs a release and the start of a pulse (13.0 CPU-minutes), the clamp benches have twice the runs, the level-shifter deck waits 2 us longer for the clamp, the README's main command runs first, and benches that did not change took 10 to 40% more CPU time. gate_pulse still sets the wall time: signoff starts it after the benches of the locked rows, and it finishes last.

The pulse, safe_pd, code_path, safe_en_low, safe_vddh_ramp and safe_vddl_hold decks set `.option reltol=1e-3 cshunt=1e-16` over the site-wide reltol of 1e-4 of the `[spice]` options. cshunt puts 0.1 fF from every node to ground, which keeps a Newton iterate at a high-impedance node from taking a psp103 evaluation to a NaN that ngspice would carry into every retry. XSPICE lowers trtol to 1 in any deck with digital parts, and after every corner of the clock source ngspice restarts its step from a tenth of the last one, so most of a long deck's time points fall on the clock edges. The long site decks therefore bring the supplies up at trtol 1, stop at 4 us and resume at ngspice's default trtol of 7 (`set xtrtol=7`). pulse, safe_pd, code_path, safe_en_low and safe_vddl_hold then run with a step limit of 200 ns; safe_vddl_hold had kept a step limit of 20 ns without cshunt, and so stopped at two corners once the clamp took its pull-up from a reference. safe_vddl_ramp (reltol 1e-4, no cshunt) runs its VDDL ramps at trtol 1 and has a step limit of 100 ns. safe_vddh_ramp keeps trtol 1 and a step limit of 100 ns throughout. The gate-level decks keep the site-wide reltol and set cshunt. The gate-level pulse has a step limit of 50 ns, and from 8 us, 2.5 us after the release, it resumes at trtol 28; ngspice applies `set xtrtol` only in a deck with a digital device, so that deck carries a pull-down tied to nothing. The power_down deck runs at trtol 1 until 1.5 us after PD is asserted again and at 7 after that, with a step limit of 20 ns, because with 50 ns it stopped at every trtol tried. The stability deck goes straight to ngspice's transient operating point, the one method that converged at every corner. Scratch runs of the new settings at every corner, which are not kept, gave the judged figures of the earlier settings within 0.01 percentage points (Design failures). With the stability deck's change, one tt loop's phase margin moved from 74.78 to 75.03 degrees, beside the 75.03 to 75.04 of the loops at the other codes; the worst over the corners, 71.69 degrees at fast_hot, did not move.
