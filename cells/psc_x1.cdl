* psc_x1: pulse stretching cell, input held low in use
* NMOS1 and PMOS2 are the sensitive off-state devices, PMOS1 and NMOS2 restore the nodes.
* NMOS1 is drawn as one 0.75 um finger and PMOS2 as two 0.5 um fingers that share the X drain.
* PMOS1 is two 2 um gates in series and NMOS2 one 4.5 um gate, each across a 0.15 um channel.

.SUBCKT psc_x1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=750n l=130n ng=1
MP1A n1 A p1s1 VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP1B p1s1 A VDD VDD sg13_lv_pmos m=1 w=150n l=2u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=2
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=150n l=4.5u ng=1
.ENDS
