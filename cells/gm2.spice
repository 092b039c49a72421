* gm2: Commuta's output stage. Miller-compensated NMOS common-source pair with PMOS loads and
* common-mode feedback (CMFB2) to VDD/2; drives 5 pF per output plus CHfb, CHsns and the DSL.
* Its input common mode is Gm1's output, held by CMFB1 at the gate voltage of a replica of XM1/XM2
* at the same current density, so each side carries about 3 uA at every corner.
* Sign: O1P drives OUTN, O1N drives OUTP (inverting).
* Budget (tt): 2 x 3 uA + CMFB2 1 uA.
* Ports: O1P O1N OUTP OUTN NBIAS PD VDD VSS
.subckt gm2 O1P O1N OUTP OUTN NBIAS PD VDD VSS
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- common-source devices: W=3 L=1, about 3 uA (6 x the CMFB1 replica W=0.5 L=1 at 0.5 uA, plus
* CMFB1's residual error of about 40 mV);
* gm about 50 uS: the second pole gm2/C_L near 1.5 MHz, ten times the main loop's crossover
XM1 OUTN O1P VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- PMOS loads, 9 x CMFB2's diode (W=18 L=1): range up to about 7 uA against 3 uA nominal; L=1
* keeps PCM2's pole high for the CM loop. Fingers of 2 um as in the diode, so the ratio holds: with
* 6 um fingers OUT's common mode sat 55 mV below VCM2 at ss_cold
XM3 OUTN PCM2 VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=1 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM4 OUTP PCM2 VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=1 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- Miller capacitors, 3 pF MIM each (w = l = 38.6 um): GBW = gm1/(2 pi Cc) about 5.6 MHz, so the
* main loop (feedback factor about 1/150) crosses near 40 kHz, below the 150 kHz pole of the feedback
* resistor R_fb with Cfb, with about 50 dB of loop gain at 200 Hz
XCC1 O1P OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XCC2 O1N OUTP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* ---- VDD/2 for CMFB2: two equal long PMOS diodes, bulks on their sources, a few nA; PD opens it
XMR0 VT2 PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 VCM2 VCM2 VT2 VT2 sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 VSS VSS VCM2 VCM2 sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- CMFB2: OUTP and OUTN each against VCM2 (0.5 uA tails); the VCM2 side feeds the PMOS diode,
* so a rising output common mode lowers the load current (negative loop). lvt pairs in weak
* inversion: with W=2 L=1 nfet_01v8 the tails kept 48 mV at ss_cold (design-review R17)
XMF1 PCX OUTP CF1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMF2 PCM2 VCM2 CF1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMF3 PCX OUTN CF2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMF4 PCM2 VCM2 CF2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMF5 CF1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6 CF2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 PCM2 PCM2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF7PD PCM2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the OUT side drains into a copy of XMF7, so both halves of each pair see the same Vds
XMF8 PCX PCX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gm2
