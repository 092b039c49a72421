* schematic of a small core for the matching tests
.subckt amp INP INN OUT VDD VSS
XP1 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4
XN1 OUT INN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XN2 OUT INN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1
XR1 TAIL R1 VSS sky130_fd_pr__res_high_po w=1.41 l=100
XR2 R1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=300
.ends amp
.subckt core INP INN OUT VDD VSS
XA INP INN MID VDD VSS amp
XC1 MID OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
XRF OUT MID VSS sky130_fd_pr__res_high_po w=0.35 l=2k
.ends core
