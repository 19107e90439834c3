.subckt vddl_header vddl vddl_sw sleep vss

* header switch
* hv pmos, 0.16 nA off at ff, 85 C and 1.32 V, where an lv pmos of the same on resistance leaks
* about 7 nA. w 16u gives 1.6 kohm at ss, -10 C and 1.08 V, so the rail is up 200 ns after sleep falls.
xmp_header vddl_sw sleep vddl vddl sg13_hv_pmos w=16u l=0.45u ng=4

* rail decap
* the clock edges draw their charge from here because the header is far too weak for them. 15 pF
* of lv pmos gate hold the dip to 50 mV on the edge that wakes the core at ff, 85 C and 1.32 V, and
* to 33 mV on the counting edges. pmos for a tenth of the gate leakage of nmos.
xmp_decap1 vddl_sw vss vddl_sw vddl_sw sg13_lv_pmos w=75u l=4u ng=15
xmp_decap2 vddl_sw vss vddl_sw vddl_sw sg13_lv_pmos w=75u l=4u ng=15
xmp_decap3 vddl_sw vss vddl_sw vddl_sw sg13_lv_pmos w=75u l=4u ng=15
xmp_decap4 vddl_sw vss vddl_sw vddl_sw sg13_lv_pmos w=75u l=4u ng=15

* rail discharge while asleep
* the rail falls below 1 mV within 0.85 us of sleep at ss, -10 C and 1.08 V (0.5 us at ff, 85 C and 1.32 V)
* instead of floating at the leakage balance, which also gives every node of the switched logic a DC path.
* hv, because an lv 0.3/1 device here stopped the gate-level release on a timestep as VDDL came up.
xmn_discharge vddl_sw sleep vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends vddl_header
