.SUBCKT hvfill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
