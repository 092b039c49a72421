* test input for meas.netlist.chin_hold: the same core with CHin as an instance (xchin.*)
.subckt quad A B Y Z VSS
XMN1 A G1 Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN2 B G1 Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN3 A G2 Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN4 B G2 Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XD1 Y G1D Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD2 Y G2D Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR2 G2 G2D A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XR1D G1D G1 B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends quad
.subckt core INP INN TP TN VSS
XCHIN INN INP TP TN VSS quad
.ends core
