* clkgen: non-overlapping two-phase clock from CLK, all transistor gates.
* P1 is high while CLK is high, P2 while CLK is low, each less the gap; P1B/P2B are the complements.
* PD high gates CLK (the clock may keep running): P1 high, P1B low, P2 low, P2B high, no switching.
*
*   cb  = NOR(CLK, PD)          PD high forces the "CLK high" state; the PD pfet sits at VDD so a running
*                               CLK moves no charge from VDD in power-down
*   c   = INV(cb)
*   x1  = NOR(cb, y2d)          P1 logic: rises only after P2 (the driven line) has fallen and the delay ran
*   x2  = NOR(c,  y1d)          P2 logic
*   y1d = INV(slow INV(P1))     delay taken from the driven line P1 itself, so the gap includes the drivers
*                               and the load; only the falling edge of P1 is delayed (slow pull-up on s1)
* Gap = delay of the slow node (long-L pfet charging a MIM cap to the detector's threshold) + the drivers.
* Drivers: x -> small INV -> xb; xb -> big INV -> P (x polarity); xb -> small INV -> xc -> big INV -> PB.
* The PB path has one small extra stage (about 0.1-0.3 ns) against edges of a few ns.
* Every pfet is L=0.25 or longer: an off pfet_01v8 of L=0.15 with Vgs=0 leaks about 50 nA/um at ff_hot
* (1.98 V, 85 C), L=0.25 about 5 pA/um; nfets stay at L=0.15 (60 pA/um).
* Every MOSFET carries ad/as = 0.29*W um^2, pd/ps = 2*(W+0.29) um (one finger).

.subckt clkgen CLK PD P1 P1B P2 P2B VDD VSS

* ---- input gate cb = NOR(CLK, PD): minimum nfets, series pfets 1.5/0.25 (two in series) ----
XMG1 ng PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG2 cb CLK ng VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG3 cb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4 cb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- c = INV(cb), nfet 0.42/0.15, pfet 1.26/0.25 ----
XMC1 c cb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMC2 c cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- x1 = NOR(cb, y2d) ----
XMA1 na1 y2d VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA2 x1 cb na1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA3 x1 cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 x1 y2d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- x2 = NOR(c, y1d) ----
XMB1 nb1 y1d VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2 x2 c nb1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB3 x2 c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 x2 y1d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- phase-1 drivers: x1 -> x1b -> P1 ; x1b -> x1c -> P1B ----
* first stage (pfet 1.26/0.25, nfet 0.42/0.15) drives both the big stage and the small x1c stage (about 20 fF)
XD11 x1b x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD12 x1b x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD13 x1c x1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD14 x1c x1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* big stage pfet 6/0.25, nfet 2/0.15: about 0.5 pF of chopper gates and wire per line in a few ns at ss_cold
XD15 P1 x1b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD16 P1 x1b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD17 P1B x1c VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD18 P1B x1c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- phase-2 drivers: mirror of phase 1 ----
XD21 x2b x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD22 x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD23 x2c x2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD24 x2c x2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD25 P2 x2b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD26 P2 x2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD27 P2B x2c VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD28 P2B x2c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- delay of P1's falling edge: s1 pulled up by a long pfet into a MIM cap, reset fast by an nfet ----
* pfet W=0.42 L=8 charges the 10x10 um MIM (about 0.2 pF) to the detector threshold in about 0.1 us at tt
* (L=4 gave a 59 ns gap at tt, too close to 50 ns at ff_hot); minimum nfet resets s1 as soon as P1 rises
XS11 s1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS12 s1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 s1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* detector y1d = INV(s1): L=0.5 limits the crowbar current while s1 ramps
XS13 y1d s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS14 y1d s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- delay of P2's falling edge: mirror ----
XS21 s2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS22 s2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 s2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS23 y2d s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS24 y2d s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clkgen
