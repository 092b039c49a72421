* inbias: bias of Gm1's gates GP/GN at VCMI. Each gate has a pseudo-resistor to VCMI (two
* diode-connected pfet_01v8 back to back, their n-well on the middle node: teraohms near zero volts,
* so it sets the DC level without loading the 0.5 Hz servo) and a reset switch to VCMI closed by RST.
* RST switch: nfet W=0.84 L=0.15 (VCMI about 0.45 V: Vgs 1.35 V, R_on some kOhm, so the 12 pF gate
* node settles in well under 1 us); a half-size dummy (W=0.42) on the gate side, driven by RSTB,
* takes back the channel charge. Both sides are identical, so the injection is common mode; the differential
* part is mismatch only (budget 1 fC).
.subckt inbias GP GN VCMI RST VDD VSS
XIP0 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pseudo-resistors, W=0.42 L=2 (small junctions, small leakage)
XPA1 GP GP MP MP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2 VCMI VCMI MP MP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB1 GN GN MN MN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB2 VCMI VCMI MN MN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset switches and their dummies
XRP GP RST VCMI VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN GN RST VCMI VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP GP RSTB GP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN GN RSTB GN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends inbias
