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

The table below is written by `measure/results_table.py` (`make results VALUES=... RUN=...`) from the values.csv of one whole sign-off run (`signoff run signoff/stim_driver.toml`, as `.ci/run` calls it), so it can't drift from the run that it names. Each figure is the worst over the corners and mismatch samples that its row names, and the last column is signoff's label of the netlist. signoff labels a figure schematic whenever any block of its bench is simulated from its schematic, so figures of benches that hold the drawn dac_core read schematic too, although dac_core itself is simulated from its extraction there. Rows, parts and faults still open are listed in `signoff/pending`, which CI prints.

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

The table gives the CPU time of each bench in the whole run that gave the results above. Each run is one ngspice thread, so its time is taken from the file times of its run folder, on an 8-core machine running eight at once.

CPU_TABLE

The six stim_driver benches whose currents are judged to 1% of full scale or to 0.5 LSB (safe_pd, safe_vddl_hold, safe_vddl_ramp, safe_en_low, safe_vddh_ramp and code_path) set `.option reltol=1e-3` over the site-wide 1e-4 of the `[spice]` options. In a run of those six benches at every corner this cut their CPU time from 145 to 103 minutes and gave the same figures to three digits. The longest benches are listed first in the configuration, so that they start first.
