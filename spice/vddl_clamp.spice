.subckt vddl_clamp vddh vddl vss ok rst_b

* reference, beta multiplier on rhigh
* the current is ptat over rhigh, so it rises about 2.5 times from slow_cold to fast_hot, about as much as the
* detector's current at a fixed vddl does, and the trips move little over the corners
xmp_ref_a bias_n bias_p vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1
xmn_ref_a bias_n bias_n vss vss sg13_hv_nmos w=1u l=10u ng=1 ; weak inversion at 0.8 nA
xmp_ref_b1 bias_p bias_p vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1
xmp_ref_b2 bias_p bias_p vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1
xmp_ref_b3 bias_p bias_p vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1
xmp_ref_b4 bias_p bias_p vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1
xmn_ref_b bias_p bias_n degen vss sg13_hv_nmos w=8u l=10u ng=1 ; eight times ref_a at four times its current
xres_ref degen vss vss rhigh w=0.5e-6 l=100e-6 b=26 ; 27 segments, about 8 Mohm, 3 nA at tt

* start-up
* start rides up with vddh through its capacitor and pulls bias_p down until bias_n clears it
xcap_start vddh start cap_cmim w=5u l=5u ; about 37 fF against 5 fF of gate on start
xmp_start_keep start vddh vddh vddh sg13_hv_pmos w=0.3u l=0.45u ng=1 ; off, its leakage holds start up
xmn_start_clear start bias_n vss vss sg13_hv_nmos w=1u l=1u ng=1
xmn_start bias_p start vss vss sg13_hv_nmos w=0.3u l=2u ng=1

* pull-up, about five times the reference
* l=5u keeps the gate capacitance on bias_p small enough for the reference to settle within a few us
xmp_pullup1 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_pullup2 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_pullup3 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_pullup4 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_pullup5 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_pullup6 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_pullup7 pull bias_p vddh vddh sg13_hv_pmos w=2u l=5u ng=1
xmp_cascode sense bias_n pull vddh sg13_hv_pmos w=0.5u l=1u ng=1 ; keeps the pull-up drains off sense

* vddl detector
* a long hv nmos with its gate on vddl, the device of the shifter pull-down. ok shorts the bottom device, so
* the falling trip is lower than the rising one
xmn_sense1 sense vddl sense_1 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense2 sense_1 vddl sense_2 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense3 sense_2 vddl sense_3 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense4 sense_3 vddl sense_4 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense5 sense_4 vddl sense_5 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense6 sense_5 vddl sense_6 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense7 sense_6 vddl sense_7 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense8 sense_7 vddl sense_8 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_sense9 sense_8 vddl vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn_hysteresis sense_8 ok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* sense clamp
* holds sense one threshold up while vddl is low, so the detector has less to swing
xmn_clamp sense sense vss vss sg13_hv_nmos w=0.3u l=1u ng=1

* ok driver
* the first stage is a plain nmos on a current load, so its threshold is low and it draws nothing while
* sense is low. start holds sense_b low during the vddh ramp, and the long pmos above the load limits it
* to a few uA, so that the first stage still wins while the start-up holds bias_p down
xmn_start_hold sense_b start vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp_load_limit load_top vss vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1
xmp_load sense_b bias_p load_top vddh sg13_hv_pmos w=2u l=2u ng=1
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
