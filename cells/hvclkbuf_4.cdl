.SUBCKT hvclkbuf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.95u l=0.45u ng=1 m=1
MN1 X n1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MN2 X n1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MN3 X n1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MN4 X n1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MP0 n1 A VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP1 X n1 VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP2 X n1 VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP3 X n1 VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
MP4 X n1 VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
.ENDS
