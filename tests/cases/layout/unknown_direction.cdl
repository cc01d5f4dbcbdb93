.SUBCKT psc_x1 X A VDD VSS
*.PININFO A:I X:Q VDD:B VSS:B
.ENDS
