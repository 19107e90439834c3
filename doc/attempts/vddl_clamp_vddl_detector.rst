vddl_clamp, detector on VDDL
============================

A detector on VDDL alone: a long LV PMOS stack against the HV NMOS copy of the level shifter's pull-down, driving a
latch on VDDH that is switched from both sides.

Figures of scratch runs of the clamp trip deck, which are not kept:

- The rising trip stayed at least 58 mV below 1.08 V at every corner, VDDH 3.6 V at slow_cold included, and the
  detector drew almost nothing from VDDH.
- It drew 61 to 77 nA from VDDL at fast_hot, more than the first cut's total.
- One slow_cold sample stopped with "timestep too small" near the falling trip.

It was not kept, because of its VDDL current and because a latch that is set from VDDL holds ok high if VDDL
collapses faster than the detector can flip it, so the site would no longer fall safe on a sudden loss of VDDL.
Design failures, "Clamp detector on VDDL".
