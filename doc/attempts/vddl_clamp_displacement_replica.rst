vddl_clamp, detector charge replica
===================================

The rhigh reference with a pull-up of 6 nA at tt and a 22-device detector, which holds the trips in place over the
corners, together with a replica of the charge that the detector's gate displaces. Eleven HV NMOS of 0.3/10, half
the detector's gate, have the gate on VDDL and source and drain on one replica node that is held near VSS. When VDDL
falls, an NMOS with its gate on bias_n passes the replica's charge to a PMOS mirror that returns it to the
detector's drain. When VDDL rises, an LV NMOS diode on the replica node mirrors it out of the detector's drain. A
diode-connected NMOS between sense and the detector and a long first stage ratioed against it were meant to cut the
swing of sense.

A DC sweep on the corner models without mismatch put the rising and falling trips at 0.928 and 0.913 V at slow_cold
and VDDH 3.6 V, and at 0.947 and 0.918 V at fast_hot. Figures of scratch runs of the clamp trip deck, sample 1,
which are not kept:

=========================================  ===========  ==========  ==========
form, corner                               rising trip  falling     current
                                                        trip
=========================================  ===========  ==========  ==========
mirrors 1:1, slow_cold, VDDH 3.6 V         1.170 V      0.688 V     6.7 nA
mirrors 1:1, fast_hot                      1.101 V      0.693 V     22.4 nA
fall mirror 2.5:1, rise mirror 2:1,        1.115 V      0.517 V     4.9 nA
slow_cold, VDDH 3.6 V
fall mirror 2.5:1, rise mirror 2:1,        1.042 V      0.745 V     16.8 nA
fast_hot
=========================================  ===========  ==========  ==========

The replica node carried a standing current of about 0.1 nA, which with 120 fF of replica gate gives it a time
constant of tens of microseconds. After the rising ramp it rested at +0.22 V, and during the drop of VDDL from
1.32 V to 1.08 V it fell only to 0.05 V, so the fall mirror passed no current and the detector's drain went below
VSS. A larger standing current costs as much again from VDDH through both mirrors. The series diode made the first
stage switch on the detector's drain voltage, 50 to 80 mV deep in its triode region, which moved the rising trip
above 1.1 V.

It was not kept. Design failures, "Detector gate charge against a nanoampere pull-up".
