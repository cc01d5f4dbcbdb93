.SUBCKT psc_x1 X A VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=6u l=130n ng=8
.ENDS
