.SUBCKT hvinv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN1 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
.ENDS
