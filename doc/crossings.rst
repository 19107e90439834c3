Crossings
=========

The locked corners pair the slow process with cold and low supplies and the fast process with hot and high supplies.
``make crossings`` runs the short benches of every block once at four corners that cross those pairings, outside CI.
The corners are defined in ``crossings/crossings.toml``, which includes the site's configuration.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - passives
     - VDDH, VDDL
     - temperature
   * - slow_cold_high
     - ss
     - wcs
     - 3.6 V, 1.32 V
     - -10 C
   * - fast_hot_low
     - ff
     - bcs
     - 3.0 V, 1.08 V
     - 85 C
   * - slow_bcs
     - ss
     - bcs
     - 3.0 V, 1.08 V
     - -10 C
   * - fast_wcs
     - ff
     - wcs
     - 3.6 V, 1.32 V
     - 85 C

Results
-------

The figures come from one run of ``make crossings JOBS=4`` on the sources of the commit that adds this page, with
dac_core simulated from its capacitance-only extraction and every other block from its schematic. The benches
without mismatch ran once at each corner. dnl and level_shifter ran two mismatch samples each, and the clamp trip
bench the five samples of its rows (with its VDDH 3.6 V row also at each corner). The pulse figures at slow_cold_high
are those of the pulse measure as mended after this run (the note "Opposite spike read as the reversal" among the
design failures), read again from the same waveform. The first reading was 100% on every pulse row there.
The table's clamp rows are those of the first-cut clamp. The clamp has since been redrawn around a reference, and
only its trip and release benches and the headroom bench at fast_wcs were run again at the crossings, which the
last two notes below give.

.. list-table::
   :header-rows: 1

   * - bench
     - slow_cold_high
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - pulse error (%)
     - 0.037
     - 0.034
     - 0.030
     - 0.030
   * - net charge (%)
     - 0.081
     - 0.035
     - 0.035
     - 0.057
   * - overhead (uW)
     - 144.7
     - 165.9
     - 136.6
     - 173.5
   * - settle (us)
     - 1.85
     - 1.38
     - 1.73
     - 1.52
   * - X headroom (V)
     - 1.77
     - 1.41
     - 0.89
     - 2.15
   * - startup (us)
     - 0.56
     - 0.53
     - 0.56
     - 0.57
   * - phase margin (degrees)
     - no value
     - 71.8
     - 74.7
     - 75.2
   * - headroom droop (%)
     - no value
     - 0.059
     - 0.010
     - no value
   * - dnl, worst of 2 samples (LSB)
     - 0.021
     - 0.020
     - 0.021
     - 0.020
   * - level shift at VDDH 3.6 V, worst of 2 (ns)
     - 4.34
     - 5.00
     - 4.61
     - 4.91
   * - clamp reset hold (us)
     - 0.97
     - 1.16
     - 1.04
     - 1.11

Misses and failed runs
----------------------

slow_cold_high, stability
   The bench's operating point failed gmin and source stepping and went on as a transient operating point, which had
   not finished after 13 minutes and was stopped. The locked corners find it at once. The loop-gain deck relies on
   the operating point alone, so a crossing that leaves the OTA's output near a rail has no starting point. Not
   mended; it stands in ``signoff/pending`` as ``stability_operating_point``.

slow_cold_high, headroom
   The measure found that WE never falls through 1.0 V and 0.6 V. The bench precharges the blocking capacitor for
   VDDH 3.0 V, where its row is set, so at 3.6 V the electrode voltage stays above the range that the row reads. This
   is a limit of the bench, not a miss of the row, which is set at slow_cold alone.

fast_wcs, headroom, and slow_bcs, clamp trip sample 2
   With the first-cut clamp both runs stopped with "timestep too small" at the first node of its long pull-up stack,
   about 0.45 us into the VDDH ramp while VDDL was absent. The clamp now takes its pull-up from a reference and has
   no such stack. A run of the clamp trip and release decks at every crossing corner, five samples each, had no
   timestep stop, and the headroom deck at fast_wcs ran to its end. Its measure then found, as at slow_cold_high, that
   WE never falls through 0.6 V at VDDH 3.6 V (it ends at 0.73 V), a limit of the bench and not a miss of the row.

Clamp rows
   With the reference-fed clamp, the rising trip read up to 1.045 V at slow_bcs in its VDDH 3.6 V row (34.7 mV of
   margin) and the falling trip down to 0.758 V at fast_wcs, over five samples. ok rose 0.6 to 2.9 us after VDDL was
   good, the latest at fast_hot_low, where the site benches, which bring VDDL up by 1.5 us and release PD at 5.5 us,
   would see the clamp release the reset at about the moment of the release. The site benches were not run there.
