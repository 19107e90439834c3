.subckt bias_gen run run_b ibias_ota ibias_dac vddh vss

* pmos mirror
xp1 p1 vp vddh vddh sg13_hv_pmos w=2u l=4u ; long l for matching at 1 uA
xp2 p2 vp vddh vddh sg13_hv_pmos w=2u l=4u ; long l for matching at 1 uA
xp3 vn vpc p1 vddh sg13_hv_pmos w=4u l=1u ; cascode, low drop
xp4 vp vpc p2 vddh sg13_hv_pmos w=4u l=1u ; cascode, low drop

* nmos pair and resistor
xn1 n1 vn vss vss sg13_hv_nmos w=20u l=1u ng=2 ; near weak inversion at 1 uA
xn2 n2 vn rs vss sg13_hv_nmos w=160u l=1u ng=16 ; eight times n1
xn3 vn vnc n1 vss sg13_hv_nmos w=10u l=1u ; cascode, low drop
xn4 vp vnc n2 vss sg13_hv_nmos w=10u l=1u ; cascode, low drop
xr rs vss vss rppd w=0.5u l=40u b=2 ; about 60 kohm, sets 0.94 uA per branch

* cascode gates
* vnc is taken from vpc rather than vp, so a single kick on vpc frees both cascode gates
xn6 vpc vn vss vss sg13_hv_nmos w=10u l=1u ; half branch current
xp6 vpc vpc vddh vddh sg13_hv_pmos w=0.5u l=7u ; leaves p1 about 0.45 V of drain
xp5 vnc vpc vddh vddh sg13_hv_pmos w=0.5u l=7u ; copies p6
xn5 vnc vnc vss vss sg13_hv_nmos w=0.5u l=2.5u ; leaves n1 about 0.15 V of drain

* outputs
xo1 o1 vn vss vss sg13_hv_nmos w=40u l=1u ng=4 ; twice n1
xo1c ibias_dac vnc o1 vss sg13_hv_nmos w=20u l=1u ng=2 ; twice n3
xo2 o2 vn vss vss sg13_hv_nmos w=40u l=1u ng=4 ; twice n1
xo2c ibias_ota vnc o2 vss sg13_hv_nmos w=20u l=1u ng=2 ; twice n3

* start-up
* kick is held high by a weak pull-up and pulled low once vn is up, so the zero-current state
* is broken in the operating point as well as in a transient. the pull-up's switch sits at the
* bottom of the stack, so the inner nodes stay on vddh in power-down instead of floating.
xs_pull1 pull_1 vss vddh vddh sg13_hv_pmos w=0.3u l=20u ; weak, about 0.3 uA while running
xs_pull2 pull_2 vss pull_1 vddh sg13_hv_pmos w=0.3u l=20u ; stacked for length
xs_pull3 pull_3 vss pull_2 vddh sg13_hv_pmos w=0.3u l=20u ; stacked for length
xs_pull_on kick run_b pull_3 vddh sg13_hv_pmos w=0.3u l=0.45u ; switch only
xs_kick vpc kick sm vss sg13_hv_nmos w=0.5u l=10u ; weak, limits the start overshoot
xs_en sm run vn vss sg13_hv_nmos w=1u l=0.45u ; blocks the kick path in power-down
xs_done kick vn vss vss sg13_hv_nmos w=20u l=1u ng=2 ; overpowers the pull-up once vn is up
xs_off kick run_b vss vss sg13_hv_nmos w=0.5u l=0.45u ; switch only

* power-down
xoff_vp vp run vddh vddh sg13_hv_pmos w=1u l=0.45u ; switch only
xoff_vpc vpc run vddh vddh sg13_hv_pmos w=1u l=0.45u ; switch only
xoff_vn vn run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only
xoff_vnc vnc run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only

.ends bias_gen
