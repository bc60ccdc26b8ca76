.SUBCKT hvtap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
