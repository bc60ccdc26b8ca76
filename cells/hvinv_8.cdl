.SUBCKT hvinv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN1 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN2 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN3 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN4 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN5 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN6 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MN7 Y A VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP2 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP3 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP4 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP5 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP6 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP7 Y A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
.ENDS
