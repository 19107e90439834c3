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
