* setflt_s_x1: SET-width filter, X is A and A delayed through two stages of L 0.19 um
* Each stage is two inverters. The nand puts the D transistor next to VSS and the
* A transistor next to the output, so a falling A cuts the output within one gate delay.

.SUBCKT setflt_s_x1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 d1 A VSS VSS sg13_lv_nmos m=1 w=150n l=190n ng=1
MP1 d1 A VDD VDD sg13_lv_pmos m=1 w=360n l=190n ng=1
MN2 d2 d1 VSS VSS sg13_lv_nmos m=1 w=150n l=190n ng=1
MP2 d2 d1 VDD VDD sg13_lv_pmos m=1 w=360n l=190n ng=1
MN3 d3 d2 VSS VSS sg13_lv_nmos m=1 w=150n l=190n ng=1
MP3 d3 d2 VDD VDD sg13_lv_pmos m=1 w=360n l=190n ng=1
MN4 d4 d3 VSS VSS sg13_lv_nmos m=1 w=150n l=190n ng=1
MP4 d4 d3 VDD VDD sg13_lv_pmos m=1 w=360n l=190n ng=1
MND mid d4 VSS VSS sg13_lv_nmos m=1 w=640n l=130n ng=1
MNA nand A mid VSS sg13_lv_nmos m=1 w=640n l=130n ng=1
MPD nand d4 VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MPA nand A VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MNO X nand VSS VSS sg13_lv_nmos m=1 w=550n l=130n ng=1
MPO X nand VDD VDD sg13_lv_pmos m=1 w=500n l=130n ng=1
.ENDS
