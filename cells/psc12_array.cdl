* psc12_array: three psc4_x1 rows sharing one input and one output, input held low in use

.SUBCKT psc12_array X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
Xrow0 X A VDD VSS psc4_x1
Xrow1 X A VDD VSS psc4_x1
Xrow2 X A VDD VSS psc4_x1
.ENDS
