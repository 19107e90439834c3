vigil_stim_driver
=================

vigil_stim_driver is one biphasic current-driver site of an implantable neurostimulator, a hard macro on IHP SG13G2.
It runs from a 3.3 V supply for its analog part and is controlled from 1.2 V logic. A 6-bit DAC sinks 0 to 126 uA in
2 uA steps, and an H-bridge of 3.3 V switches steers that one sink into the working electrode (WE) for the stim phase
and into the counter electrode (CE) for the reversal phase, so both phases carry the same current. Nothing is trimmed.

Design
------

The DAC is an array of 63 binary-weighted hv NMOS units in deep triode, each a series stack of long devices with its
own series switch. Their gate line G is shared with a replica of four such units that carries the reference current
IREF. The sink OTA holds the array's drain node N at the replica's drain R, so every unit sees the replica's gate and
drain voltages and full scale is 126/8 of IREF. Threshold and temperature shifts are common to replica and array and
cancel. A PMOS source follower inside the replica loop drives the 9 pF of G, so IREF charges only node X. A
folded-cascode OTA in series-series feedback regulates N through the sink cascode, whose drain S is steered by the
bridge. A self-biased wide-swing cascode bias with a start-up path feeds the OTA, the cascodes and the follower.

A sequencer on VDDL counts the wake-up and the four phases. Level shifters with a cross-coupled PMOS latch carry its
outputs to the VDDH gate drivers of the bridge, which make the break-before-make gaps. A VDDH-powered clamp forces
every shifter into the safe state whenever VDDL is too low for them to switch, and holds the sequencer in reset until
VDDL has been good for about 1 us. Its detector is a stack of hv NMOS with the gate on VDDL, a scaled copy of the
shifters' pull-down, and its pull-up is a copy of a beta-multiplier reference on the kit's rhigh resistor. That
current does not depend on VDDH and rises over the corners about as much as the detector's, so both trips hold over
the whole VDDH range.

The sequencer's switched logic sits behind a VDDL header that is off in power-down, together with the EN and CODE
input buffers, and an hv NMOS discharges the switched rail while it is off. An always-powered part on VDDL keeps the
arm latch, which PD high sets and the clamp's reset clears, releases the switched logic from reset on the first
falling clock edge after PD falls, and isolates every output while PD is high or the switched logic is in reset. Its
isolation gates drive the level shifters and BUSY directly, and the switched logic takes its clock through the kit's
clock gate, enabled by that reset release, so no clock edge reaches it in power-down. The PD input buffer is the only
other cell on VDDL.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - VDDH
     - supply
     - 3.0 to 3.6 V
     - H-bridge, DAC, OTA, bias and level-shifter outputs
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic and level-shifter inputs, return of the keep switch
   * - VSS
     - ground
     -
     - common ground and discharge rail
   * - IREF
     - input
     - VDDH
     - 8 uA reference current into node X
   * - CLK
     - input
     - VDDL
     - 1 MHz clock
   * - PD
     - input
     - VDDL
     - power-down, active high
   * - EN
     - input
     - VDDL
     - pulse enable, sampled on the eighth edge after release
   * - CODE[5:0]
     - input
     - VDDL
     - amplitude, 2 uA a step, latched on the first edge after release
   * - BUSY
     - output
     - VDDL
     - high from the first sampling edge to the end of the discharge phase
   * - WE, CE
     - inout
     - VDDH
     - electrodes

Operation
---------

PD high holds the site in its safe state. The bias, the OTA and the follower are off, IREF is shunted to VSS, every
bridge and keep switch is open and both electrodes sit on VSS through their discharge switches. The controller
launches PD, EN and CODE just after a rising CLK edge. The release of PD acts at once on the bias and the regulation
loops, and the sequencer samples PD on the following rising edges. On the first edge that samples PD low it latches
CODE, closes the unit switches and parks the sink on the keep switch, whose return is VDDL. The stim phase begins on
the eighth such edge, 8 us after the release, where EN is sampled. With EN high four phases of exactly 20 cycles
follow, and the site then idles in the discharge state until PD is asserted again. With EN low the electrodes stay on
the discharge rail. One pulse is delivered for each release, so the pulse rate is set by the controller.

::

   CLK      _|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_ ... _|‾|_ ... _|‾|_ ... _|‾|_
   PD       ‾‾|_____________________________________________________________|‾‾‾
   BUSY     ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________
   phase    safe| wake, 8 us   | stim 20 us | gap 20 us | reversal  | discharge, idle
   WE       discharge          | sink       | open      | top switch| discharge
   CE       discharge          | top switch | open      | sink      | discharge
   current  0                  | +I, CE->WE | 0         | -I, WE->CE| 0

A change of CODE or EN during a pulse has no effect. PD high during a pulse ends it at once in the safe state, which
leaves that pulse unbalanced, and the discharge switches then bleed the charge. After the clamp's reset the sequencer
is disarmed until it has seen PD high, so a VDDL recovery with PD held low starts no pulse.

.. list-table::
   :header-rows: 1

   * - event
     - requirement or behaviour
   * - supply order
     - VDDH comes up before VDDL. The benches bring VDDH up first, and the other order is not simulated.
   * - PD at power-up
     - PD stays high until the clamp has released the sequencer's reset, at most 2.8 us after VDDL is in
       range (slow_cold), so that the first release delivers a pulse.
   * - PD, EN and CODE against CLK
     - Each changes 1 to 200 ns after a rising CLK edge, the window in which the flow times them.
   * - PD falling while CLK is high
     - CODE is latched on the next rising edge, and stim begins on the eighth rising edge after the release.
   * - PD falling while CLK is low
     - Everything happens one cycle later, and stim begins on the ninth rising edge after the release (a scratch run
       of the RTL in Icarus).
   * - PD rising
     - The analog site goes safe at once. The clock gate lets a high CLK phase that has begun run to its end, so the
       switched logic never sees a short clock pulse.

Characteristics
---------------

The table is written by ``measure/results_table.py`` from the values.csv of the whole sign-off run that it names.
Each figure is the worst over the corners (tt at 3.3 V, 1.2 V and 27 C, slow_cold at ss, 3.0 V, 1.08 V and -10 C,
fast_hot at ff, 3.6 V, 1.32 V and 85 C) and the mismatch samples that its row names. The last column is the netlist
as signoff labels it. It labels a figure schematic whenever any block of its bench is simulated from its schematic,
so figures of benches that hold the drawn dac_core read schematic although dac_core is simulated from its
capacitance-only extraction there. Rows marked project are the project's own. Rows still missed are listed with
their reasons in ``signoff/pending``.

.. results table: written by measure/results_table.py from a run's values.csv, do not edit

Figures from the clean-clone .ci/run of commit 47fab98 on 2026-12-25 (SIGNOFF OPEN, 33 min 7 s of wall time on 8 cores). Each is the worst over the corners and samples that its row names.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - netlist
   * - pulse_typical
     - at most 2 %
     - 0.0202 %
     - tt
     - schematic
   * - pulse
     - at most 5 %
     - 0.0275 %
     - fast_hot
     - schematic
   * - dnl
     - at most 0.5 LSB
     - 0.0769 LSB
     - tt sample 22
     - schematic
   * - fs_sigma
     - at most 1 %
     - 0.337 %
     - slow_cold, sigma/mean of 40 samples
     - schematic
   * - net_charge
     - at most 0.5 %
     - 0.049 %
     - fast_hot
     - schematic
   * - residual_charge (stretch)
     - at most 0.1 %
     - 0.034 %
     - fast_hot
     - schematic
   * - headroom
     - at most 2 %
     - 0.0137 %
     - slow_cold
     - schematic
   * - settle
     - at most 5 us
     - 3.39 us
     - slow_cold
     - schematic
   * - level_shift
     - at most 20 ns
     - 4.71 ns
     - slow_cold vdd=3.6 sample 25
     - schematic
   * - overhead_power
     - at most 220 uW
     - 152 uW
     - tt
     - schematic
   * - pd_current (stretch)
     - at most 50 nA
     - 238 nA, missed
     - fast_hot
     - schematic
   * - phase_margin
     - at least 60 deg
     - 71.7 deg
     - fast_hot
     - schematic
   * - startup
     - at most 3 us
     - 1.67 us
     - slow_cold
     - schematic
   * - model_agreement
     - at most 2 %
     - 0.0414 %
     - fast_hot
     - schematic
   * - logic_bench
     - at most 0
     - 0
     - tt
     - configured
   * - logic_reset
     - at most 0
     - 0
     - tt
     - configured
   * - setup_slack
     - at least 0 ns
     - 299 ns
     - tt
     - configured
   * - hold_slack
     - at least 0 ns
     - 0.118 ns
     - tt
     - configured
   * - flow_violations
     - at most 0
     - 0
     - tt
     - configured
   * - gate_level_pulse (project)
     - at most 5 %
     - 0.0287 %
     - tt
     - schematic
   * - pd_isolation_glitch (project)
     - at most 100 mV
     - 0.00497 mV
     - fast_hot
     - schematic
   * - safe_vddl_hold (project)
     - at most 1 %
     - 0.0103 %
     - slow_cold
     - schematic
   * - safe_vddl_ramp (project)
     - at most 1 %
     - 0.0121 %
     - slow_cold
     - schematic
   * - safe_pd (project)
     - at most 1 %
     - 0.00467 %
     - fast_hot
     - schematic
   * - safe_en_low (project)
     - at most 1 %
     - 0.000741 %
     - fast_hot
     - schematic
   * - safe_vddh_ramp (project)
     - at most 1 %
     - 0.00101 %
     - fast_hot
     - schematic
   * - code_path (project)
     - at most 0.5 LSB
     - 0.0805 LSB
     - fast_hot
     - schematic
   * - iref_headroom (project)
     - at least 0.3 V
     - 0.908 V
     - slow_cold
     - schematic
   * - clamp_rise_margin (project)
     - at least 30 mV
     - 34.5 mV
     - fast_hot sample 3
     - schematic
   * - clamp_rise_margin_high_vddh (project)
     - at least 30 mV
     - 94.6 mV
     - slow_cold vdd=3.6 sample 3
     - schematic
   * - clamp_rise_margin_low_vddh (project)
     - at least 30 mV
     - 44.1 mV
     - fast_hot vdd=3.0 sample 3
     - schematic
   * - clamp_fall_margin (project)
     - at least 30 mV
     - 64.4 mV
     - slow_cold sample 1
     - schematic
   * - clamp_fall_margin_high_vddh (project)
     - at least 30 mV
     - 51.3 mV
     - slow_cold vdd=3.6 sample 1
     - schematic
   * - clamp_fall_margin_low_vddh (project)
     - at least 30 mV
     - 309 mV
     - fast_hot vdd=3.0 sample 1
     - schematic
   * - clamp_current (project)
     - at most 20 nA
     - 40.2 nA, missed
     - fast_hot sample 3
     - schematic
   * - clamp_reset_hold (project)
     - 1 to 5 us
     - 1.13 us
     - fast_hot
     - schematic
   * - bank_bounce (project)
     - at most 10 %
     - 0.426 %
     - tt vdd=3.6
     - schematic
   * - clamp_rise_margin_soft_start (project)
     - at least 30 mV
     - 57.1 mV
     - fast_hot vdd=3.6 sample 3
     - schematic
   * - clamp_fall_margin_soft_start (project)
     - at least 30 mV
     - 300 mV
     - fast_hot vdd=3.6 sample 1
     - schematic
   * - bus_dnl (project)
     - at most 0.5 LSB
     - 0.0313 LSB
     - fast_hot sample 4
     - schematic
   * - bus_fs_error_typical (project)
     - at most 2 %
     - 0.0145 %
     - tt
     - schematic
   * - bus_fs_error (project)
     - at most 5 %
     - 0.0236 %
     - slow_cold
     - schematic

.. end of results table

Plots
-----

The plots are drawn by ``measure/plot_datasheet.py`` (``make datasheet-plots``) from the run that the table names.

.. image:: plots/pulse_corners.png

.. image:: plots/dnl_inl.png

.. image:: plots/fs_histogram.png

.. image:: plots/headroom.png

.. image:: plots/settle.png

The drawn dac_core, 128.8 by 257.8 um, with the replica at the centre of a 6 by 20 grid of units inside a ring of
dummies:

.. image:: plots/dac_core_layout.png

Power-up and power-down
-----------------------

VDDH comes up first. The clamp holds every level shifter in its safe state until VDDL is high enough for them to
switch, and holds the sequencer in reset for a further 1.1 us at fast_hot to 1.6 us at slow_cold. Its output rises
0.62 to 1.22 us after VDDL reaches 99% of its value (the latest at slow_cold, clamp_release bench), so the reset is
released up to 2.8 us after VDDL is in range, and PD must be
held high until then for the first release to deliver a pulse. The site benches ramp VDDL to its value by 1.5 us and
release PD at 5.5 us. The clamp's rising trip keeps at least 34.5 mV below 1.08 V and its falling trip at least
51.3 mV above the level shifters' floor at every locked corner, at VDDH 3.0 and 3.6 V and on VDDL ramps of 20 and
10 mV/us, over five mismatch samples. It draws 32.8 to 40.2 nA at fast_hot against its 20 nA budget, a row that stands out of
reach after four recorded attempts on its design (doc/attempts).

The clamp's reference starts with VDDH, so at slow_cold the clamp releases the shifters about 3.4 us after VDDH
begins to rise, and a PD release before then waits for it. The settle bench, which releases PD 1 us after VDDH is
up, therefore reads 3.39 us at slow_cold (2.08 us with the first-cut clamp), and the startup row's time after a
VDDH ramp reads 1.67 us there (0.02 us before). Both stay within their rows.

When the whole shifter bank switches at once, the clamp's ok line dips by up to 26 % of VDDH for about 2 ns through
the ok-gated devices of the shifters. Two shifters that hold their state on the same line move their outputs by at
most 0.43 % of VDDH (row ``bank_bounce``, slow_cold and tt at VDDH 3.6 V).

In power-down the sequencer's switched logic is unpowered and its rail is discharged. The power_down bench (fast_hot,
clock running, sequencer as kit cells) releases PD, runs into the stim phase, asserts PD
again 2 us into stim, and averages the supply currents from 5.5 to 9.5 us after that, when the switched rail is
below 0.1 mV.

.. list-table::
   :header-rows: 1

   * - block
     - current at fast_hot
   * - from VDDH, the clamp, the shifters' outputs and the analog leakage
     - 49.3 nA
   * - VDDL, the always-powered sequencer part
     - 160.7 nA
   * - VDDL, the PD input buffer
     - 6.1 nA
   * - VDDL, the header and the rail discharge
     - 0.16 nA
   * - VDDL, the analog site (the shifters' input inverters, the PD inverter and the keep return)
     - 21.4 nA
   * - total
     - 237.7 nA

The total misses the 50 nA of the stretch row. The clamp's own current is given by the clamp_current row above. Of
the always-powered part, a run of each cell alone in its power-down state at fast_hot gave the kit's clock gate
47 nA with the clock running, each of the eleven isolation gates 4.8 nA, the arm latch 20 nA and the wake flop 19 nA.
The routed always-powered block also carries a clock tree of three sg13g2_buf_4 on its clock input, which switches
with the clock in power-down; on the routed netlists, at an earlier commit, that part drew 420 nA. Across its
isolation the level-shifter inputs move by
at most 0.005 mV while the switched rail collapses (row ``pd_isolation_glitch``). The IREF pin still takes 8.04 uA in
power-down, because the site shunts the reference to VSS and does not turn it off, so the controller should turn the
reference off itself.

After a pulse and 5 us of power-down, the inner nodes of the unit stacks, the nodes N, R and S, several nodes of the
bias generator and the bridge's inner gate nodes sit 0.12 to 0.23 V below VSS (code_path deck at tt, a copy that saves
every node). The switches that open as the site goes safe leave them there, and nothing but their own junctions to
the substrate gives them a DC path. Those junctions are forward-biased by at most 0.23 V, far too little to conduct,
so the nodes stay put without drawing current, and the next release drives each of them from its own switch. The
second release of the code_path deck starts from these levels and meets its row at every corner.

The safe-state rows judge the site's own currents: the sink current through S and the current from VDDH through the
two top switches. The charge left on the electrode capacitors after a cut phase bleeds back through the discharge
switches, which neither current carries, so it is never mistaken for drive, and drive in either direction is never
hidden by it.

Electrode and reference pins
----------------------------

The figures below are read by ``measure/pins.py`` from the full-scale pulse of the same run, on the schematic. Each
electrode pin leaves the rails only briefly at the phase edges, and the largest excursion is on CE.

.. list-table::
   :header-rows: 1

   * - corner
     - CE above VDDH
     - CE below VSS
     - WE above VDDH
     - WE below VSS
   * - tt
     - 0.43 V for 1.1 ns
     - 0.09 V
     - 0.02 V
     - 0.04 V
   * - slow_cold
     - 0.46 V for 1.4 ns
     - 0.08 V
     - 0.01 V
     - 0.04 V
   * - fast_hot
     - 0.37 V for 1.1 ns
     - 0.09 V
     - 0.03 V
     - 0.05 V

The times are those spent more than 0.1 V beyond the rail. The IREF pin takes 8.0 uA from a PMOS mirror on VDDH in
the benches. The reference source must hold its current with the pin up to 0.3 V below VDDH (row
``iref_headroom``). Node X, the pin, rises from 0.01 V at the release to at most 1.36 V (fast_hot), 1.70 V (tt) and
2.09 V (slow_cold), so at slow_cold, with VDDH at 3.0 V, the pin stays 0.91 V below VDDH against the 0.3 V
required.

No noise figure is given. ngspice's devices are silent in transient, and no ``.noise`` run has been made of the
site.

Model
-----

model/stim_driver.va is a Verilog-A model of the electrode current against code and phase, compiled by OpenVAF. The
sink current is IREF over the replica ratio times the sum of the weights of the set bits, shaped by a tanh knee
and a linear output conductance in the voltage across the sink. The phases follow from the release time, the clock
period and the cycle counts, with smooth edges and the bridge's 5 ns break before make, so the model is continuous
in time. Its bench fits the parameters at each corner from the same netlists as the rest of the run: the replica
ratio and bit weights from a DC sweep of every code with the sink parked on the keep switch, the output conductance
and knee from a DC sweep of the voltage across the sink at full scale, and the phase timing from the sequencer's RTL
in Icarus (8 cycles of wake-up and 20 a phase). It then compares a full-scale stim phase of the model with one of
the transistors, both into the standard load.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - fast_hot
   * - IREF pin current
     - 8.009 uA
     - 8.004 uA
     - 8.014 uA
   * - replica ratio
     - 3.9997
     - 3.9998
     - 3.9997
   * - bit weights
     - 1, 2, 4, 8, 16, 32 to 0.01%
     - 1, 2, 4, 8, 16, 32 to 0.01%
     - 1, 2, 4, 8, 16, 32 to 0.01%
   * - output conductance (lambda)
     - 5.6e-5 /V
     - 8.5e-5 /V
     - 2.8e-5 /V
   * - knee voltage
     - 0.24 V
     - 0.21 V
     - 0.29 V
   * - agreement on the stim current
     - 0.033%
     - 0.034%
     - 0.041%

The records too long for CI are carried by the model (``make records``) and kept in doc/records. Over 1000 draws
of the bit weights, drawn from the mean and covariance of the weights fitted to the 40 mismatch samples of the dnl
bench at each corner, the worst |DNL| is 0.10 LSB and the worst |INL| 0.057 LSB at every corner, and every draw
meets the 0.5 LSB of the dnl row. A train of ten full-scale pulses at 500 Hz leaves a net charge of 0.011% of the
phase charge at the end of each reversal and -0.002% after each discharge, and the voltage on the blocking
capacitor before each pulse moves by less than 1 uV over the ten pulses. The model has no pin capacitance and no
charge injection, and its net charge is lower than the transistors' 0.052% at fast_hot.

Sequencer
---------

The sequencer's testbench (benches/logic/sequencer_tb.sv) compares the RTL with a reference model of the phases on
every cycle. Its 17 cases are the normal pulse at codes 0, 1, 11, 42 and 63, EN low at the eighth edge, PD asserted
in each phase and in the idle state, a header turn-on with the switched side's outputs unknown, a reset released
with PD low and with PD high, and a change of CODE and of EN during a pulse. Throughout every case it also fails on
any clock edge that reaches the switched logic while PD is high, and on any clock pulse there shorter than half a
period. All pass. The reset test starts every flop and the arm latch unknown and counts no unknown output after
reset.

flow/run_flow.py takes the always-powered part and the switched logic through the kit's stock OpenROAD flow as two
blocks, each synthesised with Yosys (read_slang) on sg13g2_stdcell and routed on a die of 140 by 140 um, and times
both at the slow and fast corners with a 5% derate. The always-powered block has 24 cells and the switched
block 124 besides their fillers, with no routing, DRC or antenna violation. The worst setup slack over both is
298.6 ns (always-powered block, slow corner) and the worst hold slack 0.12 ns (always-powered block, fast corner). The gate-level SPICE that the power_down and gate-level benches
simulate is synthesised from the same two blocks apart by flow/gate_netlist.py (18 and 102 cells, without the clock
tree and the resizing of the routed blocks), which checks the isolation of every output, because the routed
netlists stopped the gate-level pulse with "timestep too small" under every setting tried.

Open items
----------

The rows and parts still open stand in ``signoff/pending`` with their reasons. The clamp's current misses its
20 nA budget and stands out of reach of its reference-fed design after four recorded attempts, whose records are in
``doc/attempts``, so a release may carry it as unmet. The power-down current misses its stretch row. The gate-level
benches simulate the sequencer's two blocks synthesised apart and not as routed. The sink OTA slews below its
wake-up budget at slow_cold, and two operating points (the stability deck at one crossing corner, the parked bridge)
are still open. The release and pulse with the sequencer as kit cells behind its header (``gate_level_pulse``) is
met at tt.
