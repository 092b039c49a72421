* core: the drawn core of Commuta (not drawn yet): CHin, CHfb, CHdsl, R_hp, the capacitor array,
* the gate bias and Gm1 with its output chopper.
* Chopper orientation (all three choppers and CHout switch on the same phases):
*   CHin  A=INN B=INP -> Cin top plates TINP (to GP) / TINN (to GN): in P1 GP's capacitor sees INN.
*         With Gm1+Gm2 inverting from GP to OUTP-OUTN this gives OUTP-OUTN = +(Cin/Cfb)(INP-INN).
*   CHfb  A=OUTP B=OUTN -> Cfb top plates: in P1 OUTP feeds back to GP (negative feedback).
*   CHdsl A=VDN B=VDP -> R_hp -> Chp top plates: OUT gets +(Chp/Cfb)(VDP-VDN), so the
*         inverting DSL integrator closes a negative loop and settles at VDP-VDN = -(Cin/Chp) voff.
*         R_hp lies between CHdsl and the Chp plates, so the capacitance that CHdsl swaps at each edge
*         sits on the buffers' driven outputs, not on the plates (gate spike 5.4 -> 4.3 mV at tt, +50 mV).
* R_hp, 0.95 MOhm a side (high_po 0.35 um x 1020 um): Chp's charge reaches the gates with the source's
* time constant ((Rs + R_on) Cin, about 1.0 us at tt), the DSL buffer's output resistance (about
* 0.05 MOhm) included, so the offset-cancelling charges meet (design-review R4). With 1.1 MOhm the gate
* spike at +50 mV was 12 mV at tt; with 0.95 MOhm, 5.8 mV (hand runs of the chain deck).
* R_fb, 11 MOhm a side (high_po 0.35 um x 11850 um), in series with CHfb: for the same reason the
* feedback charge (Cfb) must arrive with the input's time constant (R_fb Cfb = 1.1 us). Without it every
* chopper edge puts a spike of about 2 vout Cfb/Ctot on the gates and OUT spikes by about twice the
* signal, and the source's divider is not cancelled: hand runs of the chain deck at tt, voff = 0, gave
* 39.60 dB without R_fb and 40.18 dB with it (doc/failures.md 4). Its noise, 4kT R_fb, is divided by
* Cin/Cfb at the input: 4 nV/rtHz.
* During RST, chopgate closes all four switches of CHin and CHfb (no capacitor keeps a differential
* charge at the release; the gate reset opens first, then chopping resumes).
* Ports: INP INN OUTP OUTN O1P O1N FP FN VDP VDN VCMI P1 P1B P2 P2B RST NBIAS PD VDD VSS
.subckt core INP INN OUTP OUTN O1P O1N FP FN VDP VDN VCMI P1 P1B P2 P2B RST NBIAS PD VDD VSS
XCHG P1 P2 RST P1R P1RB P2R P2RB VDD VSS chopgate
XCHIN INN INP TINP TINN P1R P1RB P2R P2RB VDD VSS chop_tg
XRFBP OUTP OUTPR VSS sky130_fd_pr__res_high_po w=0.35 l=11850
XRFBN OUTN OUTNR VSS sky130_fd_pr__res_high_po w=0.35 l=11850
XCHFB OUTPR OUTNR TFBP TFBN P1R P1RB P2R P2RB VDD VSS chop_tg
XCHDS VDN VDP HPY HPZ P1 P1B P2 P2B VDD VSS chop_tg
XRHPP HPY THPP VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XRHPN HPZ THPN VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XCAP TINP TINN TFBP TFBN THPP THPN GP GN VSS capbank
XINB GP GN VCMI RST VDD VSS inbias
XGM1 GP GN O1P O1N FP FN P1 P1B P2 P2B NBIAS PD VDD VSS gm1
.ends core
