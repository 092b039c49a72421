.subckt core INP INN OUTP OUTN O1P O1N FP FN NCM VDP VDN VCMI P1 P1B P2 P2B RST NBIAS PD VDD VSS
* CHOPPERS
* CHin and CHfb closed through RST, so that no capacitor keeps a differential charge at the release
XCHG P1 P2 RST P1R P1RB P2R P2RB VDD VSS chopgate
* CHin: in P1 GP's capacitor sees INN; Gm1 and Gm2 invert, so OUTP-OUTN = +(Cin/Cfb)(INP-INN).
* Its nfet gates are boosted to about VDD above the electrodes: near threshold, the gate pairs'
* R_on mismatch split the edges' glitch areas unevenly (10 kHz ripple at ss_cold)
XCHIN INN INP TINP TINN P1R P1RB P2R P2RB PD VDD VSS chop_in
* R_fb, 5.6 MOhm: the feedback charge must reach Cfb as late as the input's reaches Cin, (Rs + R_on) Cin,
* or each edge leaves an area at OUT; R_fb's own distributed capacitance adds R_fb C/2 to its delay
* (11 MOhm read 40.45 dB, 6000 um 40.05 dB at tt, +50 mV)
XRFBP OUTP OUTPR VSS sky130_fd_pr__res_high_po w=0.35 l=6000
XRFBN OUTN OUTNR VSS sky130_fd_pr__res_high_po w=0.35 l=6000
* CHfb: in P1 OUTP feeds back to GP (negative loop)
XCHFB OUTPR OUTNR TFBP TFBN P1R P1RB P2R P2RB VDD VSS chop_tg
* CHdsl, then R_hp: OUT gets +(Chp/Cfb)(VDP-VDN), so the inverting DSL closes a negative loop at
* VDP-VDN = -(Cin/Chp) voff; the capacitance that CHdsl swaps sits on the buffers' driven outputs.
* CHdsl takes CHin's phases (P1R...), so that Chp's charge starts with Cin's at both edges; all four
* switches close during RST, while the DSL holds VDP and VDN at its common mode
XCHDS VDN VDP HPY HPZ P1R P1RB P2R P2RB VDD VSS chop_tg
* R_hp, about 0.82 MOhm: Chp's charge reaches the gates with the input's delay, so the offset charges
* meet. Set on the extracted core with CHin boosted: at 0.95 MOhm Chp's charge came about 160 ns after
* Cin's at tt and 260 ns after at ss_cold, where the kit's poly is higher; 885 um splits the two
XRHPP HPY THPP VSS sky130_fd_pr__res_high_po w=0.35 l=885
XRHPN HPZ THPN VSS sky130_fd_pr__res_high_po w=0.35 l=885

* ARRAY, GATE BIAS, GM1
XCAP TINP TINN TFBP TFBN THPP THPN GP GN VSS capbank
XINB GP GN VCMI RST VDD VSS inbias
XGM1 GP GN O1P O1N FP FN NCM P1 P1B P2 P2B NBIAS PD VDD VSS gm1
.ends core
