.SUBCKT hvfill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
