* rrl DC body (included by rrl_dc_CORNER.sp): operating point, integrator gain and offset, Gm3's
* transconductance and range, supply current. Choppers held in P1, loop open.
.include ../../cells/rrl.spice
.include ../../cells/chop_tg.spice

* NBIAS: the bias block's diode (nfet W=2 L=4) on 1 uA, fed from its own supply
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the bias block's power-down switch: NBIAS to VSS while PD is high
XNBPD nb pd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUT at vdd/2 through Gm2's output resistance (10 kOhm). The sense capacitors block DC, so the
* demodulated input vd goes in at CHsns's own inputs XP/XN, about the cell's
* own common mode CMS; choppers held in P1
VCM cm 0 {vdd/2}
VD vd 0 0
ROP cm outp 10k
RON cm outn 10k
EXP xr.xp xr.cms vd 0 0.5
EXN xr.xn xr.cms vd 0 -0.5
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
* fold nodes held at {vfold} (Gm1's fold level), currents read in VFP/VFN
VFP fp 0 {vfold}
VFN fn 0 {vfold}
VFAST fast 0 0
VRST rst 0 0
VPD pd 0 0
.csparam vh={vdd}

XR outp outn fp fn p1 p1b p2 p2b fast rst nb pd vdd 0 rrl

.control
set num_threads=1
echo "---- rrl DC figures (schematic) ----"
op
let iblock = -i(VDD)
let igm3_tail = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[id]
let vsd_gm3_tail = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[vds]
let vdsat_gm3_tail = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[vdsat]
let iint_tail = @m.xr.xmi5.msky130_fd_pr__nfet_01v8[id]
let iir = @m.xr.xmi9.msky130_fd_pr__nfet_01v8[id]
let iref = -@m.xr.xmr2.msky130_fd_pr__pfet_01v8[id]
let ipt = -@m.xr.xmg4.msky130_fd_pr__pfet_01v8[id]
print iblock igm3_tail vsd_gm3_tail vdsat_gm3_tail iint_tail iir iref ipt
print v(xr.ia) v(xr.iar) v(xr.ir) v(xr.ci) v(xr.ib2) v(xr.in2) v(xr.ga) v(xr.gb) v(xr.cg)
* the sense side: CMS and its stack's current, and one input's gate capacitance C_g (the six devices
* on SP), which CHsns swaps between XP and XN
let icms = -@m.xr.xmcd.msky130_fd_pr__pfet_01v8[id]
let cg_sp = @m.xr.xmi1a.msky130_fd_pr__nfet_01v8[cgg] + @m.xr.xmi1b.msky130_fd_pr__nfet_01v8[cgg] + @m.xr.xmi1c.msky130_fd_pr__nfet_01v8[cgg] + @m.xr.xmi1d.msky130_fd_pr__nfet_01v8[cgg] + @m.xr.xmi1e.msky130_fd_pr__nfet_01v8[cgg] + @m.xr.xmi1f.msky130_fd_pr__nfet_01v8[cgg]
print v(xr.cms) icms cg_sp
* integrator transfer: INT against the demodulated input vd
dc VD -3m 3m 10u
let din = deriv(v(xr.int))
let dgm3 = deriv(i(VFP) - i(VFN))/deriv(v(xr.int))
meas dc vos_ir when v(xr.int)=v(xr.ir)
meas dc gain_ir find din when v(xr.int)=v(xr.ir)
meas dc int_lo min v(xr.int)
meas dc int_hi max v(xr.int)
meas dc igm3_lo min i(VFP)
meas dc igm3_hi max i(VFP)
meas dc gm3_ir find dgm3 when v(xr.int)=v(xr.ir)
let vos_mv = vos_ir*1000
echo "vd (mV) where INT = IR, integrator gain there (V/V), INT range (V):"
print vos_mv gain_ir int_lo int_hi
echo "Gm3: current into FP over the sweep (A), k_sf Gm3 at INT = IR (S):"
print igm3_lo igm3_hi gm3_ir
* Gm3 with its drains at 0.35 and 0.6 V (the fold level's range), INT = IR
alter VFP dc = 0.35
alter VFN dc = 0.35
op
let vsd_tail_035 = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[vds]
let itail_035 = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[id]
echo "Gm3 tail current (A) and Vsd (V) with FP/FN at 0.35 V, then at 0.6 V with the pair's Vsd:"
echo "itail_035 = $&itail_035"
echo "vsd_tail_035 = $&vsd_tail_035"
alter VFP dc = 0.6
alter VFN dc = 0.6
op
let vsd_tail_060 = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[vds]
let itail_060 = @m.xr.xmg3.msky130_fd_pr__pfet_01v8[id]
let vsd_pair_060 = @m.xr.xmg1.msky130_fd_pr__pfet_01v8[vds]
echo "itail_060 = $&itail_060"
echo "vsd_tail_060 = $&vsd_tail_060"
echo "vsd_pair_060 = $&vsd_pair_060"
* power-down: PD and RST high (as the sequencer holds them), NBIAS pulled low
alter VPD dc = $&vh
alter VRST dc = $&vh
op
let ipd_na = -i(VDD)*1e9
echo "power-down current of the block (nA):"
echo "ipd_na = $&ipd_na"
.endc
