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

The table below is written by `measure/results_table.py` (`make results VALUES=... RUN=...`) from the values.csv of one whole sign-off run (`signoff run signoff/stim_driver.toml`, as `.ci/run` calls it), so it can't drift from the run that it names. Each figure is the worst over the corners and mismatch samples that its row names, and the netlist column says whether dac_core was simulated from its extraction or every block from its schematic. Rows, parts and faults still open are listed in `signoff/pending`, which CI prints.

<!-- results table: written by measure/results_table.py from a run's values.csv, do not edit -->
<!-- end of results table -->

dac_core is drawn (layout/dac_core.py, `make layout`), and every bench that holds it simulates its capacitance-only extraction. Its own configuration, signoff/dac_core.toml, holds DRC, LVS, the extraction and one row on the core alone. Every other block is still simulated from its schematic with estimated wire loads. The pd_current figure leaves out the sequencer's leakage, because the sequencer runs in d_cosim.

![dac_core as drawn](doc/plots/dac_core_layout.png)

## Commands

The main job simulates the typical pulse on the whole site, prints its figures and writes `doc/plots/pulse_tt.png`:

    make pulse

The tests of the measurement code:

    make test

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module in `$PYTHON_EXE`. `make all` builds the sequencer for d_cosim, draws dac_core into `build/gds/dac_core.gds` and writes the copy of its extraction with bus resistances. `make signoff` runs `signoff run signoff/stim_driver.toml` whole. CI runs every configuration in `signoff/`, which also holds `signoff/dac_core.toml` for the drawn core's DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`make crossings` runs the short benches once at corners that the locked set leaves out (slow and cold at 3.6 V and 1.32 V, fast and hot at 3.0 V and 1.08 V, and each process corner with the other extreme of its passives), outside CI. Its results, misses too, are recorded in the Crossings document. `make results VALUES=path/values.csv RUN="..."` writes the results table above from a whole run.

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
| dac_core | spice/dac_core.spice |
| h_bridge | spice/h_bridge.spice |
| stim_analog, stim_driver | spice/stim_analog.spice, spice/stim_driver.spice |
| sequencer | rtl/sequencer.sv, run in ngspice through d_cosim with Icarus |

Each bottom switch of the H-bridge is an NMOS with a PMOS in parallel, because an NMOS alone has almost no overdrive with S at 2 V and VDDH at 3.0 V.

The sequencer is to get a VDDL header in power-down. Its rule is fixed now: an always-powered arm latch is set by PD high and cleared by the clamp's reset, and the switched logic is reset each time the header turns on, so a release after power-down arms the sequence and a VDDL recovery with PD low does not.

## CPU time

The table gives the CPU time of each bench in the whole run that gave the results above. Each run is one ngspice thread, so its time is taken from the file times of its run folder, on an 8-core machine running eight at once. A run's time is given at tt, or at the one corner where the bench runs. The whole `.ci/run` took 18 min 19 s of wall time, and it stays within the 200 CPU-minutes that a 2-core machine can give it in under two hours.

| bench | what it simulates | runs | CPU time a run | CPU minutes in all |
|---|---|---|---|---|
| code_path | stim_driver, codes 1 and 11 from the pins | 1 | 11 min 7 s | 11.1 |
| dnl | DC sweep of 64 codes on bias_gen, sink_ota and dac_core | 120 | 4 s a sample | 7.1 |
| headroom | stim_analog, WE swept through 0.6 V | 1 | 27 s at slow_cold (not run at tt) | 0.5 |
| level_shifter | the shifter bank, its clamp and gate loads | 100 | 5 s a sample at slow_cold (not run at tt) | 8.9 |
| power_down | stim_driver held in power-down | 1 | 1 min 43 s at fast_hot (not run at tt) | 1.7 |
| pulse | stim_driver, one full-scale pulse | 3 | 6 min 15 s | 18.4 |
| safe_en_low | stim_driver, EN low | 1 | 2 min 34 s | 2.6 |
| safe_pd | stim_driver, PD in each phase | 1 | 13 min 28 s | 13.5 |
| safe_vddl_hold | stim_driver, VDDL held at 0.8 V | 1 | 3 min 13 s | 3.2 |
| safe_vddl_ramp | stim_driver, VDDL ramped to 0 and back | 1 | 4 min 7 s | 4.1 |
| settle | stim_analog, release and steering together | 3 | 19 s | 1.0 |
| stability | ac on bias_gen, sink_ota and dac_core, 12 cases | 3 | 29 s | 1.5 |
| startup | stim_analog, VDDH ramp and release | 3 | 49 s | 2.4 |
| whole run |  | 239 |  | 76.0 |
