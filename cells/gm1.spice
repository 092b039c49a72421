* gm1: Commuta's first stage. Folded cascode with a large pfet_01v8 input pair in weak inversion
* (gates GP/GN at VCMI, about 0.35 V), NMOS fold sinks, and the output chopper CHout placed at both
* cascode nodes (between the fold nodes FP/FN and the NMOS cascodes, and between the PMOS top sources
* and the PMOS cascodes), so that the pair and every current source are chopped: their offset and
* 1/f noise leave as a 10 kHz ripple that the ripple-reduction loop (rrl) cancels at FP/FN.
* CMFB1 holds the output common mode O1P/O1N at VREF1 (through part of the fold sinks), the gate voltage of a replica of Gm2's input
* device at Gm2's current density, so Gm2's current follows the bias, not the process.
* Sign: GP up -> less pair current into FP -> O1P down (phase P1); Gm2 inverts again.
* Budget (tt): tail 12 uA, top sources 2 x 2 uA, local references 2.5 uA, CMFB1 about 1.5 uA.
* Ports: GP GN O1P O1N FP FN P1 P1B P2 P2B NBIAS PD VDD VSS
.subckt gm1 GP GN O1P O1N FP FN P1 P1B P2 P2B NBIAS PD VDD VSS
* ---- PD complement (full-swing logic from the top level's inverters)
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- local PMOS reference: 1 uA from one NBIAS unit into a W=8 L=2 PMOS diode
XMB1 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMB2PD PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- tail: 15 x the reference (W=120 L=2), about 12 uA at its low Vsd; 6 uA a side gives gm1 about
* 100 uS (gm/Id about 17
* for this pfet_01v8 near weak inversion: it does not reach the ideal 1/(n Ut))
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=2 nf=15 ad=34.8 as=34.8 pd=248.7 ps=248.7

* ---- input pair: W*L = 500 um^2 each (1/f noise and offset, sigma Vos about 0.3 mV); W/L = 320 for
* weak inversion at 6 uA
XMP1 FP GP TAIL VDD sky130_fd_pr__pfet_01v8 W=400 L=1.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
XMP2 FN GN TAIL VDD sky130_fd_pr__pfet_01v8 W=400 L=1.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* ---- fold sinks: 6 NBIAS units each (W=12 L=4, fixed) plus a part that CMFB1 sets (W=6 L=4 on NCM,
* about 2.5 uA at tt, range 0-5 uA): the PMOS tail and top sources come from one PMOS reference, so the
* loop only has to absorb the NMOS/PMOS ratio error and the Vds differences of the mirrors
XMS1 FP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMS2 FN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMS3 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMS4 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* ---- CHout, NMOS half: P1 straight (FP->XP, FN->XN), P2 crossed. W=2 L=0.15: R_on about 1 kOhm,
* far below the cascode's 1/gm (about 25 kOhm), so the switches add no gain error
XC1 FP P1 XP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 FN P1 XN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 FP P2 XN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 FN P2 XP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NMOS cascodes (2 uA, W/L = 8: Vds,sat about 0.1 V), gate VCN
XMC1 O1P VCN XP VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMC2 O1N VCN XN VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- PMOS top sources, 2 uA each from the local PMOS reference (W=16 L=2, 2 x XMB2)
XMU1 YP PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMU2 YN PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ---- CHout, PMOS half: P1 straight (YP->ZP, YN->ZN), P2 crossed; PMOS switches near VDD (Vsg 1.5 V)
XD1 YP P1B ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 YN P1B ZN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 YP P2B ZN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 YN P2B ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- PMOS cascodes (2 uA, W=16 L=1), gate VCP
XMD1 O1P VCP ZP VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMD2 O1N VCP ZN VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ---- cascode gate references, 0.5 uA each (half an NBIAS unit: W=1 L=4)
* VCN: a long narrow NMOS diode (W=0.42, L=16 as two in series, strong inversion) puts VCN about 0.6 V above the cascodes' source level, so the
* fold nodes sit near 0.35 V: the sinks stay saturated and Gm3's NMOS pair fits under them
* (two L=8 devices in series on one gate, an L=16 diode: at ss and -40 C the model bin of L=20 left the
* operating point singular at this device's source in power-down)
XMB3A VCN VCN VCNM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3B VCNM VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4PD VCN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VCP: a long narrow PMOS diode from VDD (W=0.42 L=8) puts VCP near 0.4 V, so the top sources keep
* about 0.3 V across them
XMB5 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB6 VCP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- CMFB1: VREF1 = gate of a replica of Gm2's input device (W=3 L=1 at 3 uA -> W=0.5 L=1 at 0.5 uA)
XMB7 VREF1 VREF1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB8 VREF1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two NMOS pairs (0.5 uA tails): O1P and O1N against VREF1. The output side feeds the PMOS diode
* PCM, mirrored 1:1 into the NMOS diode NCM, which sets the controlled part of the fold sinks: a
* rising output common mode sinks more at FP/FN and pulls O1P/O1N down (negative loop)
XMF1 PCM O1P CF1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 VDD VREF1 CF1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 PCM O1N CF2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF4 VDD VREF1 CF2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5 CF1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6 CF2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 PCM PCM VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF7PD PCM PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF8 NCM PCM VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF9 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF9PD NCM PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gm1
