* a flat core as an extraction gives it, with Gm1's devices found by their nets, and a gm2
.subckt core INP INN O1P O1N FP FN NCM P1 PD VDD VSS
X0 xgm1_tail gn FN VDD sky130_fd_pr__pfet_01v8 w=10 l=1.25
X1 FP P1 xgm1_xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16
X3 NCM NCM xgm1_sqc VSS sky130_fd_pr__nfet_01v8 w=4 l=16
X4 TINP P1 INN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 xinb_mp GP xinb_mp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2
X6 xgm1_pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R0 xgm1_sqc VSS 60k
.ends core
.subckt gm2 O1P O1N OUTP OUTN NCM NBIAS PD VDD VSS
XM1 OUTN O1P VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1
XMF7PD PCM2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1
XCC1 O1P OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
.ends gm2
