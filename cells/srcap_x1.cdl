* srcap_x1: capture latch, S high sets Q, RESET_B low clears Q and wins over S
* qn is an OAI21 of (S or fb) and RESET_B, with fb fed back through a small inverter
* and Q driven from qn by its own inverter, so the load on Q never reaches the loop.
* The PMOS stack of S and fb is narrow, so a low runt on S already pulls qn down.
* No inner net is named q, because SPICE would join it to the port Q. The 1 um NMOS of
* S and RESET_B are drawn as two 0.5 um fingers each, to fit between the pSD and NWell edges.

.SUBCKT srcap_x1 Q RESET_B S VDD VSS
*.PININFO RESET_B:I S:I Q:O VDD:B VSS:B
MNB mid fb VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MNS1 mid S VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNS2 mid S VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNR1 qn RESET_B mid VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNR2 qn RESET_B mid VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPB pb fb VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MPS qn S pb VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MPR qn RESET_B VDD VDD sg13_lv_pmos m=1 w=640n l=130n ng=1
MNF fb qn VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPF fb qn VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MNO Q qn VSS VSS sg13_lv_nmos m=1 w=550n l=130n ng=1
MPO Q qn VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
.ENDS
