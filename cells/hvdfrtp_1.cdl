.SUBCKT hvdfrtp_1 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
* clock inverters
MN0 ckb CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP0 ckb CLK VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN1 ck ckb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP1 ck ckb VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* master: input gate open while CLK is low, feedback gate open while CLK is high
MN2 D ckb ma VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP2 D ck ma VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN3 ma ck mf VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP3 ma ckb mf VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN4 mf mb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP4 mf mb VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN5 mx ma VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MN6 mb RESET_B mx VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP5 mb ma VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MP6 mb RESET_B VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* slave: input gate open while CLK is high, feedback gate open while CLK is low
MN7 mb ck sa VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP7 mb ckb sa VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN8 sa ckb sf VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP8 sa ck sf VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN9 sf RESET_B sx VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MN10 sx s2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP9 sf s2 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MP10 sf RESET_B VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN11 s2 sa VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP11 s2 sa VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* output
MN12 Q sa VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1 m=1
MP12 Q sa VDD VDD sg13_hv_pmos w=2.6u l=0.45u ng=1 m=1
.ENDS
