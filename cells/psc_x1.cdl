* psc_x1: pulse stretching cell, input held low in use
* NMOS1 and PMOS2 are the sensitive off-state devices, PMOS1 and NMOS2 restore the nodes.
* NMOS1 is drawn as eight 0.75 um fingers, PMOS2 as five 1.2 um fingers,
* PMOS1 and NMOS2 each as one gate along x.

.SUBCKT psc_x1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=6u l=130n ng=8
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=150n l=1u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=6u l=130n ng=5
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=150n l=6u ng=1
.ENDS
