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

Start-up timed on the supply current
   The startup bench timed the whole VDDH current to 1% at code 0, so its figure mixed the bias with the open sink
   loop and the tail of the clamp's reset timer, and it read 1.3 to 1.7 us. It never looked at the bias generator's
   outputs, and its 100 us VDDH ramp let everything settle before the ramp ended. The bench now ramps VDDH in 10 us
   and times the drain currents of both bias outputs and the OTA's tail, each to 1% of its own final value, after
   the ramp and after the release. The follower's source, a mirror of the dac_core bias output, is not probed,
   because the extracted core's devices carry no schematic names.

NWell too tight around the drawn core's well taps
   The first drawn dac_core failed NW.e1 in both PMOS rows. An NWell tie inside ThickGateOx needs 0.62 um of NWell
   around it, and the rows' NWell ended 0.3 um past the ntap strip. The NWell and the ThickGateOx of those rows now
   end 0.7 um past the strip.

Bulk via off the end of a tap strip
   The same run failed V1.c1 at the drain of every dummy unit in the first column. A dummy's drain is on VSS, so its
   stub took a Via1 down to the row's ptap strip, and that via sat at the strip's left end, where the ptap's Metal1
   starts 0.16 um in from its Activ. Every tap strip now runs 0.6 um past both ends of its row.

Via arrays in the cap leads too dense
   V2.b1, V3.b1 and V4.b1 failed in the 4 by 4 via arrays that take the MIM cap's plates down to Metal2. Arrays of more
   than three rows and three columns need 0.29 um between vias, against 0.22 um for smaller ones. The layout script
   spaces every via array at 0.29 um.

Drawn core out of date with the schematic
   LVS of dac_core failed after xvcr_diode went to 4 um, xtrack to 90 um a leg and xrep_cas to 16 um in 8 fingers,
   because the layout script still drew the old sizes. Its size table was updated to the schematic and the core
   matched again. The script now warns when its table and the schematic differ.

Clamp tripped above 1.08 V at 3.6 V
   The clamp trip bench, which ramps VDDL at 20 mV/us, reads a rising trip of 1.109 to 1.120 V at ss, -10 C and
   VDDH 3.6 V over five samples, against 1.015 to 1.026 V at 3.0 V, and the clamp draws 63 to 65 nA at fast_hot
   against its 20 nA budget. Its pull-up has its gate on VDDL, so its current grows with the square of VDDH less VDDL,
   and the detector NMOS works well above threshold, where a doubled current moves the trip by about 100 mV. The
   slow pull-up also lets the trip lag the ramp. Two redesigns were tried and neither was kept, so the clamp is still
   the first cut and the rows clamp_rise_margin_high_vddh and clamp_current stand in signoff/pending.

Long pull-up too slow for the clamp
   A 20 nA budget needs about 800 um of pull-up channel at this overdrive. With that stack the clamp took 2.5 us to
   react to VDDL falling from 1.2 V to 0.8 V, the rising trip read 170 mV above the falling one on a 20 mV/us ramp, and
   ok reached 1.9 V while VDDH came up with VDDL absent, because the 1.2 pF of gate on VDDL moves charge into the sense
   node whenever VDDL moves. It was not kept.

Clamp detector on VDDL
   A detector on VDDL alone (a long LV PMOS stack against the HV NMOS copy of the shifter pull-down, driving a latch on
   VDDH switched from both sides) kept the rising trip at least 58 mV below 1.08 V at every corner, including VDDH
   3.6 V at slow_cold, and drew almost nothing from VDDH. It was not kept, for three reasons. It drew 61 to 77 nA
   from VDDL at fast_hot, more than the first cut's total. A latch that is set from VDDL holds ok high if VDDL
   collapses faster than the detector can flip it, so the site would no longer fall safe on a sudden loss of VDDL.
   One slow_cold sample of the trip bench stopped with "timestep too small" near the falling trip.

Reset hold under 1 us at fast_hot
   The clamp release bench reads a reset hold of 0.92 us at fast_hot, 1.02 us at tt and 1.26 us at slow_cold from
   VDDL good to rst_b, against the 1 us that the sequencer's reset needs. A longer timer delays the sequencer's first
   edge, and the site benches release PD 3.5 us after VDDL is up, which at slow_cold leaves 0.3 us. The timer
   is unchanged, and clamp_reset_hold stands in signoff/pending until the benches' power-up sequence is revised with it.

Fold sinks off their current after lengthening
   With the fold sinks at 8/8 for matching and the vbn diode still at 1/4, the sinks carried 3.97 uA against 3.77 uA
   and the top mirror 2.09 uA, because the diode no longer had the sinks' length. At 2/8 the sinks still read 3.90 uA
   at tt. The diode and ``xvcp_sink`` are now 2.05/8, which gives 3.79 uA in the sinks and 1.91 uA in the mirror.

Replica cascode out of saturation at fast_hot
   Lengthening ``xtrack`` to 100 um a leg put R at 0.31 V at slow_cold, but at fast_hot X fell to 0.16 V above R,
   against 0.18 V of saturation voltage for ``xrep_cas``. A higher R lets G, and with it X, sit lower. ``xtrack`` is now
   90 um a leg and ``xrep_cas`` twice as wide, which leaves 0.22 V against 0.16 V.

Code 0 without an operating point on the bus netlist
   The dnl_bus bench, on the extracted core with its drawn bus resistances, stopped at code 0 at slow_cold, nominal
   and in three of five mismatch samples, because gmin and source stepping found no operating point there. With every
   unit off, n is held by a few fA of leakage, and from a cold start the loop does not converge. Raising itl1 to 400
   and the stepping counts to 50 did not help. The sweep now runs down from code 63, so code 0 starts from the
   solution at code 1, and itl2 is 1000, because two samples still needed more than 200 iterations at that point.

Opposite spike read as the reversal
   At ss, -10 C, VDDH 3.6 V and VDDL 1.32 V (a crossing run) the pulse measure read 100% although the pulse was
   whole. At the stim edge the electrode current swings to -69 uA for about a nanosecond while the bridge's pin
   capacitances charge, and the measure took that first crossing of minus half scale as the start of the reversal.
   The reversal now starts at the first such crossing after the stim phase has ended, and a reversal phase placed
   before stim still reads as current outside the phases.

Clamp pull-ups in strong inversion at 20 nA
   Two further pull-ups were tried in scratch runs of the clamp trip deck, on the corner models without mismatch, and
   neither was kept. Of the clamp_current figure at fast_hot, 5.3 nA is the leakage of the bench's ``sg13g2_buf_1`` on
   rst_b, so the clamp itself may draw about 14.7 nA there, against the 58.6 nA that the first cut draws from VDDH.

   A stack of 70 devices of 0.3/10 with the gate on VDDL drew 16.3 nA from VDDH at fast_hot. With six 0.3/7 detector
   devices the trips at ss, -10 C and VDDH 3.6 V read 1.077 V rising and 0.818 V falling. They are 260 mV apart, where
   the first cut reads 142 mV, because the current of the longer stack lags VDDL. With the first cut's detector at
   3.0 V they read 0.869 V and 0.683 V, 61 mV under the floor, and ok fell 1.3 us after VDDL collapsed to 0. One run
   at 3.0 V stopped with "timestep too small" at the first node of the stack 0.48 us into the VDDH ramp.

   A stack with the gate on VSS does not move with VDDL, and its current grows only 1.51 times from VDDH 3.0 V to
   3.6 V at ss, -10 C. One hundred such devices carry 25.6 nA there at 3.0 V and 33.1 nA at fast_hot, so the budget
   takes about 230 of them. A stack of 200, with 2 mm of channel and 600 um² of gate, charges its own channel through
   itself, and its bottom node was still at 1.18 V 60 us after VDDH came up. Hardly any current reached the sense
   node, so ok rose as VDDL passed 0.832 V and never fell on the falling ramp. That run also stopped with "timestep too
   small" at the first node of the stack unless the node had 1 fF to VDDH. In the same run, a path that pulls the
   sense node to VDDH while VDDL is below about 0.5 V held ok under 2 mV through the VDDH ramp, and it draws no static
   current. It is a PMOS driven through an inverter from a node that a capacitor couples to VDDH and an NMOS on VDDL
   discharges.

   At a few nA, a pull-up in strong inversion needs this much channel, and a channel that long takes from several to
   tens of microseconds to follow a change. A pull-up near threshold would be short, but it needs a bias of a few nA
   that does not follow VDDH, and no such bias was found that the clamp can build without a resistor of some tens of
   MOhm. The clamp is still the first cut.

Planted fault gave no value
   A compensation capacitor 100 times too small, aimed at the phase_margin row, drove the stability deck's operating
   point at tt to a rail, so its measure stopped on a loop gain under 1 at 100 Hz and the corner gave no value. A fault
   needs a failing figure, not a missing one, and its three runs took 6 minutes. The planted fault is now a capacitor
   ten times too large, which the settle row catches with a figure at every corner in 40 s.

Whole run over its CPU budget
   With the safe-state rows and code_path at every corner, a whole run took 38 min 38 s of wall time and 231
   CPU-minutes on 8 cores, over the 200 that a 2-core machine can give it. safe_pd alone took 60 CPU-minutes and
   code_path 42, and both started last, because signoff starts the benches in the order of the rows, the locked
   rows first. The stim_driver benches whose currents are judged to 1% of full scale, or to 0.5 LSB, now run at
   reltol 1e-3, and the planted fault aims at settle. The next whole run took 23 min 50 s and 172 CPU-minutes.

Model charge left at the end of the reversal
   The first model opened its discharge switches and its phases on the same edge, so at the end of the reversal the
   discharge switch of CE closed while the top switch of WE was still half on, and about 3 V drove the load for one
   edge time. A single pulse left 0.6% of the phase charge at every step size, which is an error of the model and
   not of the site. The model now has the site's break before make: the discharge switches open 5 ns before stim
   starts and close 5 ns after the reversal ends. The same pulse then leaves 0.0004%.

Arm latch synthesised without its reset
   Written as a latch with an asynchronous clear, the arm flag was mapped by synthesis to a plain latch with D taken
   from the clamp's reset and its gate from PD or the reset. When the reset rose with PD low, D rose two gate delays
   before the gate closed, and the routed timing showed the latch catching a 1 at both corners, so a VDDL recovery
   with PD low would have armed a pulse. The RTL cannot show this, because its latch holds 0 there. The arm flag is now
   the kit's latch with reset, placed by hand with D tied high, PD on its gate and the reset on RESET_B.

Isolation opened with the header
   The isolation gates took PD alone, so they opened as PD fell, while the header was still bringing up the switched
   side and its outputs were still at an unknown level. The testbench case that holds those outputs unknown for 20 ns
   after the release saw every drive output high. The gates now isolate until the switched side leaves reset on the
   falling edge half a cycle later, and the case passes.

Park moved after a reset with PD low
   After a reset released with PD low, the unarmed sequencer went to its idle state, which parks the sink on the keep
   switch, so park rose on the first edge. Nothing reached the electrodes, but the sequence was meant to move no
   output until a PD cycle. A Disarmed state with every output low now follows such a reset.

Clock-tree hold repair on the wake clock's gate
   The wake flop is clocked through the gate of CLK and PD. The stock flow's hold repair after the clock tree tried
   to mend a gating check of 499 ns on PD's pin of that gate, added 127 buffers and stopped. PD changes while CLK is
   high, where the gate's rise is an inactive edge of the flop and its fall comes with the flop's own clear, so the
   hold check of that pin alone is waived in the constraints, and its setup check stays.

Reset released after the first release
   A reset hold of 0.92 us at fast_hot missed the 1 us that the sequencer's reset needs after VDDL is good. A timer
   capacitor of 25 um a side gave 1.18 us there but 1.62 us at slow_cold, where the clamp's output rises 1.94 us
   after VDDL reaches 1.08 V, so the reset would have been released after the benches' first PD release at 5.5 us
   and the arm latch would never have been set. The capacitor is now 24 um a side (1.09 us at fast_hot, 1.49 us at
   slow_cold), and the site benches bring VDDL up by 1.5 us instead of 2 us.

VDDL ramp case stopped at fast_hot
   After the reset timer changed, safe_vddl_ramp stopped at fast_hot with "timestep too small" at the reference
   mirror's gate, 0.2 us before VDDL was back, at reltol 1e-3. The same deck with the old VDDL power-up also stopped
   there, and at the site-wide reltol of 1e-4 it ran and read no drive current. It now runs at 1e-4.

Gate-level pulse stopped on a timestep
   With the sequencer as kit cells behind its header, the release and pulse deck stops with "timestep too small",
   first on the switched rail as the header turned on and then at the clock pin during the pulse. A charge tolerance
   of 1e-16 and trtol 1 moved the stop from the header's turn-on to 16 us after the release at tt and 26 us at
   fast_hot, but no setting tried carried the deck through the pulse. The power-down currents are taken from a
   deck of the same site that stops before the release, and the row of the release and pulse stays open.

NaN from a Newton iterate stopped the long decks
   The gate-level release and pulse stopped at 31.5 us at tt whatever the release time, the clock pin's load, the
   clock's edges, the step limit or the tolerances, and other settings moved the stop to 1.6, 2.8 or 5.5 us. With
   ``set ngdebug`` every stop showed a node that had gone NaN, and the node named in the message was only the first
   in the netlist. With floating-point traps enabled under gdb, the first NaN came from the log of a negative number
   inside a psp103 evaluation: in the clamp's pull-up device ``xmp_pullup18`` as the clamp tripped (the pulse deck at
   reltol 1e-3 and a 100 ns step limit), and in the flip-flops of the switched logic's ``level`` register, once while
   the logic was unpowered with its clock running and once at the 31st clock edge. ngspice does not restore the last
   good solution after a failed iterate, so every retry starts from the NaN and the step shrinks until it is too
   small. ``.option cshunt=1e-16``, 0.1 fF from every node to ground, damps the iterates at these high-impedance
   nodes, and the pulse deck then runs at reltol 1e-3 and a 100 ns step limit with the same figures in about half
   the CPU time. pulse, safe_pd, code_path, safe_en_low and safe_vddh_ramp now run that way, and gave the same
   figures at every corner. safe_vddl_hold and safe_vddl_ramp still stopped with it as VDDL fell, and keep their
   earlier settings. At the 31st edge of the pulse source the gate-level deck still stopped with cshunt (and at
   reltol 1e-3 it stopped at the release), and at reltol 1e-4 it went through with the clock written as a pwl with
   every edge listed, so the gate-level decks take their clock from ``benches/gate_clock.sp``.

Long decks spent their time at the clock edges
   The whole run took 176 to 187 CPU-minutes, over its budget of 150. In the pulse-length decks about three quarters
   of the time points lay within 20 ns of a clock edge. XSPICE lowers trtol to 1 in any deck with digital parts, and
   after each corner of the clock source ngspice restarts its step at a tenth of the last one, so a quiet half-cycle
   took 43 points, each of about five Newton iterations of 8 ms. At trtol 2, 3, 5 and 7 (``set xtrtol``) the power-up
   from zero stopped with "timestep too small" (at 4 it went through), so the decks now stop at 4 us, after the
   supplies are up, and resume at trtol 7. In safe_vddl_ramp a run at trtol 7 stopped at fast_hot as VDDL came back,
   so the VDDL ramps run at trtol 1 and only the quiet stretches at 7, with a 100 ns step limit instead of 20 ns.
   safe_vddl_hold keeps its 20 ns, because at 100 ns it stopped at tt and at slow_cold. With a 200 ns step limit as
   well, safe_pd, code_path, pulse and safe_en_low took 43 to 49% less CPU time at every corner. Their judged figures
   moved by at most 0.01 percentage points (the pulse's phase widths and net charge) or 1e-5 LSB. A clock without
   corners (a smooth tanh of a sine) stopped with "timestep too small" in 9 of 18 runs and moved the stim delay by 25
   ns at slow_cold, so it was not kept. The gate-level pulse, which stopped 2.8 us in with a 100 ns step limit, runs
   at 50 ns instead of 20 ns. safe_pd now asserts PD 2 us into each phase and holds it for 4 us, where it took 5 us
   for each, so the deck ends at 182 us instead of 198 us and still reads no drive at every corner. The three clean-
   clone runs that followed these changes took 144, 150 and 168 CPU-minutes and 28 min 5 s, 29 min 12 s and 32 min 25
   s of wall time with the same figures, and in the last most benches ran 10 to 30% slower, unchanged ones too, so
   the budget still holds only while the machine runs at its best.

Safe-state measure read a stopped run
   A run of safe_vddl_ramp that ngspice stopped at 39.8 us still read 0 % drive, because the measure took the last
   time of the record as the end of its forbidden interval. The measure now takes the deck's stop time and fails on
   a record that ends before it. The stop time was first given twice, in the deck and as an argument of the measure
   in the configuration, where the two could drift apart; the measure now reads it from the tran line of the run's
   own deck and fails on a deck with no tran line, with two, or with an unreadable stop time.

Gate-level pulse set the wall time
   Two of four clean-clone runs took more than the 30 minutes of wall time that CI aims at (31 min 52 s and 32 min
   25 s), because signoff starts the gate-level pulse about 5 minutes in, after the benches of the locked rows, and
   that one run took 22 to 25 minutes. In scratch runs of its deck at tt, each of trtol 14, a 100 ns step limit,
   reltol 1e-3, chgtol 1e-13, a cshunt of 1 fF, an rshunt of 1e9 or 1e10 ohm, the trap method, and a clock held low
   until the release stopped with "timestep too small" between 0.16 and 69.5 us. The power-up, the release and the
   header's turn-on now run as before, and from 8 us on the run resumes at trtol 28. ngspice applies the xtrtol
   variable only in a deck with a digital device, so the deck carries a pull-down tied to nothing. That took 30%
   fewer Newton iterations (50,421 against 71,927) and moved the judged figure from 0.02940 to 0.02936 %. In the RTL
   site decks, a digital clock fed straight into the sequencer in place of the clock pin's edges took a quarter to a
   third of the CPU time (55 s against about 200 s for the pulse at tt) with the same figures, but 16 of 36 scratch
   runs of two forms of it stopped with "timestep too small", 7 of them in the power-up from zero, and Icarus
   reported time reversals after rejected steps, so it was not kept; resuming those decks at trtol 28 stopped 3 of
   15 runs. A 50 ns step limit in the level-shifter deck stopped 8 of its 100 samples. The stability deck found
   every operating point only by ngspice's transient fallback after failed gmin and source stepping, and now goes
   straight to that fallback, which took 25 to 47% less time; one tt loop's phase margin moved from 74.78 to 75.03
   degrees, beside the 75.03 to 75.04 of the loops at the other codes. The two clean-clone runs of these changes
   took 23 min 57 s and 21 min 58 s of wall time and 141 and 134 CPU-minutes, with gate_pulse at 14.8 CPU-minutes in
   the second.

Safe state judged on the load's own bleed
   The safe-state measure subtracted from the load current the bleed that the series capacitors' charge can drive
   through the tissue resistance, whenever the two flowed the same way. After a full-scale stim phase that bleed
   reaches about 53 uA, so a site that wrongly drove up to 42% of full scale in the discharge direction would have
   read 0 %. The safe decks now save the channel currents of the bridge's top and bottom switches, and the measure
   judges the sink current through S and the current from VDDH through the top switches, which the bleed through the
   discharge switches never carries. A measure test with 40 uA in the bleed direction reads over 30 % of full scale.

Detector gate charge against a nanoampere pull-up
   The first clamps with a reference-fed pull-up used a long detector so that its current matched a pull-up of 3 nA.
   When VDDL moves, the channel charge under the detector's gate leaves partly through its drain, and a detector of
   144 um² drew 21 nA from VDDL as VDDL fell at 40 mV/us against the 3 nA pull-up, so ok never fell. With 12 nA of
   pull-up the falling trip sat 200 to 260 mV under the rising one. The detector now runs at about 15 nA at tt with
   27 um² of gate, which is why the clamp draws more than its 20 nA budget. A replica that cancels the gate charge
   failed because its node rested 0.22 V high after a rise.

Clamp pull-up drew sense below VSS at power-up
   240 um² of pull-up channel forms as VDDH passes 1.4 V while the reference's start-up still holds its bias low. It
   pulled the sense node negative, and ok rose to 1.2 V for 30 ns with VDDL absent. Shorter pull-ups (L 5 um), a
   cascode between the pull-up and the sense node, and the start-up node holding the first stage's output low fixed
   it.

Clamp's first-stage load overpowered the start-up hold
   At slow_cold the first stage's current load, fully on while the reference's bias was held low, lifted ok to half
   of VDDH for 40 ns with VDDH at 1.8 V. A 0.3/10 PMOS in series now limits that load to a few microamperes.

Slow reference settling delayed ok
   1.3 pF of PMOS gate on the reference's bias at 3 nA gave a time constant of about 15 us, so ok rose 5.2 us after
   VDDL was good at slow_cold. With the pull-up devices at L 5 um, ok rises 1.2 us after.

Rail discharge stopped the gate-level power-up
   With an lv NMOS of 0.3/1 discharging the switched rail, the gate-level pulse at tt stopped with "timestep too
   small" at 0.701 us, at the PD pin buffer, while VDDL came up. Scratch runs to 1.5 us went through without the
   device, with an hv NMOS of 0.6/0.45 and with an lv NMOS of 1/0.5. The discharge device is the hv NMOS of 0.6/0.45.

Power-down deck stopped on the core's clock edges at fast_hot
   With a 50 ns step limit the power-down deck stopped between 6.5 and 10.0 us at every trtol tried (7 throughout,
   1 to 8 us, 1 to 17 us), each stop naming the bench's reference mirror. It ran through with a 20 ns step limit, and
   it now runs at trtol 1 up to 1.5 us after PD is asserted and at 7 after that.

Supply meters in the analog site stopped an RTL deck
   Four zero-volt meters placed inside stim_analog for the power-down breakdown made the code_path deck at tt stop at
   1.35 us ("timestep too small, cause unrecorded"), and it ran to its end without them. The meters now sit only in
   the gate-level netlists, outside stim_analog.

Kit clock gate dominates the always-powered logic
   With the clock running in power-down the kit's clock gate draws 47 nA at fast_hot (16.9 nA with the clock held),
   because its internal clock inverters toggle every cycle, and the eleven isolation gates draw 4.8 nA each. A plain
   AND costs about 6 nA but passes a short clock pulse when PD rises in the high phase, so the clock gate stays.

Isolation control renamed and buffered by the flow
   The isolation check looked for the control net by name, and found nothing in the routed netlist: the flow's
   synthesis renames wires, and the resizer split the control's fanout of eleven behind a buffer (the library's
   fanout limit is eight). The check now follows buffer chains, requires every isolation gate to share one control,
   and requires that control's gate to take PD and the core's reset release alone.

Port order lost in the routed netlists
   OpenROAD writes a block's ports in name order, and read_slang does not number them in declaration order either.
   The order now comes from the RTL's port list and is checked against the elaborated ports.

Clock-tree dummy loads read as unconnected inputs
   Yosys gives directions only to connected pins, so the open outputs of the clock tree's dummy loads read as
   unconnected inputs. The pin directions now come from the kit's cell library.

Port buffers on the routed blocks
   With the flow's port buffering, the switched block had 27 more sg13g2_buf_1 cells, and on the always-powered side
   a port buffer would put a gate on a switched output that floats in power-down. Both blocks are routed with
   DONT_BUFFER_PORTS.

Routed netlists stopped the gate-level pulse
   With the gate-level SPICE written from the two routed blocks, the gate-level pulse at tt stopped with "timestep too
   small" in every scratch run, mostly 0.3 ns after a falling clock edge after the release (7.0, 9.0 or 11.0 us) and
   naming the bench's reference mirror, otherwise during the power-up (0.77 to 3.9 us). The settings tried were the
   deck's own (trtol 7 to 8 us and 28 after, a 50 ns step limit), trtol 1 to 8 us and 7, 14 or 28 after, trtol 1 to
   17 us with a 20 ns step limit, a 20 ns step limit alone, cshunt of 1 and 10 fF, rshunt of 1e12 ohm, reltol 1e-3
   with abstol 1e-10, backward Euler to 8 or 12 us, a 1 pF pad load on the clock pin, 1 fF on each open output of the
   clock tree's dummy loads, those loads removed, the clock tree's sg13g2_buf_4 replaced by sg13g2_buf_1, and each
   net's capacitance from the flow's extraction. The same deck ran to its end on the blocks synthesised apart (pulse
   error 0.0287 %), and with the first-cut clamp the routed netlists stopped as well, so the routed netlists trigger
   the stop. The gate-level benches therefore simulate the blocks synthesised apart, and the flow routes and times
   the same two blocks.

Level-shifter decks timed the new clamp
   With the reference-fed clamp, ok first reached 90% of VDDH about 3.5 us after VDDH began to rise at slow_cold,
   because the reference starts with VDDH. Every sample of the level-shifter deck at slow_cold and 3.6 V, and the
   bank_bounce deck there, found ok low at the bank's edges at 3 us and gave no value. The bank now switches at 5 us.
   The wait for the clamp now runs with a 50 ns step limit, which had stopped 8 of the 100 samples on the first-cut
   clamp's pull-up stack. All 100 samples ran, and the worst delay moved from 4.702 to 4.705 ns.

VDDL hold case stopped with the new clamp
   With reltol 1e-3, a 20 ns step limit and no cshunt, the VDDL hold case stopped with "timestep too small" at
   slow_cold (21.8 us) and at fast_hot (21.3 us, at the bench's reference mirror) once the clamp took its pull-up
   from a reference. With cshunt and a 200 ns step limit, as in the other site decks, it ran to its end at every
   corner.

Clamp release slowed the site's start at slow_cold
   With the reference-fed clamp the settle row read 3.39 us at slow_cold, where it had read 2.08 us, and the startup
   row's time after the VDDH ramp 1.67 us, where it had read 0.02 us. The clamp's reference starts with VDDH, so at
   slow_cold ok rises about 3.4 us after VDDH begins to rise, and the settle bench releases PD 1 us after VDDH is up.
   Both rows stay met. Not mended; the datasheet gives the release time that PD must wait for.
