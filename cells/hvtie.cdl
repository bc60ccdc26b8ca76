.SUBCKT hvtie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MP0 HI LO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ENDS
