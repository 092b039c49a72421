* chopgate: the reset override of the input and feedback choppers (CHin, CHfb).
* While RST is high both phases are on (P1R = P1 or RSTD, P2R = P2 or RSTD), so all four switches of
* CHin and of CHfb are closed: the Cin top plates sit at the electrodes' mean and the Cfb top plates
* at OUT's mean, and no capacitor holds a differential charge when the gates are released
* (review case: gate reset traps the electrode offset). RSTD is RST with its falling edge delayed by
* about 0.1 us, so the gate reset switches (inbias, driven by RST itself) open first and chopping then
* resumes in whatever phase the clock is in.
* Delay: a starved inverter (pfet W=0.42 L=8 pulls up) charging 100 fF of MIM, then a plain inverter.
* Gates: NOR + inverter per phase, sized for one chop_tg quad's gate load (about 60 fF a phase line)
* with edges of a few ns.
* Ports: P1 P2 RST P1R P1RB P2R P2RB VDD VSS
.subckt chopgate P1 P2 RST P1R P1RB P2R P2RB VDD VSS
* ---- RSTD: slow rise of DLY when RST falls, fast fall when RST rises
XD1P DLY RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1N DLY RST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD DLY VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XD2P RSTD DLY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N RSTD DLY VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- P1RB = NOR(P1, RSTD), P1R = not P1RB
XA1 NA1 P1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 P1RB RSTD NA1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 P1RB P1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4 P1RB RSTD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5 P1R P1RB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA6 P1R P1RB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- P2RB = NOR(P2, RSTD), P2R = not P2RB
XB1 NB1 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 P2RB RSTD NB1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 P2RB P2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 P2RB RSTD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5 P2R P2RB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB6 P2R P2RB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends chopgate
