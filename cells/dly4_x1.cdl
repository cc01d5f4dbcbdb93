* dly4_x1: long-L delay buffer, nominal 1.0 ns at typical
* A small input inverter drives a narrow long-L inverter, which charges the long-L PMOS gate
* of the stage after it. That stage pulls down through a short NMOS, which leaks less than a
* long one. The output inverter drives like sg13g2_buf_1.

.SUBCKT dly4_x1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=200n l=130n ng=1
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN1 net2 net1 VSS VSS sg13_lv_nmos m=1 w=150n l=1.05u ng=1
MP1 net2 net1 VDD VDD sg13_lv_pmos m=1 w=560n l=850n ng=1
MN2 net3 net2 VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP2 net3 net2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=850n ng=1
MN3 X net3 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP3 X net3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
