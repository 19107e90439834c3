.subckt vddl_clamp vddh vddl vss ok rst_b

* weak pull-up
* twenty l=10u devices in series set about 50 nA at tt. the gate sits on vddl, so the pull-up
* strengthens as vddl sags and is fully on at power-up while vddl is absent.
xmp_pullup1 pullup_1 vddl vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup2 pullup_2 vddl pullup_1 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup3 pullup_3 vddl pullup_2 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup4 pullup_4 vddl pullup_3 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup5 pullup_5 vddl pullup_4 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup6 pullup_6 vddl pullup_5 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup7 pullup_7 vddl pullup_6 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup8 pullup_8 vddl pullup_7 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup9 pullup_9 vddl pullup_8 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup10 pullup_10 vddl pullup_9 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup11 pullup_11 vddl pullup_10 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup12 pullup_12 vddl pullup_11 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup13 pullup_13 vddl pullup_12 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup14 pullup_14 vddl pullup_13 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup15 pullup_15 vddl pullup_14 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup16 pullup_16 vddl pullup_15 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup17 pullup_17 vddl pullup_16 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup18 pullup_18 vddl pullup_17 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup19 pullup_19 vddl pullup_18 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_pullup20 sense vddl pullup_19 vddh sg13_hv_pmos w=0.3u l=10u ng=1

* vddl detector
* long hv nmos with its gate on vddl, the same device type as the shifter pull-down. ok
* shorts the bottom section, so the falling trip is lower than the rising one.
xmn_sense1 sense vddl sense_1 vss sg13_hv_nmos w=0.3u l=7u ng=1
xmn_sense2 sense_1 vddl sense_2 vss sg13_hv_nmos w=0.3u l=7u ng=1
xmn_sense3 sense_2 vddl sense_3 vss sg13_hv_nmos w=0.3u l=7u ng=1
xmn_sense4 sense_3 vddl vss vss sg13_hv_nmos w=0.3u l=7u ng=1
xmn_hysteresis sense_3 ok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* ok driver
* the large input pmos couples sense to vddh, which holds it high during power-up before
* the pull-up conducts. it also sets a low switching threshold.
xmp_first sense_b sense vddh vddh sg13_hv_pmos w=0.5u l=4u ng=1
xmn_first sense_b sense vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp_second ok_b sense_b vddh vddh sg13_hv_pmos w=0.6u l=0.45u ng=1
xmn_second ok_b sense_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp_ok ok ok_b vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1
xmn_ok ok ok_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* reset delay
xmp_timer1 timer_1 ok_b vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_timer2 timer_2 ok_b timer_1 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_timer3 timer ok_b timer_2 vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmn_timer timer ok_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcap_timer timer vss cap_cmim w=24u l=24u ; holds rst_b 1.1 us at fast_hot, 1.5 us at slow_cold
xmp_timer_inv timer_b timer vddh vddh sg13_hv_pmos w=0.3u l=0.45u ng=1
xmn_timer_inv timer_b timer vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* reset output on vddl
* hv devices because the gate swings to vddh
xmp_rst rst_b timer_b vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
xmn_rst rst_b timer_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

.ends
