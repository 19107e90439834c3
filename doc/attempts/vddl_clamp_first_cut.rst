vddl_clamp, first cut
=====================

The clamp in the site. A stack of twenty 0.3/10 HV PMOS with their gates on VDDL pulls the sense node up from VDDH
against four 0.3/7 HV NMOS with their gates on VDDL, and three inverters on VDDH drive ok. A small NMOS on ok adds
hysteresis, and a PMOS timer with a MIM capacitor holds rst_b low after ok rises.

The pull-up has its gate on VDDL, so its current grows with the square of VDDH less VDDL, and the detector NMOS work
well above threshold, where a doubled current moves the trip by about 100 mV. The slow pull-up also lets the trip lag
the ramp.

Figures of the clamp_trip bench over its five mismatch samples, from the clean-clone .ci/run of commit fd77553:

=============================  ===============  ================================================
row                            limit            figure
=============================  ===============  ================================================
clamp_rise_margin_high_vddh    at least 30 mV   -28.7 to -39.6 mV at ss, -10 C and VDDH 3.6 V
clamp_current                  at most 20 nA    58.4 to 58.8 nA at fast_hot
clamp_rise_margin              at least 30 mV   54.2 mV at worst (slow_cold, VDDH 3.0 V)
=============================  ===============  ================================================

Design failures, "Clamp tripped above 1.08 V at 3.6 V".
