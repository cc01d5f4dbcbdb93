.SUBCKT spare_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
