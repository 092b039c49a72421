* core, extracted by hand for the matching tests: the pfet in four fingers (two with drain and
* source exchanged), the two nfets merged, the resistor chain in three equal pieces through unnamed
* nets, the MIM in three units and a shorted dummy, R_fb reversed, wiring capacitance
.subckt core INP INN OUT VDD VSS
X0 xa_tail INP mid VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X1 mid INP xa_tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X2 xa_tail INP mid VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X3 mid INP xa_tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X4 mid INN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X5 xa_tail net_1 VSS sky130_fd_pr__res_high_po_1p41 l=133.33
X6 net_2 net_1 VSS sky130_fd_pr__res_high_po_1p41 l=133.33
X7 net_2 VDD VSS sky130_fd_pr__res_high_po_1p41 l=133.34
X8 mid OUT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 mid OUT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 mid OUT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 mid OUT VSS sky130_fd_pr__res_high_po_0p35 l=2k
C0 mid VSS 1.5f
C1 OUT xa_tail 0.2f
.ends core
