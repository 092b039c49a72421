* chop_in: the input chopper CHin, a chop_tg quad whose nfet gates are boosted to about VDD above
* the electrodes' level, so the on-resistance no longer hangs on the threshold.
* P1 (P1 high, P1B low): A-Y and B-Z conduct.  P2: A-Z and B-Y conduct.  PD high keeps every boost
* capacitor's bottom plate low, so each boosted line starts from a clean rising edge at wake-up.
*
* Each line (G1, G2 for the main nfets, G1D, G2D for their dummies) is the top plate of a 400 fF MIM
* whose bottom plate a NOR of the phase and PD drives from 0 to VDD. While a line is low it is pulled
* to A (G1D, G2D to B) by a restore nfet gated by its complementary line, so it rests at Vgs = 0 and
* rises to about 0.85 VDD above the input (its own load is 60-70 fF drawn). A high line sits up to
* 2.7 V above VSS; drawn, no device has more than 1.83 V between gate, drain and source at ff, 1.98 V
* (chop_in_vmax.sp). Restoring both main lines to A makes the two gate pairs see the same Vgs:
* dRon = Ron1 + Ron2 - Ron3 - Ron4 keeps no term in the electrode offset.
*
* Sizes: at ss_cold a W=2 nfet with 1.43 V of Vgs passes 0.81 V at about 0.5 kOhm and moves 0.1 %
* per mV of Vt, so sigma(Ron) is about 3 Ohm (the W=8 nfet at VDD: 13.5 kOhm, 2.4 % per mV). The
* pfets (W=1, half the nfet's width as before) keep it a transmission gate at the fast corners and
* add little capacitance to Y and Z. Every MOSFET carries ad/as = 0.29*W um^2, pd/ps = 2*(W+0.29) um.

.subckt chop_in A B Y Z P1 P1B P2 P2B PD VDD VSS

* ---- phase 1: A-Y, B-Z ----
XMN1 A G1 Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 A P1B Y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 B G1 Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 B P1B Z VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- phase 2: A-Z, B-Y ----
XMN3 A G2 Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 A P2B Z VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 B G2 Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 B P2B Y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- dummies on Y and Z: half size, on the complementary boosted lines ----
XDN1Y Y G1D Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1Y Y P1 Y VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN2Y Y G2D Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2Y Y P2 Y VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN1Z Z G1D Z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1Z Z P1 Z VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN2Z Z G2D Z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2Z Z P2 Z VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- boost capacitors: about 400 fF against the line's own 60-70 fF (devices and rails, extracted) ----
XCB1 G1 K1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCB1D G1D K1D sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCB2 G2 K2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCB2D G2D K2D sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---- restore: a low line rests on the input; L=0.5 keeps the high line's leak to a few pA at ff_hot
XR1 G1 G1D A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 G2 G2D A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1D G1D G1 B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2D G2D G2 B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- start: in PD each line is led to A (G1D, G2D to B) through an nfet on PD under a cascode on VDD,
* so a floating line does not wake at whatever leakage left it; the cascode keeps either device
* within VDD when the line is boosted
XS1C G1 VDD S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 S1 PD A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2C G2 VDD S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 S2 PD A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1DC G1D VDD S1D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1D S1D PD B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2DC G2D VDD S2D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2D S2D PD B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bottom-plate drive: K1 = NOR(P1B, PD, K1D), K1D = NOR(P1, PD, K1), the same for phase 2 ----
* Each line's pair is cross-coupled, so a dummy line rises only after its main line has fallen and
* the other way round. Without it both lines of a phase were high for a few ns at each edge: the
* restore nfet of the rising line, still gated on, clamped it to B and pushed its boost charge
* through the main nfet still on, 4.6 fC into one side at tt.
* series pfets W=2 L=0.25 swing 0.5 pF of plate in about 20 ns at ss_cold; L=0.25 for the leakage in PD
XK1A NK1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1B MK1 K1D NK1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1C K1 P1B MK1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1D K1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1E K1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1F K1 K1D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3A NK3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3B MK3 K1 NK3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3C K1D P1 MK3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3D K1D P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3E K1D PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3F K1D K1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2A NK2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2B MK2 K2D NK2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2C K2 P2B MK2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2D K2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2E K2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2F K2 K2D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4A NK4 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4B MK4 K2 NK4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4C K2D P2 MK4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4D K2D P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4E K2D PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4F K2D K2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends chop_in
