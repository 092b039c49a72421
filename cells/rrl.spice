* rrl: Commuta's ripple-reduction loop (after Fan, Makinwa and Huijsing). CHsns demodulates the
* 10 kHz ripple at OUT (Gm1's offset, chopped by CHout) to DC; a gm-C integrator stores it; Gm3, an
* NMOS pair, takes the matching DC current out of Gm1's fold nodes FP/FN, before CHout, so that the
* offset current never reaches the output.
* Loop: ripple per unit of fold-node current R_x = (Ctot/Cfb)/gm1, about 1.2 MOhm; Gm3 about 4 uS;
* the loop's time constant tau = C_i/(gm_i * k_sf * Gm3 * R_x) is about 1 ms slow, about 0.2 ms in FAST
* (the integrator's tail is five times larger). The integrator's gm is some nS, so its tail carries
* about 0.6 nA (3 nA in FAST), made by two mirror steps from NBIAS.
* RST closes a switch from the integrator's output to its reference (the loop is held at zero).
* Ports: OUTP OUTN FP FN P1 P1B P2 P2B FAST RST NBIAS PD VDD VSS
.subckt rrl OUTP OUTN FP FN P1 P1B P2 P2B FAST RST NBIAS PD VDD VSS
* ---- logic complements (full-swing inputs from the top level's inverters)
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- sense chopper: OUT demodulated into the integrator's gates SP/SN (P1 straight)
XCH OUTP OUTN SP SN P1 P1B P2 P2B VDD VSS chop_tg

* ---- nA reference: 1/24 of a unit from NBIAS (W=0.42, L=20 as four L=5 in series: at ss and -40 C the
* models' 8-20 um bin stopped the transient) into a wide NMOS
* diode (W/L = 20) in weak
* inversion; devices of W/L = 0.3 on its gate then carry about 1/66 of that (about 0.6 nA)
XMR1A NA NBIAS NR1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR1B NR1 NBIAS NR2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR1C NR2 NBIAS NR3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR1D NR3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2 NA NA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2PD NA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR3 NW NA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 NW NW VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMR4PD NW PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- integrator: NMOS pair (weak inversion, W=4 L=2) with a PMOS mirror load, output INT on C_i
XMI1 IA SP CI VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 INT SN CI VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI3 IA IA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 INT IA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slow tail (W/L = 0.3, about 0.6 nA) and the FAST tail (4 x, switched in by FAST)
XMI5 CI NW VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMI6 CF NW VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMI7 CI FAST CF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* C_i = 40 pF of NMOS gate capacitance (W=600 L=8 in 30 fingers, 4800 um^2; inverted at INT near 1 V)
XCI VSS INT VSS VSS sky130_fd_pr__nfet_01v8 W=600 L=8 nf=30 ad=174 as=174 pd=1217.4 ps=1217.4
* reference IR: a replica of the mirror's diode at the same current density but 100 times wider and
* carrying 100 times the current (W=200 L=4 at about 60 nA from NBIAS, W=0.42 L=14): the same Vsg as
* the mirror, with an impedance of about 0.5 MOhm, so RST can pull INT onto it without moving it (a
* replica at 0.6 nA was dragged 0.24 V by INT during RST and released the loop with Gm3 at its limit)
XMI8 IR IR VDD VDD sky130_fd_pr__pfet_01v8 W=200 L=4 nf=10 ad=58 as=58 pd=405.8 ps=405.8
XMI9 IR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* RST: transmission gate INT-IR holds the integrator at its reference
XMRS1 INT RST IR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS2 INT RSTB IR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- level shift: wide NMOS followers (W/L = 20 at 0.1 uA each, W=0.42 L=8 on NBIAS: weak inversion)
* bring INT and IR down by about 0.4 V to Gm3's gates, so Gm3's tail keeps about 0.15 V
XMS1 VDD INT GA VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMS2 VDD IR GB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMS3 GA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4 GB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Gm3: NMOS pair (W=20 L=1, deep weak inversion, Vgs about 0.35 V) with a 0.3 uA tail (W=0.6 L=4 on NBIAS),
* drains on Gm1's fold nodes: differential output about +-0.15 uA, enough for 3 sigma of Gm1's offset
XMG1 FP GA CG VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMG2 FN GB CG VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMG3 CG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends rrl
