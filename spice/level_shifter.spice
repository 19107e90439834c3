.subckt level_shifter in out out_b ok vddh vddl vss

* input complement
xinv in_b in vddl vss sg13g2_inv_1

* latch
* the ok switch sits above the input device so that the input keeps its full vgs
xmn_enable node_a ok set_mid vss sg13_hv_nmos w=8u l=0.45u ng=2
xmn_set set_mid in vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xmn_reset node_b in_b vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xmp_a node_a node_b vddh vddh sg13_hv_pmos w=0.4u l=2u ng=1
xmp_b node_b node_a vddh vddh sg13_hv_pmos w=0.3u l=2u ng=1
xmn_hold node_b node_a vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* safe state while ok is low
xmp_force node_a ok vddh vddh sg13_hv_pmos w=0.5u l=0.45u ng=1

* out path
xmp_a_inv out_pre node_a vddh vddh sg13_hv_pmos w=0.6u l=0.45u ng=1
xmn_a_inv out_pre node_a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp_gate_pre out_gate out_pre vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xmp_gate_ok out_gate ok vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xmn_gate_pre out_gate out_pre gate_mid vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn_gate_ok gate_mid ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp_out out out_gate vddh vddh sg13_hv_pmos w=6u l=0.45u ng=4
xmn_out out out_gate vss vss sg13_hv_nmos w=3u l=0.45u ng=2

* out_b path
xmp_outb_b out_b node_b vddh vddh sg13_hv_pmos w=2u l=0.45u ng=2
xmp_outb_ok out_b ok vddh vddh sg13_hv_pmos w=2u l=0.45u ng=2
xmn_outb_b out_b node_b outb_mid vss sg13_hv_nmos w=2u l=0.45u ng=2
xmn_outb_ok outb_mid ok vss vss sg13_hv_nmos w=2u l=0.45u ng=2

.ends
