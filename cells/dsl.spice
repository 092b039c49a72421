* dsl: DC servo loop integrator with a unity-gain buffer on each side.
*   d(VDP-VDN)/dt = -(gm/C)(OUTP-OUTN), C = 135 pF a side (MOS), gm/C = 0.31 /s slow, about 500 /s FAST.
*   Integrating nodes XP/XN (the buffers' inputs); VDP/VDN are the buffered copies.
*
* Integrator: nfet input pair (MA on OUTP, MB on OUTN) in weak inversion, pfet diode loads of 20 units.
* Each of XP/XN gets a sourcing copy and a sinking copy of opposite branches, 1 unit each (1/20):
*   XP: source copy of I(MB), sink copy of I(MA)   -> falls when OUTP > OUTN (the inverting sign)
*   XN: source copy of I(MA), sink copy of I(MB)
* The copies do not feed XP/XN directly: each enters the source of a cascode splitter of 40 equal units,
* one unit to the integrating node, 39 to a rail (dump). So in slow mode XP/XN get 1/40 of the copy.
* FAST (high): the tail grows from 1 to 40 units and the 39 dump units are turned off (their gates go to the
* rail), so the one unit passes the whole copy: 40 x 40 = 1600 times the slow gm, and nothing switches
* on XP/XN itself.  gm per the transfer above = gm(MA) * (1/20) * (1/40 slow or 1 FAST).
* Tail unit about 1 nA (42 nA into 40 units): slow gm/C = 0.35 /s, FAST 550 /s at tt (dsl_tb, schematic).
* FAST slew of the main pair is limited to its copy current (about 0.05 V/ms); a FAST-only booster with a
* dead zone of about 80 mV at OUT adds up to 50 nA a side beyond it (see the booster below).
* Common mode of XP/XN: an nfet four-input pair compares (VDP+VDN)/2 with a local VDD/2 and adds equal
* currents to both sourcing (I_L) and both sinking (I_R) splitter inputs, so it is divided alike.
* RST: one transmission gate between XP and XN (its junctions sit on both nodes alike; its channel
* charge splits evenly), the CM loop holds the common mode.
* Leakage (design-review R7): XP and XN carry the same devices: one pfet and one nfet splitter unit, the
* MOS capacitors, a buffer input gate and one side of the RST gate each.
* Buffers: 5-transistor followers with large input devices (their flicker noise reaches the input through
* Chp/Cin unshaped, design-review R11), tail 2 uA (R22); see the BUFFERS section.
* PD high: NBIAS is cut from every gate here and the gates go to the rails; outputs float.
* Every MOSFET carries ad/as = 0.29*W um^2, pd/ps = 2*(W+0.29) um per finger (times m for m>1).

.subckt dsl OUTP OUTN VDP VDN FAST RST NBIAS PD VDD VSS

* ---- logic complements (minimum inverters) ----
XIF1 fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIF2 fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIR2 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP2 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- NBIAS gate switch: gn = NBIAS when awake, VSS in power-down ----
XGN1 NBIAS pdb gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 NBIAS PD gn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN3 gn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- integrator reference: NBIAS (W=2 L=4 -> 1 uA) scaled by W/L 1/24 (W=0.42 L=20, the longest bin) -> about 42 nA (W=0.5 gave
*      gm/C = 0.39 /s slow and 600 /s FAST at tt: 24 % high) ----
* (four L=5 in series: at ss and -40 C the models' 8-20 um bin stopped the transient)
XMNBA vbp gn nb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBB nb1 gn nb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBC nb2 gn nb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBD nb3 gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet diode of 40 units W=1 L=4: 1.25 nA a unit
XPREF vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the same 50 nA into an nfet diode of 40 units: vbn, 1.25 nA a unit
XPRN vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: vbp to VDD, vbn to VSS, every copy off
XPDU vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDD vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- FAST gate switch: gf = vbn in FAST, VSS otherwise (the 39 extra tail units) ----
XGF1 vbn FAST gf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGF2 vbn fastb gf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGF3 gf fastb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- integrator pair: nfet (OUT's CM at VDD/2 leaves the tail 0.3 V at ss_cold; a pfet pair would need
*      1.65 V there), tail 1 unit (slow) + 39 units (FAST) ----
XMT1 tl vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tl gf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair W=10 L=4: weak inversion at 0.6-25 nA a side, 40 um^2 against offset
XMA da OUTP tl VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB db OUTN tl VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet diode loads, 20 units W=1 L=4
XPAD da da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD db db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1-unit copies (1/20). XP: sources I(MB) (XPB1), sinks I(MA) (XPA2 -> XNAD -> XNA1).
*                       XN: sources I(MA) (XPA1), sinks I(MB) (XPB2 -> XNBD -> XNB1).
XPB1 spp db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 na da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAD na na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA1 snp na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 spn da VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 nb db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 snn nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- common-mode loop: nfet four-input pair, tail 1 unit (slow) + 39 (FAST) ----
*      I_L (gates VDP, VDN) rises with the outputs' CM: its copy is sunk from both nfet splitter inputs;
*      I_R (gates on the local VDD/2, vcml) falls then: its copy is sourced into both pfet splitter inputs.
XMCT1 tc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT2 tc gf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=799 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 nl VDP tc VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 nl VDN tc VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 nr vcml tc VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 nr vcml tc VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VDD/2 for the CM loop: two equal long pfet diodes, bulks on their sources, a few nA; PD opens it.
* (OUT's own common mode served first, but during RST and wake-up OUT swings to the rails and one
* of the two sensing devices turned off: the outputs' CM went to 1.38 V and drifted for milliseconds.)
XMV0 vt gn_pu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV1 vcml vcml vt vt sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 VSS VSS vcml vcml sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 gn_pu pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV4 gn_pu pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLD nl nl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRD nr nr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1 spp nr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR2 spn nr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL1 ncm nl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCMD ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 snp ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 snn ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- cascode biases: 5 nA (4 units) into small diodes (W=0.5 L=10) so the splitter inputs sit about
*      0.35 V from their rail in slow mode and stay near 0.2 V when the one unit carries the FAST current ----
XPVC vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNVC vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNVC2 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVCP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- dump-gate switches: gcn = vcn slow / VSS FAST; gcp = vcp slow / VDD FAST ----
XGC1 vcn fastb gcn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC2 vcn FAST gcn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC3 gcn FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC4 vcp fastb gcp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC5 vcp FAST gcp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC6 gcp fastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- splitters: 1 unit (W=4 L=1) to the integrating node, 39 units to the rail ----
XKPXP XP vcp spp VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKPDP VSS gcp spp VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=39 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNXP XP vcn snp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNDP VDD gcn snp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=39 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKPXN XN vcp spn VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKPDN VSS gcp spn VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=39 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNXN XN vcn snn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNDN VDD gcn snn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=39 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- integrating capacitors, about 135 pF a side: nfet_01v8_lvt (S/D/B on VSS, W=20 L=8, 48 x 160 um^2; L=20 sat in the models' 8-20 um bin, which stopped
*      the transient at ss and -40 C)
*      in parallel with pfet_01v8_lvt (S/D/B on VDD, W=20 L=8 (its longest bin), 48 x 160 um^2). Low-Vt so
*      that both are inverted at mid-rail and one of them over the whole CM +- 0.3 V range at 1.62 V, -40 C
*      (pfet_01v8 needs 1.0 V of Vsg there). Gate current is off in these models (igcmod=0). ----
XCNP VSS XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=48 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPP VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 m=48 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNN VSS XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 m=48 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPN VDD XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 m=48 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- RST: one transmission gate XP-XN (nfet 0.42/0.5, pfet 0.42/0.5), even channel charge ----
XRN XP RST XN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP XP rstb XN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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


* ---- FAST slew booster with a dead zone (FAST only): a second nfet pair (W=4 L=1, weak inversion)
*      with a 0.5 uA tail; each branch current is copied 1:1 and 0.9 of the tail is taken off it
*      (W=1.8 against the tail's W=2, both L=8 on NBIAS). Only the excess, once one branch carries more
*      than 0.9 of the tail (|OUTP-OUTN| beyond about 80 mV), flows into an nfet diode and is mirrored
*      onto the integrating nodes: up to 50 nA, 0.37 V/ms on 135 pF. Inside the dead zone the booster
*      adds no gain, so the servo's small-signal corner stays the one of the main pair.
*      Signs as the main pair: OUTP > OUTN sinks from XP and sources into XN.
XQT tq gn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQTS tq2 FAST tq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQA qa OUTP tq2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQB qb OUTN tq2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQAD qa qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQBD qb qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQAC ra qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQBC rb qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQAZ ra gn VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=8 ad=0.522 as=0.522 pd=4.18 ps=4.18
XQBZ rb gn VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=8 ad=0.522 as=0.522 pd=4.18 ps=4.18
* the excess: nfet diodes (conduct only when the copy beats the dead-zone sink)
XQAE ra ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBE rb rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks: excess of A from XP, excess of B from XN
XQAS XP ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBS XN rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sources: excess of A into XN, excess of B into XP (through pfet mirrors)
XQAM ua ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBM ub rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAU ua ua VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBU ub ub VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQAO XN ua VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBO XP ub VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slow mode: the source mirrors' gates held at VDD, so the low-Vt outputs leak nothing into XP/XN
XQAP ua FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQBP ub FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dsl
