vddl_clamp, rhigh reference at 3 nA
===================================

The first form of the clamp whose pull-up current comes from a reference instead of from VDDH less VDDL. A beta
multiplier on 8 MOhm of rhigh sets about 3 nA at tt, four 1/10 HV PMOS copy it onto the sense node, and the
detector is a stack of 48 HV NMOS of 0.3/10 with the gate on VDDL. ok is driven through an NMOS first stage on a
current load. The reference starts from a node that a MIM capacitor couples to VDDH and that bias_n clears.

The current of the beta multiplier is PTAT over rhigh. rhigh falls with temperature (tc1 of -2300 ppm/K) and in the
bcs corner, so the current rises about 2.5 times from slow_cold to fast_hot, about as much as the detector's current
at a fixed VDDL. A DC sweep of a 40-device detector against this reference, on the corner models without mismatch,
put the trip at 0.898 to 0.918 V over tt, slow_cold and fast_hot at VDDH 3.0 and 3.6 V. A resistor-free
self-cascode reference of HV NMOS, whose current held within 20 % over the corners, gave 0.722 to 0.922 V with a
20-device detector, because the detector's threshold then moves with the corner in full.

Figures of a scratch run of the clamp trip deck at tt, sample 1, which is not kept:

- The clamp drew 6.4 nA from VDDH with VDDL held at 1.2 V and ok high.
- ok rose at 1.153 V.
- ok never fell on the 40 mV/us ramp. The 144 um² of detector gate drew 21 nA from VDDL while it fell, and the
  share of that charge that leaves through the detector's drain held sense at -0.2 V against the 3 nA pull-up.
- ok rose to half of VDDH for 30 ns during the VDDH ramp with VDDL absent.

It was not kept. Design failures, "Detector gate charge against a nanoampere pull-up".
