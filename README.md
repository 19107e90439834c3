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

Every figure below is from the schematic (no block is drawn yet) at tt (3.3 V, 1.2 V, 27 C), from `signoff sim signoff/stim_driver.toml BENCH --corner tt` on the committed sources. The other corners and the rows still open are listed in `signoff/pending`, which CI prints.

| row | limit | figure at tt | bench run |
|---|---|---|---|
| pulse_typical | 2 % at most | 0.03 % (stim 126.09 uA, reversal 126.10 uA, delay 8.0007 us) | pulse |
| net_charge | 0.5 % at most | 0.047 % | pulse |
| residual_charge | 0.1 % at most | 0.033 % | pulse |
| overhead_power | 220 uW at most | 150 uW | pulse |
| settle | 5 us at most | 1.64 us | settle |
| iref_headroom (project row) | 0.3 V at least | 1.94 V | settle |
| headroom | 2 % at most (slow_cold) | 0.014 % at tt | headroom |
| startup | 3 us at most | 7.7 us, missed | startup |
| dnl | 0.5 LSB at most | 0.0002 LSB without mismatch, full scale 125.79 uA | dnl, --samples 0 |
| phase_margin | 60 degrees at least | no value yet (operating point) | stability |

## Commands

The main job simulates the typical pulse on the whole site, prints its figures and writes `doc/plots/pulse_tt.png`:

    make pulse

The tests of the measurement code:

    make test

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `make signoff` runs `signoff run signoff/stim_driver.toml` whole, as CI does. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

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

## CPU time at tt

| bench | CPU time |
|---|---|
| pulse | 6 min 40 s |
| settle | 21 s |

The other benches have not yet been timed on the whole site.
