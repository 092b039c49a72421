* bias: mirrors the bench's 1 uA (IBIAS) to every block of Commuta.
* NBIAS is the gate of a diode-connected nfet_01v8 W=2 L=4 carrying the 1 uA: every block that sinks
* N uA puts N such devices (or one of W=2N L=4) with its gate on NBIAS. PBIAS is the gate of a
* diode-connected pfet_01v8 W=8 L=2 carrying 1 uA (used here for VCMI; spare for other blocks).
* VCMI (about 0.2 V): the gate common mode of Gm1, 0.5 uA in a poly resistor.
* VCMO = VDD/2: two equal long PMOS diodes in series, each with its bulk on its source, carrying a
* few nA: no block draws DC current from VCMO (it feeds CMFB2's gates only).
* PD high cuts every branch: NBIAS is pulled to VSS (the bench's 1 uA then flows in the switch and is
* not the IP's current), PBIAS to VDD, the VCMO stack is opened.
* No self-biased loop: nothing needs a start-up circuit.
.subckt bias IBIAS PD NBIAS PBIAS VCMI VCMO VDD VSS
* PD complement (logic enters through the IP's own inverters)
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* input diode: the reference device of every NMOS mirror (W=2 L=4: moderate inversion at 1 uA,
* long L for matching and output resistance)
XMN0 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NBIAS is the diode's gate through about 20 kOhm of high_po poly: with the mirrors' gate capacitance
* it filters the bench source's edges and noise (corner well above the 10 kHz chopper)
XRN0 IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=20
* power-down: NBIAS to VSS (W=1: pulls the 1 uA bench current to below 50 mV)
XMNPD NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS reference: 1 uA from one NMOS unit into a W=8 L=2 PMOS diode (Vsg about 1.0 V at tt)
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPPD PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCMI: 0.5 uA (PMOS W=4 L=2, half the reference) into 0.4 MOhm of high_po (0.35 um x 430 um): about
* 0.2 V. Gm1's pfet pair sits about 1.1 V above its gates at ss_cold (1.62 V, -40 C), so its tail keeps
* about 0.3 V only with the gates this low (a weak-inversion nfet diode gave 0.45 V at tt and 0.54 V at
* ss_cold, and starved the tail there: docs/failures.md)
XMP2 VCMI PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRV VCMI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=430
* VCMO = VDD/2: two identical PMOS diodes, each bulk on its own source (no body effect difference);
* PD opens the stack through XMPS (W=2: its drop is negligible at nA)
XMPS VT PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA VCMO VCMO VT VT sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB VSS VSS VCMO VCMO sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
