* dsl: DC servo loop integrator with a unity-gain buffer on each side.
*   d(VDP-VDN)/dt = -(gm/C)(OUTP-OUTN), C = 135 pF a side (MOS), gm/C = 0.31 /s slow, about 500 /s FAST.
*   Integrating nodes XP/XN (the buffers' inputs); VDP/VDN are the buffered copies.
*
* Integrator: pfet input pair (MA on OUTP, MB on OUTN) in weak inversion, nfet diode loads of 20 units.
* Each side of XP/XN gets a sourcing copy and a sinking copy of opposite branches, 1 unit each (1/20):
*   XP: source copy of I(MA), sink copy of I(MB)   -> falls when OUTP > OUTN (the inverting sign)
*   XN: source copy of I(MB), sink copy of I(MA)
* The copies do not feed XP/XN directly: each enters the source of a cascode splitter of 40 equal units,
* one unit to the integrating node, 39 to a rail (dump). So in slow mode XP/XN get 1/40 of the copy.
* FAST (high): the tail grows from 1 to 40 units and the 39 dump units are turned off (their gates go to the
* rail), so the one unit passes the whole copy: 40 x 40 = 1600 times the slow gm, and nothing switches
* on XP/XN itself.  gm per the transfer above = gm(MA) * (1/20) * (1/40 slow or 1 FAST).
* Tail unit 1.25 nA (PREF: 50 nA into 40 units): slow gm = 0.625n/(n*Ut) /20 /40 = about 20 pS.
* Common mode of XP/XN: a pfet four-input pair compares (VDP+VDN)/2 with (OUTP+OUTN)/2 and adds equal
* currents to both sourcing (I_L) and both sinking (I_R) splitter inputs, so it is divided alike.
* RST: one transmission gate between XP and XN (its junctions sit on both nodes alike; its channel
* charge splits evenly), the CM loop holds the common mode.
* Leakage (design-review R7): XP and XN carry the same devices: one pfet and one nfet splitter unit, the
* MOS capacitors, a buffer input gate and one side of the RST gate each.
* Buffers: 5-transistor followers, nfet_01v8_lvt pair so the input reaches CM - 0.3 V at 1.62 V, -40 C;
* tail 0.7 uA from NBIAS (sources and sinks up to 0.7 uA; R_out about 1/gm = 0.1 MOhm).
* PD high: NBIAS is cut from every gate here and the gates go to the rails; outputs float.
* Every MOSFET carries ad/as = 0.29*W um^2, pd/ps = 2*(W+0.29) um per finger (times m for m>1).

.subckt dsl OUTP OUTN VDP VDN FAST RST NBIAS PD VDD VSS

* ---- logic complements (minimum inverters) ----
XIF1 fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIF2 fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIR2 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP2 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- NBIAS gate switch: gn = NBIAS when awake, VSS in power-down ----
XGN1 NBIAS pdb gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 NBIAS PD gn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN3 gn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- integrator reference: NBIAS (W=2 L=4 -> 1 uA) scaled by W/L 1/20 -> about 50 nA ----
XMNB vbp gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet diode of 40 units W=1 L=4: 1.25 nA a unit
XPREF vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: vbp to VDD, every pfet copy off
XPDU vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- FAST gate switch: gf = vbp in FAST, VDD otherwise (the 39 extra tail units) ----
XGF1 vbp FAST gf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGF2 vbp fastb gf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGF3 gf FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- integrator pair: tail 1 unit (slow) + 39 units (FAST) ----
XMT1 tl vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tl gf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair W=10 L=4: weak inversion at 0.6-25 nA a side, 40 um^2 against offset
XMA da OUTP tl VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB db OUTN tl VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet diode loads, 20 units W=1 L=4
XNAD da da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD db db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1-unit copies (1/20): NA1 sinks for XN, NA2 feeds pfet diode PAD (sources for XP); mirror for B
XNA1 snn da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 pa da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 snp db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 pb db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAD pa pa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 spp pa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 spn pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- common-mode loop: pfet four-input pair, tail 1 unit (slow) + 39 (FAST) ----
XMCT1 tc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT2 tc gf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 nl VDP tc VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 nl VDN tc VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 nr OUTP tc VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 nr OUTN tc VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLD nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRD nr nr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I_L/20 sourced into both pfet splitter inputs, I_R/20 sunk from both nfet splitter inputs
XNL1 pcm nl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMD pcm pcm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMP spp pcm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMN spn pcm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR1 snp nr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2 snn nr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- cascode biases: 1.25 nA into small diodes (W=0.5 L=10) so the splitter sources sit 0.2-0.35 V
*      from the rail in slow mode and stay above 0.1 V when the one unit carries the FAST current ----
XPVC vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNVC vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNVC2 vcp vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPVCP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- dump-gate switches: gcn = vcn slow / VSS FAST; gcp = vcp slow / VDD FAST ----
XGC1 vcn fastb gcn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC2 vcn FAST gcn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC3 gcn FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC4 vcp fastb gcp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC5 vcp FAST gcp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC6 gcp fastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- splitters: 1 unit (W=2 L=2) to the integrating node, 39 units to the rail ----
XKPXP XP vcp spp VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPDP VSS gcp spp VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=39 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKNXP XP vcn snp VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKNDP VDD gcn snp VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=39 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPXN XN vcp spn VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPDN VSS gcp spn VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=39 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKNXN XN vcn snn VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKNDN VDD gcn snn VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=39 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- integrating capacitors, 135 pF a side: nfet (S/D/B on VSS) in parallel with pfet (S/D/B on VDD),
*      so one of them is inverted over the whole 0.5-1.1 V range; 19 x 400 um^2 each ----
XCNP VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=19 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPP VDD XP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 m=19 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNN VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=19 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPN VDD XN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 m=19 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- RST: one transmission gate XP-XN (nfet 0.42/0.5, pfet 0.42/0.5), even channel charge ----
XRN XP RST XN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP XP rstb XN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- buffers: 5T followers, nfet_01v8_lvt pair W=20 L=2, pfet mirror W=4 L=4, tail W=1.4 L=4 -> 0.7 uA ----
XBTP tbp gn VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XB1P bmp XP tbp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2P VDP VDP tbp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBMP bmp bmp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBOP VDP bmp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output compensation: 0.5 pF MIM makes the output pole dominant over the mirror pole
XCBP VDP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

XBTN tbn gn VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XB1N bmn XN tbn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2N VDN VDN tbn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBMN bmn bmn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBON VDN bmn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBN VDN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends dsl
