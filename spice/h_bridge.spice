.subckt h_bridge stim rev park lift run s keep we ce vddh vss

* input complements
xistim stim stim_b vddh vss h_bridge_inv
xirev rev rev_b vddh vss h_bridge_inv
xipark park park_b vddh vss h_bridge_inv
xsr stim_b rev_b stim_or_rev vddh vss h_bridge_nand2
xdis lift run dis_req vddh vss h_bridge_nand2

* request skew
* stim and rev reach the bottom request late so that the park hold is set first when stim falls as park rises
xdstim stim_b stim_late_b vddh vss h_bridge_delay
xdrev rev_b rev_late_b vddh vss h_bridge_delay
* park reaches the keep request late so that the keep hold is set first when park falls as stim rises
xdpark park_b park_late_b vddh vss h_bridge_delay

* we top
xtwe run rev bpd_we dnd_we top_we_b vddh vss h_bridge_nand4
xtwe1 top_we_b top_we_m vddh vss h_bridge_inv wn=0.6u wp=1.2u ; taper to the gate driver
xtwe2 top_we_m tp_we vddh vss h_bridge_inv wn=2u wp=4u ng=2 ; about 1 ns edge on 40u pmos

* we bottom
xhwe park bn_we kn_b hold_we_b vddh vss h_bridge_nand3
xrwe stim_late_b hold_we_b breq_we vddh vss h_bridge_nand2
xbwe run breq_we tpd_we dnd_we bot_we_b vddh vss h_bridge_nand4
xbwe1 bot_we_b bn_we vddh vss h_bridge_inv wn=3u wp=6u ng=2 ; about 1 ns edge on 60u gate
xbwe2 bn_we bp_we vddh vss h_bridge_inv wn=3u wp=6u ng=2 ; about 1 ns edge on 60u gate

* we discharge
xdwe dis_req tpd_we bpd_we dis_we_b vddh vss h_bridge_nand3
xdwe1 dis_we_b dn_we vddh vss h_bridge_inv
xdwe2 dn_we dn_we_b vddh vss h_bridge_inv

* we status delays
xstwe tp_we tpd_we vddh vss h_bridge_delay
xsbwe bp_we bpd_we vddh vss h_bridge_delay
xsdwe dn_we_b dnd_we vddh vss h_bridge_delay

* ce top
xtce run stim bpd_ce dnd_ce top_ce_b vddh vss h_bridge_nand4
xtce1 top_ce_b top_ce_m vddh vss h_bridge_inv wn=0.6u wp=1.2u ; taper to the gate driver
xtce2 top_ce_m tp_ce vddh vss h_bridge_inv wn=2u wp=4u ng=2 ; about 1 ns edge on 40u pmos

* ce bottom
xhce park bn_ce kn_b hold_ce_b vddh vss h_bridge_nand3
xrce rev_late_b hold_ce_b breq_ce vddh vss h_bridge_nand2
xbce run breq_ce tpd_ce dnd_ce bot_ce_b vddh vss h_bridge_nand4
xbce1 bot_ce_b bn_ce vddh vss h_bridge_inv wn=3u wp=6u ng=2 ; about 1 ns edge on 60u gate
xbce2 bn_ce bp_ce vddh vss h_bridge_inv wn=3u wp=6u ng=2 ; about 1 ns edge on 60u gate

* ce discharge
xdce dis_req tpd_ce bpd_ce dis_ce_b vddh vss h_bridge_nand3
xdce1 dis_ce_b dn_ce vddh vss h_bridge_inv
xdce2 dn_ce dn_ce_b vddh vss h_bridge_inv

* ce status delays
xstce tp_ce tpd_ce vddh vss h_bridge_delay
xsbce bp_ce bpd_ce vddh vss h_bridge_delay
xsdce dn_ce_b dnd_ce vddh vss h_bridge_delay

* keep gate
* keep holds after park falls until a bottom p gate is low. this stops s from floating during the handover
xhk kn stim_or_rev bp_we bp_ce hold_keep_b vddh vss h_bridge_nand4
xrk park_late_b hold_keep_b keep_req vddh vss h_bridge_nand2
xkk run keep_req keep_on_b vddh vss h_bridge_nand2
xkk1 keep_on_b kn vddh vss h_bridge_inv wn=1.5u wp=3u ; about 1 ns edge on 20u gate
xkk2 kn kn_b vddh vss h_bridge_inv

* switches
xmtwe we tp_we vddh vddh sg13_hv_pmos w=40u l=0.45u ng=8 ; 21 mv at 126 ua, 3.0 v
xmtce ce tp_ce vddh vddh sg13_hv_pmos w=40u l=0.45u ng=8 ; 21 mv at 126 ua, 3.0 v
* the bottom switch is a transmission gate because the nmos alone has almost no overdrive with s at 2 v and vddh at 3.0 v
xmbnwe we bn_we s vss sg13_hv_nmos w=60u l=0.45u ng=10 ; carries s below 1.5 v
xmbpwe we bp_we s vddh sg13_hv_pmos w=60u l=0.45u ng=10 ; 26 mv with nmos at s of 2 v
xmbnce ce bn_ce s vss sg13_hv_nmos w=60u l=0.45u ng=10 ; carries s below 1.5 v
xmbpce ce bp_ce s vddh sg13_hv_pmos w=60u l=0.45u ng=10 ; 26 mv with nmos at s of 2 v
xmdwe we dn_we vss vss sg13_hv_nmos w=2u l=0.45u ng=2 ; small against the 10k load
xmdce ce dn_ce vss vss sg13_hv_nmos w=2u l=0.45u ng=2 ; small against the 10k load
xmkeep s kn keep vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 17 mv at 126 ua, 3.0 v

.ends h_bridge

.subckt h_bridge_inv a y vddh vss wn=0.5u wp=1u ng=1
xmp y a vddh vddh sg13_hv_pmos w={wp} l=0.45u ng={ng} ; set per load
xmn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng={ng} ; set per load
.ends h_bridge_inv

.subckt h_bridge_nand2 a b y vddh vss
xmpa y a vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmpb y b vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmna y a mid vss sg13_hv_nmos w=1u l=0.45u ; two in series
xmnb mid b vss vss sg13_hv_nmos w=1u l=0.45u ; two in series
.ends h_bridge_nand2

.subckt h_bridge_nand3 a b c y vddh vss
xmpa y a vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmpb y b vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmpc y c vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmna y a mid1 vss sg13_hv_nmos w=1.5u l=0.45u ; three in series
xmnb mid1 b mid2 vss sg13_hv_nmos w=1.5u l=0.45u ; three in series
xmnc mid2 c vss vss sg13_hv_nmos w=1.5u l=0.45u ; three in series
.ends h_bridge_nand3

.subckt h_bridge_nand4 a b c d y vddh vss
xmpa y a vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmpb y b vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmpc y c vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmpd y d vddh vddh sg13_hv_pmos w=1u l=0.45u ; minimum logic
xmna y a mid1 vss sg13_hv_nmos w=2u l=0.45u ; four in series
xmnb mid1 b mid2 vss sg13_hv_nmos w=2u l=0.45u ; four in series
xmnc mid2 c mid3 vss sg13_hv_nmos w=2u l=0.45u ; four in series
xmnd mid3 d vss vss sg13_hv_nmos w=2u l=0.45u ; four in series
.ends h_bridge_nand4

.subckt h_bridge_delay a y vddh vss
xmp1 mid a vddh vddh sg13_hv_pmos w=1u l=3u ; long l sets the 3 ns gap
xmn1 mid a vss vss sg13_hv_nmos w=0.5u l=3u ; long l sets the 3 ns gap
xmp2 y mid vddh vddh sg13_hv_pmos w=1u l=3u ; long l sets the 3 ns gap
xmn2 y mid vss vss sg13_hv_nmos w=0.5u l=3u ; long l sets the 3 ns gap
.ends h_bridge_delay
