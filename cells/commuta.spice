* commuta: the whole front end. core (CHin, CHfb, CHdsl, R_hp, capacitor array, gate bias, Gm1 with
* CHout) + gm2 + rrl + dsl + clkgen + bias, and the IP's own input buffers for the logic pins.
* Ports: VDD VSS INP INN OUTP OUTN IBIAS CLK PD RST FAST
*   INP/INN  electrode inputs (through the source's own resistance)
*   OUTP/OUTN  output, OUTP-OUTN = +100 (INP-INN) in the band, common mode VDD/2
*   IBIAS  1 uA into the pin (from VDD); CLK 10 kHz; PD, RST, FAST active high (from the sequencer)
.subckt commuta VDD VSS INP INN OUTP OUTN IBIAS CLK PD RST FAST
* ---- logic input buffers: two inverters each (the first small, the second sized for its fan-out)
XBP1 PDB0 PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 PDB0 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP2 PDI PDB0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 PDI PDB0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3 RSTB0 RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 RSTB0 RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP4 RSTI RSTB0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN4 RSTI RSTB0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP5 FASTB0 FAST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN5 FASTB0 FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP6 FASTI FASTB0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN6 FASTI FASTB0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- blocks
XBIAS IBIAS PDI NBIAS PBIAS VCMI VCMO VDD VSS bias
XCLK CLK PDI P1 P1B P2 P2B VDD VSS clkgen
XCORE INP INN OUTP OUTN O1P O1N FP FN NCM VDP VDN VCMI P1 P1B P2 P2B RSTI NBIAS PDI VDD VSS core
XGM2 O1P O1N OUTP OUTN NCM NBIAS PDI VDD VSS gm2
XRRL OUTP OUTN FP FN P1 P1B P2 P2B FASTI RSTI NBIAS PDI VDD VSS rrl
XDSL OUTP OUTN VDP VDN FASTI RSTI NBIAS PDI VDD VSS dsl

* ---- estimated wire loads of the long nets between blocks (not kit devices)
CWOP OUTP VSS 30f
CWON OUTN VSS 30f
CWP1 P1 VSS 40f
CWP2 P2 VSS 40f
CWP1B P1B VSS 40f
CWP2B P2B VSS 40f
CWVP VDP VSS 20f
CWVN VDN VSS 20f
CWFP FP VSS 10f
CWFN FN VSS 10f
CWNC NCM VSS 20f
.ends commuta
