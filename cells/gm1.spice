* gm1: folded-cascode first stage with its output chopper CHout
.subckt gm1 GP GN O1P O1N FP FN NCM P1 P1B P2 P2B NBIAS PD VDD VSS
* PD COMPLEMENT
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS REFERENCE FOR THE TAIL
XMB1 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMB2PD PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL AND INPUT PAIR
* 12 x XMB2 with the same 4 um fingers: 12 uA
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=2 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
* 1125 um^2 each, so the pair leaves 0.25 mV of the 0.3 mV offset budget; W/L = 720 at 6 uA keeps it
* in weak inversion, and L=1.25 keeps Vsg low enough for the tail at ss_cold (L=2 added about 0.1 V)
XMP1 FP GP TAIL VDD sky130_fd_pr__pfet_01v8 W=900 L=1.25 nf=90 ad=261 as=261 pd=1852.2 ps=1852.2
XMP2 FN GN TAIL VDD sky130_fd_pr__pfet_01v8 W=900 L=1.25 nf=90 ad=261 as=261 pd=1852.2 ps=1852.2

* FOLD SINKS
* One long sink a side over 20 kOhm of poly, 6 uA (half the tail): gm about 70 uS
* degenerated to about 30 uS, area 768 um^2 for flicker noise; 4kT/R of the poly sets the floor near
* 0.5 pA/rtHz. The poly is 2.85 um wide: at 1.41 um its mismatch alone gave 0.1 mV of offset
XMS1 FP NS SP VSS sky130_fd_pr__nfet_01v8 W=48 L=16 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96
XMS2 FN NS SN VSS sky130_fd_pr__nfet_01v8 W=48 L=16 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96
XRS1 SP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174
XRS2 SN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174
* sink replica at 1/3: four XMS1 fingers over three XRS1 in series, fed by four of XMT's own
* 4 um fingers (2 uA), so the sinks carry exactly half the tail and follow it under mismatch (about
* 2 % at 1 sigma; one odd finger gave 4.2 %)
XMSR NS NS SR0 VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRSR1 SR0 SR1 VSS sky130_fd_pr__res_high_po w=2.85 l=174
XRSR2 SR1 SR2 VSS sky130_fd_pr__res_high_po w=2.85 l=174
XRSR3 SR2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174
XMSF NS PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMSPD NS PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMMON-MODE SINKS
* The top sources' and Gm3's current, about 2 uA a side: two XMS1 fingers over 60 kOhm each, their
* gate NCM on a diode of the same size. Four of XMT's fingers give NCM 2 uA, and the common-mode
* loop in gm2 adds about 0.5 uA and takes about 0.5 uA, so O1 settles where Gm2's input devices carry
* their loads' current
XMS3 FP NCM SQP VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMS4 FN NCM SQN VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRS3 SQP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=260
XRS4 SQN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=260
XMSC NCM NCM SQC VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRSC SQC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=260
XMSI NCM PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMSCPD NCM PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CHOUT, NMOS HALF
* R_on about 1 kOhm, far below the cascode's 1/gm
XC1 FP P1 XP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 FN P1 XN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 FP P2 XN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 FN P2 XP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS CASCODES
* 1.7 uA in weak inversion (Vdsat about 0.09 V at ff_hot); 512 um^2 because their flicker noise is not
* chopped (with 128 um^2 they gave 0.14 uVrms each at ff_hot)
XMC1 O1P VCN XP VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMC2 O1N VCN XN VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64

* PMOS TOP SOURCES
* 1.7 uA each, L=8, over 50 kOhm of poly (0.1 V): the poly's 4kT/R sets their noise near 0.3 pA/rtHz,
* where the bare L=8 devices gave 0.09 uVrms each at ff_hot
* XMB9 five times the area of the W=1 L=4 copy that put 6.4 % of the top current at 1 sigma onto
* FP/FN as a common-mode error
XMB9 PT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB10 PT PT TR0 VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT1 VDD TR1 VSS sky130_fd_pr__res_high_po w=1.41 l=216
XRT2 TR1 TR2 VSS sky130_fd_pr__res_high_po w=1.41 l=216
XRT3 TR2 TR3 VSS sky130_fd_pr__res_high_po w=1.41 l=216
XRT4 TR3 TR0 VSS sky130_fd_pr__res_high_po w=1.41 l=216
XMB10PD PT PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1 YP PT TP VDD sky130_fd_pr__pfet_01v8 W=16 L=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMU2 YN PT TN VDD sky130_fd_pr__pfet_01v8 W=16 L=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRU1 VDD TP VSS sky130_fd_pr__res_high_po w=1.41 l=216
XRU2 VDD TN VSS sky130_fd_pr__res_high_po w=1.41 l=216

* CHOUT, PMOS HALF
XD1 YP P1B ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 YN P1B ZN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 YP P2B ZN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 YN P2B ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS CASCODES
* lvt, so VCP stays well above VSS at ss_cold
XMD1 O1P VCP ZP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMD2 O1N VCP ZN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* CASCODE GATE REFERENCES
* VCN = (the sinks' IR drop, copied in poly at 0.5 uA) + (Vgs of a diode at 20 times XMC1's current
* density): FP sits one sink drop plus about 0.25 V above VSS, below O1P/O1N by the cascodes' Vdsat
* and a margin at every corner
XMB4 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 VCN VCN VCNR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRB3 VCNR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=370
XMB4PD VCN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VCP: 0.95 MOhm of poly from VDD over a quarter-size XMD1 diode at 0.5 uA: the top sources and
* their poly keep about 0.47 V
XRB5 VDD VCPR VSS sky130_fd_pr__res_high_po w=0.35 l=950
XMB5 VCP VCP VCPR VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 VCP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gm1
