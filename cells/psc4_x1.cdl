* psc4_x1: four pulse stretching cells with one input and one output, input held low in use
* Each PSC is psc_x1's circuit with its own Inverter 1 node. NMOS1 is one 0.75 um finger and
* PMOS2 two 0.5 um fingers on one X drain, PMOS1 two 2 um gates in series and NMOS2 one 4.5 um
* gate, each across a 0.15 um channel. The Inverter 1 node of the first PSC is n1.

.SUBCKT psc4_x1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=750n l=130n ng=1
MP1A n1 A p1s1 VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP1B p1s1 A VDD VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=2
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=150n l=4.5u ng=1
MN1_2 n1_2 A VSS VSS sg13_lv_nmos m=1 w=750n l=130n ng=1
MP1A_2 n1_2 A p1s1_2 VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP1B_2 p1s1_2 A VDD VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP2_2 X n1_2 VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=2
MN2_2 X n1_2 VSS VSS sg13_lv_nmos m=1 w=150n l=4.5u ng=1
MN1_3 n1_3 A VSS VSS sg13_lv_nmos m=1 w=750n l=130n ng=1
MP1A_3 n1_3 A p1s1_3 VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP1B_3 p1s1_3 A VDD VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP2_3 X n1_3 VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=2
MN2_3 X n1_3 VSS VSS sg13_lv_nmos m=1 w=150n l=4.5u ng=1
MN1_4 n1_4 A VSS VSS sg13_lv_nmos m=1 w=750n l=130n ng=1
MP1A_4 n1_4 A p1s1_4 VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP1B_4 p1s1_4 A VDD VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP2_4 X n1_4 VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=2
MN2_4 X n1_4 VSS VSS sg13_lv_nmos m=1 w=150n l=4.5u ng=1
.ENDS
