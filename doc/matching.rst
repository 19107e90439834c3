Full-scale matching
===================

Full scale is set by the ratio of the 63 array units to the four replica units, which share the gate line G. The
replica carries IREF at node R, and sink_ota holds the array's drain N at R. The units work in triode, so an input
offset of the OTA moves N away from R and changes the current of every array unit. The untrimmed full-scale error
therefore has two parts, the OTA's input offset times the sensitivity S of full scale to V(N), and the mismatch of
the units themselves. Mismatch in bias_gen, in the replica cascode and in its gate generator only moves R, which
replica and array share, and is left out.

Kit mismatch figures
--------------------

The figures are those of ``sg13g2_moshv_mismatch.lib`` in the kit's ngspice models. The model draws the threshold
shift and the mobility factor of each device with a sigma of the figure over the square root of W times L in um2,
where W is the whole width of every finger, and draws W and L each with an absolute sigma.

.. list-table::
   :header-rows: 1

   * - parameter
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - threshold, ``delvto``
     - 7.0 mV um
     - 4.5 mV um
   * - mobility factor, ``factuo``
     - 0.5 % um
     - 0.4 % um
   * - width and length, ``dw`` and ``dl``
     - 3 nm
     - 3 nm

The current factor of one device thus has a sigma of the square root of (factuo)^2 / (W L) + (3 nm / W)^2 +
(3 nm / L)^2. Note that the width term is the largest for a unit, whose devices are 1 um wide.

Contributors
------------

A pair that must match adds an input-referred offset of the square root of 2 times the square root of
(sigma_Vt gm)^2 + (sigma_beta Id)^2, divided by the gm of one input device. The gm and Id of each device are taken
from an operating point at each corner. The unit's current sigma is found the same way from the current's
sensitivity to each gate and each width of the stack, and it enters full scale as sigma_unit times the square root of
1/4 + 1/63, because the replica's four units and the array's 63 each average their own.

.. list-table:: Device groups at the present sizes
   :header-rows: 1
   :widths: 14 18 8 8 8 18 18 18

   * - group
     - devices
     - W/L (um)
     - sigma_Vt (mV)
     - sigma_beta (%)
     - gm (uS) at tt, slow_cold, fast_hot
     - Id (uA) at tt, slow_cold, fast_hot
     - input offset (mV) at tt, slow_cold, fast_hot
   * - input pair
     - ``xinp``, ``xinn``
     - 48/2
     - 0.46
     - 0.16
     - 32.3, 29.9, 34.6
     - 1.88, 1.51, 2.48
     - 0.66, 0.66, 0.67
   * - fold sinks
     - ``xsink_left``, ``xsink_right``
     - 8/8
     - 0.88
     - 0.08
     - 24.4, 22.1, 26.4
     - 3.79, 3.04, 4.99
     - 0.94, 0.92, 0.96
   * - top mirror
     - ``xtop_left``, ``xtop_right``
     - 4/4
     - 1.12
     - 0.15
     - 9.9, 9.3, 10.4
     - 1.91, 1.53, 2.51
     - 0.50, 0.50, 0.50
   * - OTA in all
     -
     -
     -
     -
     -
     -
     - 1.26, 1.24, 1.27
   * - unit
     - ``xupper``, ``xlower`` of ``dac_unit``
     - 1/7 each
     - 2.65
     - 0.36
     - gm/Id of the stack 1.71, 1.67, 1.69 per V
     - 2.0
     - unit current 0.42 %, full-scale share 0.22 %

The cascodes of the OTA, its tail and its bias devices add well under 0.1 mV and are left out.

Full scale
----------

S is simulated with a source of 1 mV in either sense between R and the OTA input. It is well below 1/V(R), because
the unit's drain conductance falls as its drain voltage nears its overdrive, and the simulated value is the one used.
The computed full-scale sigma is the OTA's offset times S, added in quadrature to the units' share. The bench
figures are sigma over mean of the 40 mismatch samples of the dnl bench, and the bench offset is the sigma of
V(N) - V(R) at code 63 in the same samples.

.. list-table:: Full-scale sigma at the present sizes
   :header-rows: 1

   * - corner
     - V(R) (V)
     - 1/V(R) (%/mV)
     - S (%/mV)
     - OTA offset computed / bench (mV)
     - OTA share (%)
     - units' share (%)
     - fs_sigma computed (%)
     - fs_sigma bench, schematic (%)
     - fs_sigma bench, drawn core (%)
   * - tt
     - 0.345
     - 0.290
     - 0.176
     - 1.26 / 1.13
     - 0.22
     - 0.22
     - 0.31
     - 0.35
     - 0.30
   * - slow_cold
     - 0.293
     - 0.341
     - 0.229
     - 1.24 / 1.11
     - 0.28
     - 0.21
     - 0.36
     - 0.40
     - 0.34
   * - fast_hot
     - 0.427
     - 0.234
     - 0.123
     - 1.27 / 1.15
     - 0.16
     - 0.22
     - 0.27
     - 0.29
     - 0.26

A sigma from 40 samples has a relative standard error of about 11 %, so the computed and bench figures agree. The
two bench columns draw different samples for the units, because the drawn core lists its devices in another order,
while the OTA's draws are the same in both. At tt and fast_hot the units are now the larger part.

The earlier OTA had an input pair of 24/1, fold sinks of 4/4 and a top mirror of 2/2, which gave 1.32, 1.82 to 1.88
and 1.01 mV, 2.46 to 2.52 mV in all. With V(R) at 0.271, 0.224 and 0.344 V, S was 0.279, 0.358 and 0.200 %/mV, and
the units' share was 0.19 %. That gives 0.72, 0.90 and 0.54 % at tt, slow_cold and fast_hot, against 0.76, 0.94 and
0.57 % in the whole sign-off run given in the README.

Drain voltage of the units
--------------------------

R sits at the current of ``xvcr_src`` through ``xtrack``, and that current is the bias generator's, which is a PTAT
voltage over an rppd resistor. The rppd terms cancel, so V(R) stays PTAT and falls by 15 % from tt to slow_cold,
which is where S is largest. ``xtrack`` was lengthened from 72 to 90 um a leg (about 185 kohm) to lift V(R) at
every corner. The limit is the replica cascode at fast_hot, where X falls as R rises, because G then needs less
overdrive. ``xrep_cas`` was doubled in width to lower its saturation voltage, and ``xvcr_diode`` doubled with it to
stay a quarter of it.

.. list-table:: Replica cascode and sink headroom at the present sizes
   :header-rows: 1

   * - corner
     - V(R) (V)
     - V(X) (V)
     - V(X) - V(R) (V)
     - vdsat of ``xrep_cas`` (V)
   * - tt
     - 0.345
     - 0.639
     - 0.294
     - 0.135
   * - slow_cold
     - 0.293
     - 0.653
     - 0.360
     - 0.122
   * - fast_hot
     - 0.427
     - 0.648
     - 0.221
     - 0.156

With N at 0.29 V the headroom row reads a droop of 0.014 % at slow_cold.

Runs
----

The operating points, S and the unit's sensitivities come from ngspice runs of the dnl bench's circuit (bias_gen,
sink_ota and dac_core from ``spice/``, IREF as 8 uA with 50 Mohm, S held at VDDL) at code 63, with each corner's
libraries without mismatch. The operating point gives gm, Id, V(R) and V(X). S comes from the same circuit with
+1 mV and -1 mV between R and the OTA input. The unit's figures come from one ``dac_unit`` with its gate and drain
held at the operating point's G and R, with 1 mV on each gate in turn and 1 % more width on each device in turn. The
kit figures and these results are combined by hand as above.

The bench figures come from these runs:

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - fs_sigma and offset, schematic
     - ``signoff sim signoff/stim_driver.toml dnl --corner tt,slow_cold,fast_hot -j 2 --schematic --out build/signoff/stim_driver.sim.dnl_schematic``
   * - fs_sigma, drawn core
     - ``signoff sim signoff/stim_driver.toml dnl --corner tt,slow_cold,fast_hot -j 2``, which takes dac_core from the
       extraction of ``build/gds/dac_core.gds``
   * - headroom
     - ``signoff sim signoff/stim_driver.toml headroom --corner slow_cold``
