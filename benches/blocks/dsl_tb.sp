* dsl block bench: slow gm/C, FAST gm/C and slew, RST, holding 0.5 V while chopping into the load, current.
* Corner: edit the lines marked CORNER (tt 1.8 V 27 C; ss_cold: ss, 1.62 V, -40 C, res/cap high;
* ff_hot: ff, 1.98 V, 85 C, res/cap low). Run: ngspice -b dsl_tb.sp (from benches/blocks).
*
* OUTP/OUTN: vdd/2 +- vd/2 through 10 kOhm (vd from the PWL source VVD). NBIAS: the bias block's diode,
* nfet W=2 L=4 fed with 1 uA. Load a side: 50 fF of wire, R_hp = res_high_po_0p35 l=1030 (about 1 MOhm),
* CHdsl = the real chop_tg clocked by the real clkgen (CLK 10 kHz, 5 ns edges through 100 Ohm), Chp =
* cap_mim_m3_1 22x22 um (about 1 pF) into a virtual-ground stand-in: 11 pF to ground and 1 MOhm to 0.4 V.
* The integrating nodes start at vdd/2 +- 0.25 V (.ic); each run below begins as stated.
*
* Run A (clock on, 0.3 ms): 0-0.1 ms RST=1 FAST=1 vd=-1.6 V  -> (c) |XP-XN| held
*                           0.1-0.3 ms RST=0 FAST=1 vd=-1.6 V -> (b) slew of VDP and VDN, 0.12-0.22 ms
* Run D (clock on, 0.6 ms): FAST=1 vd=-10 mV                  -> (b) gm/C in FAST from d(XP-XN)/dt
* Run B (clock off, 10 ms): 0-0.1 ms RST=1, then slow, vd=-20 mV -> (a) gm/C slow from d(XP-XN)/dt
* Run C (clock on, 1.5 ms): slow, vd=0, starting from XP-XN = 0.5 V -> (d) VDP-VDN held while chopping,
*                           its drift, the buffer's peak current; (e) mean current of the block
* gm/C is reported as -(d(XP-XN)/dt)/vd (the sign of the transfer: positive when it integrates inverting).

.param vdd=1.8
* CORNER: model section, and (ss_cold, ff_hot) the rescap parameter overrides below it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
* CORNER: temperature
.temp 27
.include ../../cells/dsl.spice
.include ../../cells/chop_tg.spice
.include ../../cells/clkgen.spice

VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier output stand-in: vdd/2 +- vd/2 through 10k
VCM cm 0 {vdd/2}
VVD vd 0 pwl(0 0 1 0)
BOP ops 0 v = v(cm) + 0.5*v(vd)
BON ons 0 v = v(cm) - 0.5*v(vd)
ROP ops outp 10k
RON ons outn 10k
* logic inputs through 1k (full swing)
VF fs 0 pwl(0 0 1 0)
VR rs 0 pwl(0 0 1 0)
VP ps 0 0
.csparam vh={vdd}
RF fs fast 1k
RR rs rst 1k
RP ps pd 1k

XD outp outn vdp vdn fast rst nb pd vddd 0 dsl

* load: wire, R_hp, CHdsl, Chp, virtual-ground stand-in
CWP vdp 0 50f
CWN vdn 0 50f
XRP vdp ha 0 sky130_fd_pr__res_high_po_0p35 l=1030
XRN vdn hb 0 sky130_fd_pr__res_high_po_0p35 l=1030
VCLK clks 0 pulse(0 {vdd} 25u 5n 5n {50u-5n} 100u)
VCLKOFF clkoff 0 0
RCLK clks clk 100
XCG clk 0 p1 p1b p2 p2b vddc 0 clkgen
XCH ha hb hy hz p1 p1b p2 p2b vddc 0 chop_tg
XCPA hy gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPB hz gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
VVG vg 0 0.4
CGP gp 0 11p
CGN gn 0 11p
RGP gp vg 1meg
RGN gn vg 1meg

* ngspice's default gmin (1e-12 S across every junction) is pA at these nodes: lowered
.options gmin=1e-15
.ic v(xd.xp)={vdd/2+0.25} v(xd.xn)={vdd/2-0.25}
.save v(vdp) v(vdn) v(xd.xp) v(xd.xn) i(VDDD) v(outp) v(outn) i(VCLK)
.control
set num_threads=1
echo "---- dsl figures (schematic) ----"
* ================= Run A: clock on, RST then FAST slew =================
alter @VVD[pwl] = [ 0 -1.6 0.3m -1.6 ]
alter @VF[pwl] = [ 0 $&vh 0.3m $&vh ]
alter @VR[pwl] = [ 0 $&vh 0.1m $&vh 0.1001m 0 0.3m 0 ]
tran 100n 0.3m
let xd = v(xd.xp) - v(xd.xn)
meas tran xd_rst find xd at=0.099m
meas tran vdp_1 find v(vdp) at=0.12m
meas tran vdp_2 find v(vdp) at=0.22m
meas tran vdn_1 find v(vdn) at=0.12m
meas tran vdn_2 find v(vdn) at=0.22m
let slewp = (vdp_2 - vdp_1)/0.1m
let slewn = (vdn_2 - vdn_1)/0.1m
echo "(c) RST: XP-XN at 0.099 ms (V):"
print xd_rst
echo "(b) FAST: slew of VDP, VDN (V/s) at vd = -1.6 V, 0.12-0.22 ms:"
print slewp slewn
destroy all
* ================= Run D: clock on, FAST small signal =================
alter @VVD[pwl] = [ 0 -0.01 0.6m -0.01 ]
alter @VR[pwl] = [ 0 0 0.6m 0 ]
tran 100n 0.6m
let xd = v(xd.xp) - v(xd.xn)
meas tran xf_1 avg xd from=0.1m to=0.2m
meas tran xf_2 avg xd from=0.5m to=0.6m
meas tran ifast avg i(VDDD) from=0.1m to=0.6m
let gmc_fast = ((xf_2 - xf_1)/0.4m)/0.01
echo "(b) FAST: gm/C (1/s) from vd = -10 mV:"
print gmc_fast
echo "(e) mean IDD of the dsl in FAST (A):"
print -ifast
destroy all
* ================= Run B: clock off (CHdsl held in P2), slow =================
alter @VVD[pwl] = [ 0 -0.02 10m -0.02 ]
alter @VF[pwl] = [ 0 0 10m 0 ]
alter @VR[pwl] = [ 0 $&vh 0.1m $&vh 0.1001m 0 10m 0 ]
alter @VCLK[pulse] = [ 0 0 25u 5n 5n 50u 100u ]
tran 1u 10m
let xd = v(xd.xp) - v(xd.xn)
meas tran xs_1 avg xd from=1m to=2m
meas tran xs_2 avg xd from=9m to=10m
let gmc_slow = ((xs_2 - xs_1)/8m)/0.02
meas tran islow avg i(VDDD) from=1m to=10m
echo "(a) slow gm/C (1/s) from vd = -20 mV, clock off; f_HP = 10*gm/C/(2 pi) (Hz):"
print gmc_slow
print 10*gmc_slow/(2*3.14159265)
echo "(e) mean IDD of the dsl in slow mode (A):"
print -islow
destroy all
* ================= Run C: clock on, slow, vd = 0, holding 0.5 V =================
alter @VCLK[pulse] = [ 0 $&vh 25u 5n 5n 49.995u 100u ]
alter @VVD[pwl] = [ 0 0 1.5m 0 ]
alter @VF[pwl] = [ 0 0 1.5m 0 ]
alter @VR[pwl] = [ 0 0 1.5m 0 ]
tran 100n 1.5m
let vo = v(vdp) - v(vdn)
let xd = v(xd.xp) - v(xd.xn)
meas tran vo_1 avg vo from=0.225m to=0.325m
meas tran vo_2 avg vo from=1.325m to=1.425m
meas tran vo_min min vo from=0.2m to=1.5m
meas tran vo_max max vo from=0.2m to=1.5m
meas tran x_1 avg xd from=0.225m to=0.325m
meas tran x_2 avg xd from=1.325m to=1.425m
meas tran ihold avg i(VDDD) from=0.225m to=1.425m
meas tran ipk_max max i(VDDD) from=0.2m to=1.5m
meas tran ipk_min min i(VDDD) from=0.2m to=1.5m
echo "(d) VDP-VDN mean over a period at 0.3 and 1.4 ms (V), its min and max while chopping (V),"
echo "    XP-XN drift over 1.1 ms (V):"
print vo_1 vo_2 vo_min vo_max
print x_2-x_1
echo "(e) mean IDD of the dsl, slow, chopping into the load (A); extremes of IDD (A):"
print -ihold
print -ipk_max -ipk_min
destroy all
.endc
.end
