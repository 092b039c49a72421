* a core with Gm1 inside, as the schematic has it
.subckt gm1 GP GN O1P O1N FP FN NCM P1 P1B P2 P2B NBIAS PD VDD VSS
XMP1 FP GP TAIL VDD sky130_fd_pr__pfet_01v8 W=900 L=1.25 nf=90
XC1 FP P1 XP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XD1 YP P1B ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1
.ends gm1
.subckt core O1P O1N FP FN NCM VDD VSS
XGM1 GP GN O1P O1N FP FN NCM P1 P1B P2 P2B NBIAS PD VDD VSS gm1
.ends core
.subckt gm2 O1P O1N OUTP OUTN NCM NBIAS PD VDD VSS
XM2 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1
.ends gm2
