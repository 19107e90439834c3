vddl_clamp, rhigh reference at 12 and 18 nA
===========================================

The rhigh reference of the 3 nA form with the pull-up raised and the detector shortened in proportion, so that the
detector works at the same current density and the trips keep their place over the corners. The displaced charge
of the detector's gate falls with its area, and the pull-up current that it competes with rises.

Figures of scratch runs of the clamp trip deck, sample 1, which are not kept:

============================================  ===========  ==========  ===========  ==========
form, corner                                  rising trip  falling     shifter      current
                                                           trip        floor
============================================  ===========  ==========  ===========  ==========
12 nA, 12 devices, tt                         0.998 V      0.768 V     0.672 V      14.3 nA
12 nA, 12 devices, fast_hot                   1.015 V      0.816 V     0.568 V      25.9 nA
12 nA, 12 devices, slow_cold, VDDH 3.6 V      1.026 V      0.764 V     0.776 V      9.7 nA
12 nA, 14 devices, fast_hot (1)               1.074 V      0.857 V     0.584 V      26.2 nA
12 nA, 14 devices, slow_cold, VDDH 3.6 V (1)  1.018 V      0.761 V     0.776 V      9.5 nA
============================================  ===========  ==========  ===========  ==========

(1) with one diode on sense instead of two and a first stage of 2/0.45.

At 12 nA the falling trip lies 200 to 260 mV under the rising one, so at slow_cold it fell below the shifters'
floor. In the 14-device form at slow_cold and VDDH 3.6 V, the detector's gate drew 7.7 nA from VDDL while VDDL fell
at 40 mV/us, and sense left the detector's triode level near 0.86 V but reached the first stage's threshold only at
0.78 V.

With six copies of 4/10 (18 nA at tt) and an 8-device detector, `signoff sim signoff/stim_driver.toml clamp_trip
clamp_release -j 2` over the five samples read:

===========================  ===============  ================================================
row                          limit            figure
===========================  ===============  ================================================
clamp_rise_margin            at least 30 mV   39.2 mV at worst (fast_hot sample 3)
clamp_rise_margin_high_vddh  at least 30 mV   75.3 to 87.1 mV at ss, -10 C and VDDH 3.6 V
clamp_fall_margin            at least 30 mV   49.2 mV at worst (slow_cold sample 4)
clamp_current                at most 20 nA    36.6 to 41.3 nA at fast_hot
clamp_reset_hold             1 to 5 us        no value at any corner
===========================  ===============  ================================================

The release bench stopped on ok, which rose to 1.2 V for 30 ns at VDDH 1.45 V with VDDL absent. The 240 um² of
pull-up channel forms there while the start-up holds bias_p low, it draws sense below VSS, and the first stage's
current load then lifts sense_b. With sense_b held low by the start-up node, the reset hold read 1.24 us at tt and
1.52 us at slow_cold, but ok rose 5.2 us after VDDL was good at slow_cold, because the 1.3 pF of PMOS gate on bias_p
settles with a time constant of about 15 us at 3 nA.

Neither form was kept. Design failures, "Detector gate charge against a nanoampere pull-up" and "Pull-up channel
drew sense below VSS at power-up".
