.subckt dac_unit d g en vss
xsw d en mid2 vss sg13_hv_nmos w=1u l=0.45u ; drops about 2 mV at 2 uA, alike in every branch
xupper mid2 g mid1 vss sg13_hv_nmos w=1u l=7u ; 14 um2 per unit keeps the gate line near 4 pF
xlower mid1 g vss vss sg13_hv_nmos w=1u l=7u ; w/l 1/14 gives 2 uA at about 0.85 V effective overdrive
.ends dac_unit

.subckt dac_core sw0 sw1 sw2 sw3 sw4 sw5 x xf cgs s r n ibias run run_b vddh vss

* bias mirror, 1 uA per finger
xbias_diode ibias ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=2 ; takes the 2 uA from bias_gen
xbias_off ibias run vddh vddh sg13_hv_pmos w=1u l=0.45u ; switch only
xfollow_src g ibias vddh vddh sg13_hv_pmos w=14u l=2u ng=14 ; 14 uA lifts g at about 3 V/us
xvcr_src vcr ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=2 ; 2 uA into the cascode gate generator

* replica cascode gate
* r sits at 2 uA times the rppd value, so it follows the bias_gen resistor
xvcr_diode vcr vcr track vss sg13_hv_nmos w=4u l=1u ; quarter of the replica cascode at a quarter of iref
xtrack track vss vss rppd w=0.5u l=90u b=3 ; about 185 kohm, r near 0.29 V at slow_cold
xvcr_off vcr run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only

* replica
xrep_cas x vcr r vss sg13_hv_nmos w=16u l=1u ng=8 ; low saturation voltage at 8 uA, x is only 0.22 V above r at fast_hot
xrep0 r g vddh vss dac_unit
xrep1 r g vddh vss dac_unit
xrep2 r g vddh vss dac_unit
xrep3 r g vddh vss dac_unit

* gate line follower
xfollow vss xf g g sg13_hv_pmos w=20u l=1u ng=4 ; bulk on source, keeps the g pole near 5 MHz
* c_x matches the x ramp to the g ramp at release, so g does not overshoot
xcx x vss cap_cmim w=30u l=30u ; about 1.35 pF, 80 degrees margin

* power-down
xx_off x run_b vss vss sg13_hv_nmos w=1u l=0.45u ; shunts iref with x below 20 mV
xg_off g run_b vss vss sg13_hv_nmos w=1u l=0.45u ; switch only

* array
xbit0_0 n g sw0 vss dac_unit
xbit1_0 n g sw1 vss dac_unit
xbit1_1 n g sw1 vss dac_unit
xbit2_0 n g sw2 vss dac_unit
xbit2_1 n g sw2 vss dac_unit
xbit2_2 n g sw2 vss dac_unit
xbit2_3 n g sw2 vss dac_unit
xbit3_0 n g sw3 vss dac_unit
xbit3_1 n g sw3 vss dac_unit
xbit3_2 n g sw3 vss dac_unit
xbit3_3 n g sw3 vss dac_unit
xbit3_4 n g sw3 vss dac_unit
xbit3_5 n g sw3 vss dac_unit
xbit3_6 n g sw3 vss dac_unit
xbit3_7 n g sw3 vss dac_unit
xbit4_0 n g sw4 vss dac_unit
xbit4_1 n g sw4 vss dac_unit
xbit4_2 n g sw4 vss dac_unit
xbit4_3 n g sw4 vss dac_unit
xbit4_4 n g sw4 vss dac_unit
xbit4_5 n g sw4 vss dac_unit
xbit4_6 n g sw4 vss dac_unit
xbit4_7 n g sw4 vss dac_unit
xbit4_8 n g sw4 vss dac_unit
xbit4_9 n g sw4 vss dac_unit
xbit4_10 n g sw4 vss dac_unit
xbit4_11 n g sw4 vss dac_unit
xbit4_12 n g sw4 vss dac_unit
xbit4_13 n g sw4 vss dac_unit
xbit4_14 n g sw4 vss dac_unit
xbit4_15 n g sw4 vss dac_unit
xbit5_0 n g sw5 vss dac_unit
xbit5_1 n g sw5 vss dac_unit
xbit5_2 n g sw5 vss dac_unit
xbit5_3 n g sw5 vss dac_unit
xbit5_4 n g sw5 vss dac_unit
xbit5_5 n g sw5 vss dac_unit
xbit5_6 n g sw5 vss dac_unit
xbit5_7 n g sw5 vss dac_unit
xbit5_8 n g sw5 vss dac_unit
xbit5_9 n g sw5 vss dac_unit
xbit5_10 n g sw5 vss dac_unit
xbit5_11 n g sw5 vss dac_unit
xbit5_12 n g sw5 vss dac_unit
xbit5_13 n g sw5 vss dac_unit
xbit5_14 n g sw5 vss dac_unit
xbit5_15 n g sw5 vss dac_unit
xbit5_16 n g sw5 vss dac_unit
xbit5_17 n g sw5 vss dac_unit
xbit5_18 n g sw5 vss dac_unit
xbit5_19 n g sw5 vss dac_unit
xbit5_20 n g sw5 vss dac_unit
xbit5_21 n g sw5 vss dac_unit
xbit5_22 n g sw5 vss dac_unit
xbit5_23 n g sw5 vss dac_unit
xbit5_24 n g sw5 vss dac_unit
xbit5_25 n g sw5 vss dac_unit
xbit5_26 n g sw5 vss dac_unit
xbit5_27 n g sw5 vss dac_unit
xbit5_28 n g sw5 vss dac_unit
xbit5_29 n g sw5 vss dac_unit
xbit5_30 n g sw5 vss dac_unit
xbit5_31 n g sw5 vss dac_unit

* dummies
xdummy0 vss vss vss vss dac_unit
xdummy1 vss vss vss vss dac_unit
xdummy2 vss vss vss vss dac_unit
xdummy3 vss vss vss vss dac_unit
xdummy4 vss vss vss vss dac_unit
xdummy5 vss vss vss vss dac_unit
xdummy6 vss vss vss vss dac_unit
xdummy7 vss vss vss vss dac_unit
xdummy8 vss vss vss vss dac_unit
xdummy9 vss vss vss vss dac_unit
xdummy10 vss vss vss vss dac_unit
xdummy11 vss vss vss vss dac_unit
xdummy12 vss vss vss vss dac_unit
xdummy13 vss vss vss vss dac_unit
xdummy14 vss vss vss vss dac_unit
xdummy15 vss vss vss vss dac_unit
xdummy16 vss vss vss vss dac_unit
xdummy17 vss vss vss vss dac_unit
xdummy18 vss vss vss vss dac_unit
xdummy19 vss vss vss vss dac_unit
xdummy20 vss vss vss vss dac_unit
xdummy21 vss vss vss vss dac_unit
xdummy22 vss vss vss vss dac_unit
xdummy23 vss vss vss vss dac_unit
xdummy24 vss vss vss vss dac_unit
xdummy25 vss vss vss vss dac_unit
xdummy26 vss vss vss vss dac_unit
xdummy27 vss vss vss vss dac_unit
xdummy28 vss vss vss vss dac_unit
xdummy29 vss vss vss vss dac_unit
xdummy30 vss vss vss vss dac_unit
xdummy31 vss vss vss vss dac_unit
xdummy32 vss vss vss vss dac_unit
xdummy33 vss vss vss vss dac_unit
xdummy34 vss vss vss vss dac_unit
xdummy35 vss vss vss vss dac_unit
xdummy36 vss vss vss vss dac_unit
xdummy37 vss vss vss vss dac_unit
xdummy38 vss vss vss vss dac_unit
xdummy39 vss vss vss vss dac_unit
xdummy40 vss vss vss vss dac_unit
xdummy41 vss vss vss vss dac_unit
xdummy42 vss vss vss vss dac_unit
xdummy43 vss vss vss vss dac_unit
xdummy44 vss vss vss vss dac_unit
xdummy45 vss vss vss vss dac_unit
xdummy46 vss vss vss vss dac_unit
xdummy47 vss vss vss vss dac_unit
xdummy48 vss vss vss vss dac_unit
xdummy49 vss vss vss vss dac_unit
xdummy50 vss vss vss vss dac_unit
xdummy51 vss vss vss vss dac_unit
xdummy52 vss vss vss vss dac_unit

* sink cascode
xsink_cas s cgs n vss sg13_hv_nmos w=20u l=0.5u ng=4 ; 126 uA with the gate below 1.35 V at 150 mV vds
.ends dac_core
