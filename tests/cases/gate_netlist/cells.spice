* port lines of a few cells as in the kit's sg13g2_stdcell.spice, with their devices cut down to the
* gate connections that the tests read, and one cell of its own whose input reaches a drain
.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
XN0 net1 A_N VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP0 net1 A_N VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XN1 Y net1 net2 VSS sg13_lv_nmos w=740.00n l=130.00n
XN2 net2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Q Db VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XN0 net1 net1 VSS VSS sg13_lv_nmos w=300n l=130.00n
XP1 L_HI net1 VDD VDD sg13_lv_pmos w=1.155u l=130.00n
.ends
.subckt pass_gate_1 Z A EN VDD VSS
XN0 Z EN A VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
