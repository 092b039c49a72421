* test input for meas.netlist.chin_hold: a flat core as an extraction names CHin's lines (xchin_*)
.subckt core INP INN TP TN VSS
X1 INN xchin_g1 TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 INP xchin_g1 TN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 INN xchin_g2 TN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 INP xchin_g2 TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 TP xchin_g1d TP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 TP xchin_g2d TP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 xchin_g2 xchin_g2d INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X8 xchin_g1d xchin_g1 INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends core
