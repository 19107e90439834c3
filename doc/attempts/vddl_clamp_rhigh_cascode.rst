vddl_clamp, rhigh reference with a cascoded pull-up
===================================================

The clamp in the site. A beta multiplier on 8 MOhm of rhigh sets about 3 nA at tt, and seven 2/5 HV PMOS copy it
onto the sense node through a 0.5/1 PMOS cascode whose gate is on bias_n, so the pull-up is about 15 nA at tt and its
drain capacitance stays off sense. The detector is a stack of nine 0.3/10 HV NMOS with the gate on VDDL, and ok
shorts the bottom device for hysteresis. One diode-connected NMOS holds sense a threshold up while VDDL is low. The
first stage is a 1/0.45 NMOS on a current load that a 0.3/10 PMOS limits to a few uA, and the reference's
start-up node holds its output low while VDDH ramps. The reset timer is the first cut's.

The pull-up current is PTAT over rhigh and rises about 2.5 times from slow_cold to fast_hot, about as much as the
detector's current at a fixed VDDL, so the trips move little over the corners, and it does not depend on VDDH.

Figures over the five mismatch samples from `signoff sim signoff/stim_driver.toml clamp_trip -j 2` and
`signoff sim signoff/stim_driver.toml clamp_release -j 2`:

===========================  ===============  ================================================
row                          limit            figure
===========================  ===============  ================================================
clamp_rise_margin            at least 30 mV   34.5 mV at worst (fast_hot sample 3)
clamp_rise_margin_high_vddh  at least 30 mV   94.6 to 121.8 mV at ss, -10 C and VDDH 3.6 V
clamp_fall_margin            at least 30 mV   64.4 mV at worst (slow_cold sample 1)
clamp_current                at most 20 nA    32.8 to 40.2 nA at fast_hot
clamp_reset_hold             1 to 5 us        1.13 us at fast_hot, 1.27 us at tt, 1.56 us at slow_cold
===========================  ===============  ================================================

On a VDDL ramp of 10 mV/us (scratch copies of the same run folders with the deck's rate set to 10k) the rising
margin read 57.1 mV at worst and 121.6 mV at VDDH 3.6 V at slow_cold, and the falling margin 61.1 mV. The clamp
trip and release decks ran without a timestep stop at every crossing corner, five samples each, with
`signoff sim crossings/crossings.toml clamp_trip clamp_release --corner slow_cold_high,fast_hot_low,slow_bcs,fast_wcs`.
ok read at most 1.8 mV while VDDH came up with VDDL absent, and rose 0.6 to 2.9 us after VDDL was good. In the
site, safe_vddl_hold read 0 % at tt, with the stim current ending 1.0 to 1.5 us after VDDL fell through 1.0 V, and
safe_vddh_ramp read 9.9e-5 % at slow_cold.

clamp_current is missed. The detector follows the reference over the corners only at one current density in its
channel, so its gate grows as the pull-up current falls. The current that the gate displaces through the drain,
about 0.07 nA per um² of gate at 40 mV/us, then grows against the pull-up with the inverse square of the pull-up
current. At 3 nA and at 12 nA of pull-up it held ok high or
put the falling trip under the shifters' floor. An operating point at fast_hot without mismatch gives 29.6 nA in the
pull-up and 6.6 nA in the reference's two branches, and the bench's kit buffer adds 5.3 nA.

The tracking rests on rhigh moving with the MOS corner, as the locked corners pair them. At ss with bcs passives the
rising trip read up to 1.045 V, and at ff with wcs passives the falling trip down to 0.758 V. The offset of the
reference's NMOS pair against its 25 mV of PTAT voltage moves the current by about 10 %, which is most of the spread
at fast_hot (sigma 23 mV on the rising trip). A pair four times larger cut it by about half but put 1.7 pF on bias_n, and ok
then rose 6.2 us after VDDL was good at slow_cold.

Design failures, "Detector gate charge against a nanoampere pull-up".
