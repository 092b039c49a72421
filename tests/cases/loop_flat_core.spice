* a flat core as an extraction gives it: CMFB1's sensing pair in fingers, a cascode on O1P, wiring
.subckt core O1P O1N VDD VSS
X0 xgm1_pcm O1P xgm1_cf1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X1 xgm1_cf1 O1P xgm1_pcm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X2 xgm1_pcm O1N xgm1_cf2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X3 xgm1_cf2 O1N xgm1_pcm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X4 O1P xgm1_vcn xgm1_xp VSS sky130_fd_pr__nfet_01v8 w=8 l=8
X5 xgm1_pcx xgm1_vref1 xgm1_cf1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
C0 O1P VSS 2f
.ends core
