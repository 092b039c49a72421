* capbank: Commuta's capacitor array, cap_mim_m3_1 units of 6.92 x 6.92 um (100 fF), drawn by
* layout/core.py as a common-centroid array with a ring of shorted dummies (dropped by LVS)
.subckt capbank TINP TINN TFBP TFBN THPP THPN GP GN VSS
* CIN: 100 units a side, gain Cin/Cfb = 100 (40 dB); top plates face the input
XCINP TINP GP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=100
XCINN TINN GN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=100
* CFB: one unit a side
XCFBP TFBP GP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFBN TFBN GN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* CHP: 10 units a side, the DC servo's capacitors
XCHPP THPP GP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=10
XCHPN THPN GN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=10
.ends capbank
