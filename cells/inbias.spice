* inbias: Gm1's gate bias. Each gate has a pseudo-resistor to VCMI (two diode-connected pfets back to
* back, their n-well on the middle node: teraohms near zero volts) and a reset switch to VCMI closed
* by RST, with a half-size dummy on the gate side that takes back its channel charge. The two sides
* are mirror images, each with its own RSTB inverter, so that the injection is common mode.
.subckt inbias GP GN VCMI RST VDD VSS
* GP SIDE
XIPP RSTBP RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP RSTBP RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pseudo-resistor, W=0.42 L=2 (small junctions, small leakage)
XPA1 GP GP MP MP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2 VCMI VCMI MP MP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset switch: W=0.84 settles the 12 pF gate node in well under 1 us; dummy half size
XRP GP RST VCMI VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP GP RSTBP GP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GN SIDE
XIPN RSTBN RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN RSTBN RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB1 GN GN MN MN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB2 VCMI VCMI MN MN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN GN RST VCMI VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN GN RSTBN GN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends inbias
