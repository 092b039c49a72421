* a core with Gm1 inside, as the schematic has it
.subckt gm1 O1P O1N VDD VSS
XMF1 PCM O1P CF1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2
XMF3 PCM O1N CF2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2
XMC1 O1P VCN XP VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=8
.ends gm1
.subckt core O1P O1N VDD VSS
XGM1 O1P O1N VDD VSS gm1
.ends core
