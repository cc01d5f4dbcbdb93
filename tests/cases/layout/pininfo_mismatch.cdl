.SUBCKT psc_x1 X A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
