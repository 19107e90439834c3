Design failures
===============

Each note gives what was seen, its cause and the fix. Notes are kept in the order they were met.

Sequencer saw no clock
   The first co-simulation of the sequencer showed no output change at all. ngspice hands the nodes of a d_cosim
   vector to the Verilog port most significant bit first, so the clock node was driving ``code[5]``. The instance now
   lists the nodes from bit 9 down to bit 0, and the ``code_path`` row checks codes 1 and 11 from the pins.

Every clock edge counted twice
   Through the kit's pin buffers the wake-up took 4 us and each phase 10 us. The adc_bridge had a band between
   ``in_low`` and ``in_high`` in which it reports an unknown state, and Verilog takes both 0 to X and X to 1 as a
   rising edge. The bridge now has a single threshold at half of VDDL.

Bleed read as drive current
   The first measure of the safe-state rows took the voltage between the electrodes over the tissue resistance as the
   site's drive current, and read 1.3% after PD cut a stim phase. The charge on the series capacitors bleeds through the
   discharge switches, whose drop was counted as drive. The measure now counts only the load current beyond what the
   stored charge can drive through the tissue resistance alone.

No operating point for the whole site
   Every bench stopped at its operating point with "timestep too small". The electrode load's series capacitors left
   floating nodes, and the bias generator's start-up acts only in a transient. The load now has 1 GOhm across each
   capacitor, and the transient benches ramp VDDH from zero and start from zero with ``uic``. The dnl bench became a
   code staircase in a transient. The stability bench still needs an operating point and gives no value yet.

Reversal read as 1.4 ns long
   The pulse measure ended the reversal at the first upward crossing of half scale. At the gap to reversal edge the
   current overshoots to 180 uA, falls back past half scale for 1.6 ns, then settles, so the phase ended at once and
   the net charge read 99%. A phase now ends only after the 500 ns guard interval that the outside-current check also
   leaves out.

Bottom switch off at S of 2 V
   An NMOS bottom switch measured about 54 kOhm at slow_cold with S at 2 V, because the body effect leaves almost no
   overdrive from a 3.0 V gate. A PMOS in parallel, with its gate at VSS when on, holds the drop to 26 mV.

Bias generator overshoot at start
   The first start-up kick pulled the PMOS gate, so the cascode gate stayed at VDDH and the output overshot 40 times.
   The kick now acts on the cascode gate through a switch gated by run, and its drain device was enlarged, which leaves
   a peak of 1.7 times at tt.

Bias start-up only in a transient
   The bias generator's start-up kick was a capacitor precharged in power-down, so an operating point could settle in
   the zero-current state and left X at the top of the 50 MOhm reference source. A weak pull-up held off by the core's
   own gate now drives the kick, which breaks the zero state in DC as well. It costs 0.5 uA at tt, and the start-up
   overshoot fell from 1.7 to 1.06 times.

Linearity read before the codes settled
   The transient staircase of the dnl bench gave 0.83 LSB at slow_cold, always at the code 0 to 1 step. At code 0 the
   OTA drives the cascode gate low, and at code 1 the loop needs longer than the 0.6 us step, so code 1 read 0.66 uA
   against 2 uA. The bench also cost over two CPU-minutes a sample. It is now a DC sweep of the 64 codes on bias_gen,
   sink_ota and dac_core, and the measure fails on a missing, repeated or unregulated code.

Level-shifter delay timed the clamp
   Every mismatch sample of the level-shifter bench read 103 to 120 ns at slow_cold and 3.6 V. The bank switched 50 ns
   after VDDH was up, while vddl_clamp still held every shifter, so the figure was the clamp's release. The bench now
   holds the bank with its loads alone, switches it only after the clamp has released, and the measure fails if
   ``ok`` is low at an input edge. The shifters' slowest edge is about 5 ns. With VDDH ramped in 100 ns, three of the
   hundred samples then stopped with "timestep too small" near 150 ns, in the clamp's long pull-up stack while the
   clamp was still releasing. VDDH now rises over 1 us, as in the other benches, and every sample runs.

No operating point for the loop-gain runs
   The stability bench on stim_analog found no operating point, because the level shifters, the clamp's hysteresis and
   the bridge's interlocks are latches, and three of its runs reached the 30-minute limit. The bench now runs
   bias_gen, sink_ota and dac_core with copies of the bridge's switch devices driven from sources.

Second release stopped the transient
   The code_path bench stopped with "timestep too small" a few ns after its second release of PD, at the run level
   shifter. After a pulse and a power-down, nodes with no DC path had been pushed outside the rails by the channel
   charge of devices that power-down turned off. The inner nodes of the bias generator's start-up pull-up sat at
   about 3.6 V, because its three stacked devices were switched off by their gates, and the inner nodes of every unit
   stack at about -0.22 V. The pull-up's switch is now a short device at the bottom of its stack, so the long devices
   hold their inner nodes on VDDH, and the bench runs through. Lifting G to VDDH in power-down also let the run
   through, but it drew 246 uA from VDDH through the follower at fast_hot, so it was not kept. The unit stack nodes
   still float in power-down.
