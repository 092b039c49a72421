* dsl: DC servo loop, integrator of OUT with a buffer on each side

.subckt dsl OUTP OUTN VDP VDN FAST RST NBIAS PD VDD VSS

* LOGIC COMPLEMENTS
XIF1 fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIF2 fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIR2 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP2 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DELAYED FAST AND RST
* Starved inverters into MOS caps, about 20 ns. The FAST branches are disconnected from XP/XN before
* their tails turn off, and the tie switches close only after the series switches have opened.
XDF1 fd1 fastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDF2 fd1 fastb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDF3 VSS fd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4 fdb fd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDF5 fdb fd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDF6 fd fdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDF7 fd fdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR1 rd1 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR2 rd1 rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR3 VSS rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR4 rdb rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDR5 rdb rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR6 rd rdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDR7 rd rdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fon = FAST and fd (switches to XP/XN), fonb its complement
XFA1 fonb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFA2 fonb fd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFA3 fonb FAST fa3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFA4 fa3 fd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFA5 fon fonb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFA6 fon fonb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ftie = neither FAST nor fd (tie switches), ftieb its complement
XFN1 ftie FAST fn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XFN2 fn1 fd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XFN3 ftie FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN4 ftie fd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN5 ftieb ftie VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN6 ftieb ftie VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ron = RST and rd, ronb; rtie = neither RST nor rd, rtieb
XRA1 ronb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA2 ronb rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA3 ronb RST ra3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA4 ra3 rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA5 ron ronb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA6 ron ronb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1 rtie RST rn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRN2 rn1 rd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRN3 rtie RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN4 rtie rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN5 rtieb rtie VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN6 rtieb rtie VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NBIAS GATE SWITCH
* gn = NBIAS awake, VSS in power-down
XGN1 NBIAS pdb gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 NBIAS PD gn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN3 gn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE
* NBIAS (W=2 L=4 at 1 uA) scaled to about 50 nA: four W=0.42 L=5 in series (an nfet in the 8-20 um
* bin stopped the transient at ss_cold)
XMNBA vbp gn nb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBB nb1 gn nb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBC nb2 gn nb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBD nb3 gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet and nfet diodes of 40 units W=1 L=4: 1.25 nA a unit
XPREF vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRN vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDU vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDD vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* splitter biases: 50 nA into long diodes (units' gates vcnu/vcpu, splitter inputs about 0.3 V from
* their rail) and through 2 MOhm of poly, so the cascodes' gates vcn/vcp sit 0.1 V further in. The
* units then stay saturated at a few pA: with both on one gate the cascodes' lower Vt (W=10 L=1
* against W=0.42 L=8) left the units 24-37 mV of drain voltage.
XPVC vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRVN vcn vcnu VSS sky130_fd_pr__res_high_po w=0.35 l=2150
XNVC vcnu vcnu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNVC2 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRVP vcpu vcp VSS sky130_fd_pr__res_high_po w=0.35 l=2150
XPVCP vcpu vcpu VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SLOW INTEGRATOR (always on)
* gm = gm(pair) / 20 (copies) / 32 (splitters): 1/40 gave f_HP = 0.40 Hz at tt
XMT1 tl vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion at 0.6 nA a side
XMA da OUTP tl VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB db OUTN tl VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAD da da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD db db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XP sources I(MB) and sinks I(MA), XN the opposite: XP falls when OUTP > OUTN
XPB1 spp db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 na da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAD na na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA1 snp na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 spn da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 nb db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 snn nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* splitters: 1 unit to the integrating node (through a cascode), 31 to a rail
XKPXP kpp vcpu spp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPDP VSS vcpu spp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNXP knp vcnu snp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNDP VDD vcnu snp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPXN kpn vcpu spn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPDN VSS vcpu spn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNXN knn vcnu snn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNDN VDD vcnu snn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascodes of the units that feed XP/XN. Without them the units' drain dependence unbalanced XP and
* XN by 0.35 pA at 0.5 V differential (2.6 uV/ms at ff_hot); L=0.15 cascodes leak more than the
* unit's pA and collapse onto XP.
XKPCP XP vcp kpp VDD sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XKNCP XP vcn knp VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKPCN XN vcp kpn VDD sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XKNCN XN vcn knn VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMMON-MODE SENSE
* Resistive average of VDP and VDN (a weak-inversion pair with one gate on each output follows the
* higher one). 10 MOhm a side loads the buffers with 25 nA at 0.5 V differential: the follower's error
* from that current moves with its tail current, so the tail's flicker noise reaches VDP-VDN in
* proportion to it (5 MOhm gave 0.36 uVrms from the tail at ff_hot).
XRCP VDP vcmd VSS sky130_fd_pr__res_high_po w=0.35 l=10800
XRCN VDN vcmd VSS sky130_fd_pr__res_high_po w=0.35 l=10800
* local VDD/2: two equal long pfet diodes, a few nA, opened in power-down
XMV0 vt gn_pu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV1 vcml vcml vt vt sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 VSS VSS vcml vcml sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 gn_pu pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV4 gn_pu pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLOW COMMON-MODE LOOP
* I_L (gate on the outputs' average) is sunk from both nfet splitter inputs, I_R (gate on VDD/2) is
* sourced into both pfet splitter inputs, so the correction is divided like the signal
* 4 units: the junction leakage of XP/XN at ff_hot (pA, common mode) exceeds what 1 unit corrects
XMCT1 tc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 nl vcmd tc VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 nr vcml tc VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPLD nl nl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRD nr nr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1 spp nr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR2 spn nr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL1 ncm nl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCMD ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 snp ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 snn ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST INTEGRATOR (on only while fd is high)
* A pair of its own drives fxp/fxn, which reach XP/XN only through the T-switches, so switching it
* off leaves the slow path and the integrating nodes untouched. gm = gm(64-unit tail) / 20: 40 units
* gave gm/C = 333 /s at tt against about 500.
* The FAST pair sees OUT through 10 MOhm into 5 pF (50 us): OUT glitches by 130 mV at every chopper
* edge, and unfiltered the pair's branches were mid-transient when FAST fell on a clock edge (XP-XN
* froze 3.4 mV off, 34 mV at OUT). The FAST crossover (about 6000 rad/s) stays a third of the pole.
XROFP OUTP ofp VSS sky130_fd_pr__res_high_po w=0.35 l=10800
XROFN OUTN ofn VSS sky130_fd_pr__res_high_po w=0.35 l=10800
XCOFP VSS ofp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCOFN VSS ofn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gf = vbn while fd, VSS otherwise
XGF1 vbn fd gf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGF2 vbn fdb gf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGF3 gf fdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFT tf gf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA fa ofp tf VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFB fb ofn tf VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPFAD fa fa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFBD fb fb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFB1 fpu fb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFA2 nfa fa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFAD nfa nfa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFA1 fpd nfa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFA1 fnu fa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFB2 nfb fb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFBD nfb nfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFB1 fnd nfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST COMMON-MODE LOOP
* 0.5 uA tail, copies 1/10 (25 nA a node). Every mirror is built of equal W=1 L=4 units (the kit's
* narrow-width shift made a W=1 copy of a W=10 diode carry 1.45 times its share): with unequal
* devices the sourced and sunk copies differed by 10-14 nA, the loop held the CM 12-15 mV high, and
* the CM then crept back for milliseconds in slow mode (a CM drift turns differential through the
* capacitors' C(V)).
XMFCT tfc gn tfs VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFCS tfs fd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFC1 fl vcmd tfc VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFC3 fr vcml tfc VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFLD fl fl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFRD fr fr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFR1 fpu fr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFR2 fnu fr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFL1 nfl fl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFLD nfl nfl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFL1 fpd nfl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFL2 fnd nfl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST SLEW BOOSTER
* A degenerated pair with a dead zone. Each branch carries Ib + v/Rb (Ib about 250 nA, Rb = 6 MOhm
* between the sources, v the pair's input, half of OUT's vd); each copy loses a copy of the tail plus
* 20 nA, so only vd/12 MOhm - 20 nA beyond |vd| = 0.24 V reaches fxp/fxn, up to 113 nA a node at
* vd = 1.6 V. Its slope is bounded (83 nS a node, 2.3 times the FAST pair's), so the FAST loop stays
* linear past the dead zone. An undegenerated booster (slope some uS) behind the 50 us filter made the
* FAST loop a relay with delay: OUT swung +-1.7 V at 8 kHz for the whole FAST phase and pumped the
* integrators' common mode down (failure 13).
* gfb = gn while fd, VSS otherwise
XGB1 gn fd gfb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB2 gn fdb gfb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB3 gfb fdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input divider to VDD and filter: OUT's 0 to VDD maps to VDD/2 to VDD, so the lower input keeps its
* tail saturated with OUT railed (with OUT direct, the low side's tail fell into triode at ss_cold and
* the booster gave a quarter of its slew); 3.5 MOhm into 2.8 pF, 10 us, keeps the edge glitches
* inside the dead zone
XROBP OUTP obp VSS sky130_fd_pr__res_high_po w=0.35 l=7560
XRUBP obu obp VSS sky130_fd_pr__res_high_po w=0.35 l=7560
XROBN OUTN obn VSS sky130_fd_pr__res_high_po w=0.35 l=7560
XRUBN obu obn VSS sky130_fd_pr__res_high_po w=0.35 l=7560
XCOBP VSS obp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCOBN VSS obn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tails: two W=1 L=4 in series on NBIAS (W=2 L=4 at 1 uA), about 250 nA; one W=1 L=10 sat in the
* models' 8-20 um bin
XQTA1 tqa gfb tqa2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQTA2 tqa2 gfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQTB1 tqb gfb tqb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQTB2 tqb2 gfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQA qa obp tqa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQB qb obn tqb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ1 tqa tqm VSS sky130_fd_pr__res_high_po w=0.35 l=3240
XRQ2 tqm tqb VSS sky130_fd_pr__res_high_po w=0.35 l=3240
* copies 32 um^2 each: their mismatch (about 2 %, 5 nA) must stay inside the 20 nA dead zone
XQAD qa qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQBD qb qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQAC ra qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQBC rb qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dead-zone sinks: a copy of the tail plus 16 units of vbn (20 nA)
XQAZ1 ra gfb qaz VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAZ2 qaz gfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBZ1 rb gfb qbz VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBZ2 qbz gfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAY ra gf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBY rb gf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAE ra ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBE rb rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAS fpd ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBS fnd rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAM ua ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBM ub rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAU ua ua VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBU ub ub VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQAO fnu ua VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBO fpu ub VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FAST OUTPUT CASCODES
* Every FAST source and sink reaches fxp/fxn through a cascode. Without them the 0.5 V between the
* outputs unbalanced the copies by 30 nA and XP-XN relaxed at 0.24 V/ms in FAST.
XCFPP fxp vcp fpu VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCFPN fxp vcn fpd VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCFNP fxn vcp fnu VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCFNN fxn vcn fnd VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* T-SWITCHES OF THE FAST BRANCHES
* fxp - XP, and fxp tied to VDP (the buffered copy of XP) while slow: the switch on XP then holds only
* the buffer's offset and leaks nothing differential, and the idle FAST branches leak into VDP. The
* pfets on XP/XN are low-Vt, which have no GIDL in these models (a pfet_01v8 gave 2 fA at ff_hot).
XSP2N fxp fon XP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2P fxp fonb XP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3N fxp ftie VDP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3P fxp ftieb VDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2N fxn fon XN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2P fxn fonb XN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3N fxn ftie VDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3P fxn ftieb VDN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RST: T-SWITCH XP - rp - rn - XN
* nfets W=2: three in series hold XP-XN within about 12 mV against the booster during RST. The pfets
* on XP/XN are low-Vt W=0.42 (a pfet_01v8 W=2 there gave 3.7 fA of GIDL at ff_hot on the lower node).
XRS1N XP ron rp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS1P XP ronb rp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS2N rp ron rn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS2P rp ronb rn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS3N rn ron XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS3P rn ronb XN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTPN rp rtie VDP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTPP rp rtieb VDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTNN rn rtie VDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTNP rn rtieb VDN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATING CAPACITORS
* About 135 pF a side, W=20 L=8 units, 32 x 160 um^2 of each kind: nfet_01v8_lvt in inversion (S/D/B
* on VSS), pfet_01v8_lvt in inversion (S/D/B on VDD) and pfet_01v8 in accumulation (S/D/B on VSS). The
* inversion pair alone fell 13 % from 0.65 to 1.15 V at tt (near the pfet's threshold) while the
* accumulation pfet rises 7 %; XP and XN sit 0.5 V apart, so the mix keeps a common-mode current from
* turning differential. L=8 keeps the nfet out of the 8-20 um bin. Gate current is off in these models.
XCNP VSS XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPP VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCAP VSS XP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=8 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNN VSS XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPN VDD XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCAN VSS XN VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=8 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BUFFERS
* 5-transistor followers, tail 2 uA from NBIAS. The pair's flicker noise reaches the input through
* Chp/Cin unshaped: nfet_01v8_lvt W=800 L=4 (40 fingers) in weak inversion, the largest area that keeps
* the input down to CM - 0.3 V at 1.62 V, -40 C (a pfet_01v8_lvt pair needs 0.72 V of Vsg there and
* tops out near 0.8 V). The mirror is pfet_01v8_lvt W=20 L=20, in moderate inversion so that its gm
* and its noise share stay small. The pair's gate on the output node makes the output pole dominant.
* tail W=16 L=16 as four L=4 in series: 2 uA with 16 times the area of a W=4 L=4, for its flicker noise
XBTP1 tbp gn bp1 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBTP2 bp1 gn bp2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBTP3 bp2 gn bp3 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBTP4 bp3 gn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB1P bmp XP tbp VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=4 nf=40 ad=232 as=232 pd=1623 ps=1623
XB2P VDP VDP tbp VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=4 nf=40 ad=232 as=232 pd=1623 ps=1623
XBMP bmp bmp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBOP VDP bmp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP VDP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

XBTN1 tbn gn bn1 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBTN2 bn1 gn bn2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBTN3 bn2 gn bn3 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBTN4 bn3 gn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB1N bmn XN tbn VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=4 nf=40 ad=232 as=232 pd=1623 ps=1623
XB2N VDN VDN tbn VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=4 nf=40 ad=232 as=232 pd=1623 ps=1623
XBMN bmn bmn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBON VDN bmn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN VDN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- POWER-DOWN CUT OF THE BOOSTER'S DIVIDERS
* The dividers' upper ends return to VDD through this switch: in power-down OUT sits low and the
* two 7 MOhm dividers drew 0.24 uA at tt. Some kOhm on, under 1 % of a divider's 3.5 MOhm.
XPDOB obu PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends dsl
