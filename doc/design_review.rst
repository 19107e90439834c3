Design review
=============

The plan was reviewed before design work by reviewers who had not written it, working concrete cases by hand. Their
eleven faults (R1 to R11) were fixed in the plan before any circuit was drawn up. A second reading of the plan and the
specification found four more cases (S1 to S4), which were checked against the first circuit. A third reading, of
the always-on domain as built, with one whole run and short runs of the gate-level logic, found five more (T1 to T5).
The table gives each case, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet,
the key of its open item in ``signoff/pending`` is given instead.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - case
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - R1
     - high
     - The eight-cycle wake-up counted from the first edge that samples PD low reads 9 us from the PD pin, a 12.5%
       pulse error at every corner.
     - PD, EN and CODE are launched on the rising CLK edge, and stim begins on the eighth edge that samples PD low.
     - ``pulse`` bench (PD launched 5 ns after a rising edge), every corner; ``test_stim_delayed_by_160_ns_reads_two_percent``.
   * - R2
     - high
     - IREF alone charging the 9 pF gate line makes settling take 5.3 to 6.8 us, and with the replica cascode unbiased
       IREF drives G above VDDH.
     - IREF charges only X. A PMOS source follower inside the replica loop drives G, so its offset is common to
       replica and array. X is pulled low and IREF shunted in power-down. Units are stacks of devices of L 10 um at most.
     - ``settle`` bench prints ``x_peak_v`` and ``g_peak_v``, every corner, on the extracted core; replica loop cases
       ``loop_x_*`` of the ``stability`` bench.
   * - R3
     - high
     - VDDL sagging to 0.8 V during stim leaves the level shifters unable to flip while a 0.6 V detector does not trip,
       so the bridge stays on.
     - The clamp's detector is a scaled copy of the shifters' pull-down and trips below 1.08 V. Its output reads safe
       while unpowered, and every latch powers up safe.
     - Project rows ``safe_vddl_hold``, ``safe_vddl_ramp`` and ``safe_vddh_ramp`` (10 us VDDH ramp with VDDL absent),
       every corner; the clamp's own trip rows ``clamp_rise_margin``, ``clamp_fall_margin`` and
       ``clamp_rise_margin_high_vddh`` of the ``clamp_trip`` bench, with the rest of the clamp rows under T1.
   * - R4
     - medium
     - The wake-up budget had no time for the OTA to slew the cascode gate, and left out the release latency.
     - PD release acts at once on bias, OTA and replica loop, and the OTA slews at 1.5 V/us at least.
     - ``settle`` bench, release and steering applied together, prints ``cg_peak_v``, every corner. The OTA slews at
       1.33 to 1.40 V/us at slow_cold, below its budget: ``ota_slew_slow_cold``.
   * - R5
     - medium
     - 2 pF electrode pins hold 6.1 pC at fast_hot, which breaks the net-charge target and the residual-charge row.
     - Electrode pins carry 0.5 pF at most, and the net-charge target is 3.5 pC.
     - ``net_charge`` row of the ``pulse`` bench at fast_hot on the schematic. ``make pin-cap`` runs the same pulse at
       fast_hot with 2 pF added on each electrode pin, outside CI, and read a net charge of 0.058%, a residual charge of
       0.040% and a pulse error of 0.084%. The bridge is not drawn, so its own pin capacitance is the schematic's.
   * - R6
     - medium
     - A stability bench of the OTA and DAC alone would hide the bias spread and never show the replica loop.
     - The bench runs bias_gen, sink_ota and dac_core as stim_analog wires them, so the biases are the real ones at
       each corner, with probes at the cascode gate and at X, codes 1, 8 and 63, S on the keep switch and in stim, and
       prints the worst of both loops. The level shifters, the clamp and the bridge's gate logic are left out, because
       their latches give stim_analog no operating point. The bridge's switch devices are copied into the bench with
       their gates driven at the levels their drivers hold.
     - ``phase_margin`` row of the ``stability`` bench, every corner.
   * - R7
     - medium
     - A 1% limit read instantaneously trips on every phase-end tail, so both pulse rows read 100.
     - The limit applies to the mean current over each interval outside stim and reversal, 500 ns after each edge left out.
     - ``test_short_tail_passes`` and ``test_steady_gap_current_reads_100``.
   * - R8
     - medium
     - Switches of one electrode that overlap at an edge short VDDH to VSS, and with EN low the discharge switches
       opened before EN was sampled.
     - Break before make of 2 to 5 ns between the switches of one electrode, make before break between keep and a
       bottom switch, both in the VDDH gate drivers. EN is sampled on the edge where stim would start, and with EN low
       the discharge switches stay closed.
     - ``pulse`` bench prints ``edge_peak_ua``, every corner; project row ``safe_en_low``; case ``en_low`` of the
       sequencer's testbench, row ``logic_bench``.
   * - R9
     - medium
     - A VDDL drop during stim with PD held low releases the reset, and the next edge starts an unrequested pulse.
     - After reset the sequencer is disarmed until it has seen PD high. The arm flag is a latch with reset, set while
       PD is high and cleared by the clamp's reset.
     - Project row ``safe_vddl_ramp`` (VDDL back with PD held low), every corner; case ``reset_pd_low`` of the
       sequencer's testbench (no output moves for 200 cycles, then one PD cycle gives exactly one pulse), row
       ``logic_bench``, and the planted fault ``sequencer_unarmed``, which removes the latch's reset.
   * - R10
     - medium
     - The sequencer in d_cosim draws no current, so the power-down row would read low.
     - The power_down bench runs the synthesised sequencer as kit cells, with its switched logic behind a VDDL header.
       Its always-powered part and the PD input buffer stay on VDDL.
     - Stretch row ``pd_current`` of the ``power_down`` bench at fast_hot, on the gate netlists written by
       flow/gate_netlist.py. It reads 237.7 nA and is missed (``pd_current_stretch``). No fault leaves the header on.
   * - R11
     - medium
     - Planted faults caught by dnl or pulse add 20 minutes to CI.
     - Each fault is aimed at a cheap check.
     - CPU time of each bench in the README. The circuit fault ``large_compensation_cap`` is caught by the
       ``settle`` bench, the circuit fault ``keep_gate_inverted`` by ``model_agreement``, the logic fault
       ``sequencer_unarmed`` by the sequencer's testbench and the layout fault ``replica_on_array_bus`` by LVS of
       dac_core.
   * - S1
     - high
     - The VDDL header removes the sequencer's supply in power-down, so it wakes in an unknown state and can never have
       sampled PD high; with a reset it never arms.
     - The arm flag is the kit's latch with reset on VDDL, set while PD is high and cleared by the clamp's reset. The
       switched logic is held in reset until the first falling clock edge after PD falls, and its outputs are
       isolated until then.
     - Case ``header_turn_on`` of the sequencer's testbench (switched outputs unknown for 20 ns after the release),
       row ``logic_bench``. The project row ``gate_level_pulse`` runs one release and full-scale pulse with the
       sequencer as kit cells behind its header at tt, and reads the pulse error against its specification.
   * - S2
     - high
     - Code bits reversed between the sequencer and the DAC pass every bench that runs at code 0 or 63, yet code 1
       delivers 64 uA.
     - A bench drives codes 1 and 11 from the CODE pins and checks both phases against 2 uA a step. The reversal was
       real: ngspice hands a d_cosim vector to Verilog most significant bit first.
     - Project row ``code_path``, every corner.
   * - S3
     - medium
     - IREF has no headroom budget, and an ideal bench source never runs out of it.
     - The PMOS follower holds X near 1 V. X must stay 0.3 V below VDDH, and the benches feed IREF from a PMOS mirror
       on VDDH, which runs out of headroom as a real one does.
     - Project row ``iref_headroom`` of the ``settle`` bench, every corner.
   * - S4
     - medium
     - Bus resistance is said to set the DNL, but a capacitance-only extraction leaves it out.
     - The layout script writes every segment of the vss, n and r buses from the drawn geometry, and a generator
       splits each unit's terminals onto its own bus nodes in a copy of the extraction.
     - Project rows ``bus_dnl``, ``bus_fs_error_typical`` and ``bus_fs_error`` of the ``dnl_bus`` bench, every corner.
   * - T1
     - high
     - At ss, -10 C and VDDH 3.6 V the first-cut clamp released ok at VDDL 1.109 to 1.120 V on a 20 mV/us ramp,
       above the 1.08 V minimum, because its pull-up conducted with VDDH less VDDL on its gate, so the rising trip
       followed VDDH.
     - The clamp's pull-up is a copy of a beta-multiplier reference on the kit's rhigh resistor, whose current does
       not depend on VDDH and rises over the corners about as much as the detector's. The clamp still draws more than
       its 20 nA budget at fast_hot, which stands out of reach after four recorded attempts on this design.
     - Rows ``clamp_rise_margin``, ``clamp_rise_margin_high_vddh``, ``clamp_rise_margin_low_vddh``,
       ``clamp_fall_margin`` and its VDDH variants of the ``clamp_trip`` bench, and ``clamp_rise_margin_soft_start``
       and ``clamp_fall_margin_soft_start`` on a 10 mV/us ramp, over five mismatch samples; the clamp trip and release
       decks at every crossing corner.
   * - T2
     - high
     - In power-down at fast_hot, 370 of the 390 nA drawn from VDDL came from always-powered logic: the clock driving
       the unpowered core's clock pins, the always-on cells and 21 kit buffers on the pins and outputs. The power-down
       bench ended before the core was ever powered.
     - The core's clock passes the kit's clock gate in the always-powered part, enabled by the core's reset release.
       The EN and CODE buffers sit on the switched rail, the isolation gates drive the shifters and BUSY themselves,
       and the PD buffer is the only kit buffer left on VDDL. The switched rail is discharged while asleep.
     - ``power_down`` bench at fast_hot: PD released, the site run into the stim phase, PD asserted again, the current
       of each block read after the switched rail has come down (stretch row ``pd_current``); project row
       ``pd_isolation_glitch``; the sequencer's testbench fails on any core clock edge in power-down.
   * - T3
     - medium
     - The gate-level SPICE was synthesised apart from the routed block, which the flow routed flat on one supply.
     - The always-powered part and the switched core are routed as two blocks. The gate-level SPICE is still
       synthesised from the same two blocks apart, because the routed netlists stopped the gate-level pulse with
       "timestep too small" under every setting tried (Design failures, "Routed netlists stopped the gate-level
       pulse").
     - Rows ``setup_slack``, ``hold_slack`` and ``flow_violations``, worst over both blocks. The simulation of the
       routed netlists stays open in ``signoff/pending`` as ``gate_netlist_unrouted``.
   * - T4
     - medium
     - The gate-level release and pulse stopped with "timestep too small" at the clock pin, and the results table
       read "not run" for a bench that ran and stopped.
     - The deck dropped the option overrides that fought each other and takes its clock from a pwl with every edge
       listed. The results table prints "no value" with the stop.
     - Project row ``gate_level_pulse`` at tt; tests of measure/results_table.py.
   * - T5
     - medium
     - The safe-state measure subtracted the load's own bleed whenever the measured current flowed the same way, so a
       drive of up to 42 % of full scale in the discharge direction would have read 0 %.
     - The safe decks read the sink current through S and the current from VDDH through the top switches, which the
       bleed through the discharge switches never carries.
     - Project rows ``safe_pd``, ``safe_vddl_hold``, ``safe_vddl_ramp``, ``safe_en_low`` and ``safe_vddh_ramp``;
       ``test_forty_microamps_in_the_bleed_direction_fail``.
