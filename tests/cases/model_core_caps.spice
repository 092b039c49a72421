* a core cut down to its capacitor array: units in a bank, wiring as C elements in the core
.subckt core INP INN GP GN VSS
XBANK tinp tinn tfbp tfbn thpp thpn GP GN VSS bank
CW1 tinp GP 20f
CW2 GN tinn 20f
CW3 tinn GP 4f
CW4 tinp gn 4f
CW5 tfbp gp 3f
CW6 gn tfbn 3f
.ends core
.subckt bank TINP TINN TFBP TFBN THPP THPN GP GN VSS
XC1 TINP GP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 TINP GP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TINP GP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 TINN GN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 TINN GN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 TINN GN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XF1 TFBP GP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XF2 TFBN GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XH1 THPP GP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XH2 THPN GN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bank
