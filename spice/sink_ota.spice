.subckt sink_ota inp inn out ibias run run_b vddh vss

* bias
xbias_diode ibias ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=2 ; takes the 2 uA from bias_gen
xbias_off ibias run vddh vddh sg13_hv_pmos w=1u l=0.45u ; switch only
xvbn_src vbn ibias vddh vddh sg13_hv_pmos w=1u l=2u ; 1 uA
xvbn_diode vbn vbn vss vss sg13_hv_nmos w=2.05u l=8u ; about a quarter of a fold sink, sets 3.8 uA there
xvcn_src vcn ibias vddh vddh sg13_hv_pmos w=1u l=2u ; 1 uA
xvcn_diode vcn vcn vss vss sg13_hv_nmos w=1u l=20u ; long l puts the fold nodes near 0.45 V
xvcp_sink vcp vbn vss vss sg13_hv_nmos w=2.05u l=8u ; 1 uA
xvcp_diode vcp vcp vddh vddh sg13_hv_pmos w=1u l=16u ; long l leaves headroom for the top mirror

* input pair
xtail tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=4 ; 4 uA sets the slew current
xinp fold_left inp tail tail sg13_hv_pmos w=48u l=2u ng=8 ; gm for a 2 MHz loop crossover, 96 um2 for offset
xinn fold_right inn tail tail sg13_hv_pmos w=48u l=2u ng=8 ; gm for a 2 MHz loop crossover, 96 um2 for offset

* folding
xsink_left fold_left vbn vss vss sg13_hv_nmos w=8u l=8u ng=2 ; 4 uA, full tail current on one side, 64 um2 for offset
xsink_right fold_right vbn vss vss sg13_hv_nmos w=8u l=8u ng=2 ; 4 uA, full tail current on one side, 64 um2 for offset
xncas_left mirror vcn fold_left vss sg13_hv_nmos w=2u l=1u ; 2 uA
xncas_right out vcn fold_right vss sg13_hv_nmos w=2u l=1u ; 2 uA

* output mirror
xtop_left top_left mirror vddh vddh sg13_hv_pmos w=4u l=4u ; 2 uA, 16 um2 for offset
xtop_right top_right mirror vddh vddh sg13_hv_pmos w=4u l=4u ; 2 uA, 16 um2 for offset
xpcas_left mirror vcp top_left vddh sg13_hv_pmos w=2u l=1u ; 2 uA
xpcas_right out vcp top_right vddh sg13_hv_pmos w=2u l=1u ; 2 uA

* compensation
xcomp out vss cap_cmim w=36u l=36u ; about 2 pF, slews near 2 V/us on 4 uA

* power-down
* vbn is grounded and the mirror gate lifted together, because sinks left
* floating on would pull current through the top mirror
xvbn_off vbn run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only
xvcn_off vcn run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only
xmirror_off mirror run vddh vddh sg13_hv_pmos w=1u l=0.45u ; switch only
xout_off out run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only

.ends sink_ota
