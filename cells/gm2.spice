* gm2: Miller-compensated NMOS common-source pair with fixed PMOS loads and the IP's one common-mode
* loop, which senses OUT against VDD/2 and acts on Gm1's NCM
.subckt gm2 O1P O1N OUTP OUTN NCM NBIAS PD VDD VSS
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMMON-SOURCE PAIR
* O1P drives OUTN, O1N drives OUTP. About 3 uA each, gm about 50 uS: the second pole gm/C_L near
* 1.5 MHz, ten times the main loop's crossover. O1's common mode settles at their Vgs for the loads'
* current, whatever Gm1's own common-mode error
XM1 OUTN O1P VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LOADS
* 7 x the PL diode's 2 um finger, so the loads carry 7 x 0.43 uA from one NBIAS copy
XM3 OUTN PL VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XM4 OUTP PL VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XML PL PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN PL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPD PL PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MILLER CAPACITORS
* 3 pF MIM each (w = l = 38.6 um): GBW = gm1/(2 pi Cc) about 5.6 MHz, so the main loop (feedback
* factor about 1/150) crosses near 40 kHz, below the 150 kHz pole of R_fb with Cfb, with about
* 50 dB of loop gain at 200 Hz
XCC1 O1P OUTN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XCC2 O1N OUTP sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* VDD/2
* two equal long PMOS diodes, bulks on their sources, a few nA; PD opens the stack
XMR0 VT2 PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 VCM2 VCM2 VT2 VT2 sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 VSS VSS VCM2 VCM2 sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE SENSE
* OUTP and OUTN each against VCM2, wide lvt pairs on 0.43 uA tails (W=8 left the tails 42 mV at
* ss_cold with OUT's common mode 12 mV low). A rising OUT takes current from the
* VCM2 side, PCM2, whose copy into NCM then falls: Gm1's sinks let O1 rise and Gm2 pulls OUT down.
* The Miller capacitors close this loop with a feedback factor of 1, so it must cross below NCM's
* pole and Gm2's second pole: 520 kOhm in each source (gm R near 3) and a 7/6 copy into a diode
* that Gm1 copies once a side keep it near 4 uS from OUT to FP and FN
XMF1 PCX OUTP CD1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMF2 PCM2 VCM2 CD2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMF3 PCX OUTN CD3 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMF4 PCM2 VCM2 CD4 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRF1 CD1 CF1 VSS sky130_fd_pr__res_high_po w=0.35 l=560
XRF2 CD2 CF1 VSS sky130_fd_pr__res_high_po w=0.35 l=560
XRF3 CD3 CF2 VSS sky130_fd_pr__res_high_po w=0.35 l=560
XRF4 CD4 CF2 VSS sky130_fd_pr__res_high_po w=0.35 l=560
XMF5 CF1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6 CF2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 PCM2 PCM2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMF7PD PCM2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the OUT side drains into a copy of XMF7, so both halves of each pair see the same Vds
XMF8 PCX PCX VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMF9 NCM PCM2 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06

* COMMON-MODE INTEGRATOR
* Within 4 uS every 0.1 uA of mismatch at FP/FN would hold OUT 25 mV off (120 mV per sigma at
* ss_cold), so the same pairs also drive an integrator: a copy of each diode at about 1/6, the VCM2
* side turned round in an NMOS mirror, charges CI with the difference of the two sides, and XMI takes
* current from NCM by it. Its zero lies a decade below the loop's crossover. The copies are long, so
* that their mismatch holds OUT about 10 mV off at 1 sigma (single W=2 L=1 fingers: 23 mV)
XMA VI PCX VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMAC NB PCM2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB VI NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI VI VSS sky130_fd_pr__cap_mim_m3_1 w=89 l=89
* about 0.5 uA over 200 kOhm, so its transconductance stays near 4 uS. An lvt NMOS keeps VI within
* about 0.6 V of its power-down level: CI slews at 9 mV/us at most, and a PMOS here, VI 1.4 V below
* VDD at ss_cold, held the wake-up 50 us longer
XMI NCM VI SI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRI SI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
XMIPD VI PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gm2
