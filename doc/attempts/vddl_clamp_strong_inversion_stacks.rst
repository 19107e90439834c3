vddl_clamp, pull-up stacks in strong inversion
==============================================

Two pull-up stacks sized for the budget, tried in scratch runs of the clamp trip deck on the corner models without
mismatch, which are not kept. Of the clamp_current figure at fast_hot, 5.3 nA is the leakage of the bench's
sg13g2_buf_1 on rst_b, so the clamp itself may draw about 14.7 nA there.

A stack of 70 devices of 0.3/10 with the gate on VDDL drew 16.3 nA from VDDH at fast_hot. With six 0.3/7 detector
devices the trips at ss, -10 C and VDDH 3.6 V read 1.077 V rising and 0.818 V falling, 260 mV apart, because the
current of the longer stack lags VDDL. With the first cut's detector at 3.0 V they read 0.869 V and 0.683 V, 61 mV
under the level shifters' floor, and ok fell 1.3 us after VDDL collapsed to 0.

A stack of 200 devices with the gate on VSS, whose current grows only 1.51 times from VDDH 3.0 V to 3.6 V, charged
its own channel through itself. Its bottom node was still at 1.18 V 60 us after VDDH came up, so ok rose as VDDL
passed 0.832 V and never fell on the falling ramp.

Neither was kept. A pull-up in strong inversion at a few nA needs this much channel and takes several to tens of
microseconds to follow a change. Design failures, "Clamp pull-ups in strong inversion at 20 nA".
