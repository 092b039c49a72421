* rrl: ripple-reduction loop of Commuta
.subckt rrl OUTP OUTN FP FN P1 P1B P2 P2B FAST RST NBIAS PD VDD VSS
* LOGIC COMPLEMENTS
XIP0 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SENSE CHOPPER
* fed from OUT through the sense capacitors at the end of the cell
XCH XP XN SP SN P1 P1B P2 P2B VDD VSS chop_tg

* NA REFERENCE
* 44 nA from NBIAS: 20 of the bias diode's own unit (W=2 L=4) in series, so the ratio to it holds at
* every corner and temperature. The integrator's gm then falls with temperature as Gm1's does, and
* the loop's rate, which goes as gm_int/gm1, stays put. A PTAT tail (Ut ln 8 / R) rose with
* temperature against gm1 and carried the poly's +-14 % corner spread, and the former W/L = 0.42/20
* copy spread 2.9-5.3 nA between ss_cold and ff_hot.
XMR1_1 NA NBIAS NR1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_2 NR1 NBIAS NR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_3 NR2 NBIAS NR3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_4 NR3 NBIAS NR4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_5 NR4 NBIAS NR5 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_6 NR5 NBIAS NR6 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_7 NR6 NBIAS NR7 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_8 NR7 NBIAS NR8 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_9 NR8 NBIAS NR9 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_10 NR9 NBIAS NR10 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_11 NR10 NBIAS NR11 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_12 NR11 NBIAS NR12 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_13 NR12 NBIAS NR13 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_14 NR13 NBIAS NR14 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_15 NR14 NBIAS NR15 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_16 NR15 NBIAS NR16 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_17 NR16 NBIAS NR17 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_18 NR17 NBIAS NR18 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_19 NR18 NBIAS NR19 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1_20 NR19 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 NA NA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2PD NA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR3 NW NA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 NW NW VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMR4PD NW PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INTEGRATOR
* Each input device is a self-cascode: a long W/L = 1 device (five W=20 L=4 in series, 400 um^2, sigma
* 0.24 mV for the pair) under a W/L = 50 device on the same gate, which holds the long one about 4 Ut
* into saturation. A single nfet_01v8 gives gm/gds of only 150-240 in weak inversion.
XMI1A IA SP IA2 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMI1B IA2 SP IA3 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI1C IA3 SP IA4 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI1D IA4 SP IA5 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI1E IA5 SP IA6 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI1F IA6 SP CI VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI2A INT SN IB2 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMI2B IB2 SN IB3 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI2C IB3 SN IB4 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI2D IB4 SN IB5 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI2E IB5 SN IB6 VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMI2F IB6 SN CI VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* mirror: the same self-cascode in PMOS, a W/L = 0.625 device (ten W=25 L=4 in series, 1000 um^2,
* sigma 0.26 mV at the input: its gm equals the pair's) under a W/L = 32 device
XMI3A IA IA IM2 VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMI3B IM2 IA IM3 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3C IM3 IA IM4 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3D IM4 IA IM5 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3E IM5 IA IM6 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3F IM6 IA IM7 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3G IM7 IA IM8 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3H IM8 IA IM9 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3I IM9 IA IM10 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3J IM10 IA IM11 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI3K IM11 IA VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4A INT IA IN2 VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMI4B IN2 IA IN3 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4C IN3 IA IN4 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4D IN4 IA IN5 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4E IN5 IA IN6 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4F IN6 IA IN7 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4G IN7 IA IN8 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4H IN8 IA IN9 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4I IN9 IA IN10 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4J IN10 IA IN11 VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMI4K IN11 IA VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
* tail W/L = 2.4, about 4 nA. One speed in every mode (tau about 0.2 ms): FAST is not used. Switching
* the tail moved the mirror's gate (C about 5 pF) by n Ut ln(ratio), and the charge that took came out
* of C_i as a 12 nA step of the correction when FAST fell.
* The tail is off during RST. With IA held apart from IR, the pair's steering of OUT's wake-up
* would otherwise run through the INT-IR gate into IR (2.4 nA in 0.93 MOhm) and move it after
* it had settled.
XMI5 CI NW CT VSS sky130_fd_pr__nfet_01v8 W=4.8 L=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMI5S CT RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror preset: during RST a PMOS diode at 51 times the mirror's W/L (one W=125 L=4 against its
* series chain of 0.613) carries 25 times the tail, so IAR sits where IA will sit at balance, and
* it moves IA's gate capacitance from VDD there within the reset. Tied to IR, IA started 0.2-0.3 V off at the
* cold corners (the mirror shut) and 0.11 V low at ss and 85 C, where the mirror's excess current
* pulled IR 20 mV up until RST fell.
XMI6 IAR IAR VDD VDD sky130_fd_pr__pfet_01v8 W=125 L=4 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5
XMI7 IAR NW IS VSS sky130_fd_pr__nfet_01v8 W=120 L=2 nf=25 ad=34.8 as=34.8 pd=254.5 ps=254.5
XMI7S IS RST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_i = 20 pF of NMOS gate capacitance (W=300 L=8 in 15 fingers; inverted with INT above 0.8 V)
* behind R_z = 0.68 MOhm (high_po). OUT's signal reaches the integrator at 10 kHz +- f, and whatever
* lags there beyond the integrator's -90 degrees (the mirror's pole, the main loop's response at FP)
* comes back in phase: without R_z the gain read 0.22 dB high at tt. The zero at 12 kHz puts back
* about 40 degrees at 10 kHz and lies far above the loop's crossover (about 1 kHz)
XRZ INT INTC VSS sky130_fd_pr__res_high_po w=0.35 l=730
XCI VSS INTC VSS VSS sky130_fd_pr__nfet_01v8 W=300 L=8 nf=15 ad=87 as=87 pd=610.2 ps=610.2

* REFERENCE AND RESET
* IR = VDD - 0.7 V: 0.75 uA in 0.93 MOhm of high_po. A fixed drop keeps IR inside both the
* integrator's range and Gm3's at every corner (a PMOS diode spreads 0.3 V between ss and ff).
* (R + R_z) C_i = 33 us, so IR and C_i settle from VDD (power-down) in 7 time constants before RST
* falls.
XRIR VDD IR VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMI9 IR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* RST gates INT-IR and IA-IAR. IA would otherwise start from VDD after power-down and slew down on
* the pair's nA for 0.5 ms, while the mirror gave INT nothing (INT ran the wrong way at ff_hot). At
* ss_cold IR sits near 0.87 V, where the nfet is off and a W=0.42 pfet was too weak to hold INT
* against the integrator's nA: the pfets are W=4
XMRS1 INT RST IR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS2 INT RSTB IR VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS3 IA RST IAR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS4 IA RSTB IAR VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LEVEL SHIFT
* NMOS followers (52 nA each, W/L 0.42/16 sinks) bring INT and IR down to Gm3's gates
XMS1 VDD INT GA VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMS2 VDD IR GB VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMS3A GA NBIAS GA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3B GA1 NBIAS GA2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3C GA2 NBIAS GA3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3D GA3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4A GB NBIAS GB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4B GB1 NBIAS GB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4C GB2 NBIAS GB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4D GB3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GM3
* PMOS pair in weak inversion sourcing into FP/FN, so its drains may sit anywhere below about 1 V.
* INT up -> GA up -> less current into FP
XMG1 FP GA CG VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMG2 FN GB CG VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* tail about 0.33 uA, four times the diode PT: range +-0.33 uA, above 3 sigma of Gm1's offset current
XMG3 CG PT VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMG4 PT PT VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG4PD PT PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PT's 73 nA: 12 bias units in series (within 2 % at every corner; W/L = 0.8/16 spread 15 %)
XMG5_1 PT NBIAS PT1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_2 PT1 NBIAS PT2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_3 PT2 NBIAS PT3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_4 PT3 NBIAS PT4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_5 PT4 NBIAS PT5 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_6 PT5 NBIAS PT6 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_7 PT6 NBIAS PT7 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_8 PT7 NBIAS PT8 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_9 PT8 NBIAS PT9 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_10 PT9 NBIAS PT10 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_11 PT10 NBIAS PT11 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5_12 PT11 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SENSE CAPACITORS
* Placed last in the cell, so that every device above keeps its mismatch draw.
* OUT reaches CHsns through C_s, so OUT's DC never reaches the integrator's gates. CHsns swaps the
* gates' capacitance (C_g 1.3-1.6 pF a side) between XP and XN at every edge, and that swap carries
* XP-XN's DC away, a share (C_s - C_g)/(C_s + C_g) of it left per edge, while OUT's 10 kHz part
* arrives demodulated in full. C_s = 2.2 pF a side (w = l = 33) leaves about 0.2 per edge. A
* DC-coupled sense switched the weak-inversion pair across its range every half period with
* 114-240 mV of DSL DC at OUT, and the ripple then decayed with 0.7-1.3 ms.
XCSP XP OUTP sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCSN XN OUTN sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* SENSE COMMON MODE
* CMS = VDD - Vsg: a wide PMOS diode on 5.5 nA, an eighth of the integrator's reference (NW), 0.76 V
* at ss_cold and 1.41 V at ff_hot, inside the pair's input range
XMCF CMS NW VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCD CMS CMS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* RST holds XP and XN on CMS, so C_s starts from OUT's level at the release and XP-XN from zero
XMCP1 XP RST CMS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2 XP RSTB CMS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN1 XN RST CMS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN2 XN RSTB CMS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 110 nA more during RST. OUT's common mode rises to 0.3 V below VDD and falls back while RST is high,
* and through 2 C_s it pushes CMS up, where only the sink can bring it back. On 5.5 nA alone XP/XN
* were released 0.5 V high at ss_cold, and the integrator stopped converging there.
XMCF2 CMS NW CSR VSS sky130_fd_pr__nfet_01v8 W=100 L=2 nf=20 ad=29 as=29 pd=211.6 ps=211.6
XMCFS CSR RST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* after RST the common mode only has leakage to carry: back-to-back PMOS diodes (GOhm and more at
* small voltage) keep XP and XN near CMS without loading the 10 kHz part
XMPP1 XPM XPM XP XP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP2 XPM XPM CMS CMS sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN1 XNM XNM XN XN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN2 XNM XNM CMS CMS sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rrl
