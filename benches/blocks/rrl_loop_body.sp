* rrl loop body (included by rrl_loop_CORNER.sp): the RRL closed around a stand-in of Gm1 + CHout +
* Gm2 + the main loop. The stand-in turns the offset current ios plus Gm3's differential current into
* FP/FN into a chopped OUT, R_x (ios + i_gm3) chop(t), through the main loop's first-order response
* (4 us, a 40 kHz crossover), as the whole circuit does to first order.
* Timeline as the sequencer's (n_rst = 3, n_fast = 15): PD falls at 0.1 ms, RST at 0.425 ms, FAST at
* 1.625 ms. ios steps from 0
* to {ios} at 0.1 ms (the offset present from power-up) and by a further {ios}/4 at 2.2 ms (a step in
* slow mode). OUT carries DSL DC besides, in three runs: none, 200 mV from the start (the quiet runs at
* ss_cold left 114-240 mV), and 200 mV arriving in 20 us at 0.6 ms, after RST's release, as when OUT
* leaves the rail. OUT's common mode wakes up as in the quiet runs at ss_cold: from 0 V to 0.3 V below
* VDD shortly after PD falls, and back to VDD/2 before 0.3 ms, so the sense capacitors take that step
* during RST. FAST toggles as in the circuit; the block does not use it. The residual ios + i_gm3 is read through a 30 us low-pass (RRES, CRES), which removes the
* 10 kHz part that R_z passes to Gm3 and keeps the loop's own response.
.include ../../cells/rrl.spice
.include ../../cells/chop_tg.spice
.include ../../cells/clkgen.spice
.include ../../cells/bias.spice

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb ib 1u
XB ib pd nb pb vcmi vcmo vddb 0 bias

* CLK 10 kHz with 5 ns edges through 100 Ohm into the real clock generator
VCLK clks 0 PULSE(0 {vdd} 25u 5n 5n {50u-5n} 100u)
RCLK clks clk 100
XCG clk pd p1 p1b p2 p2b vdd 0 clkgen

* logic: PD, RST, FAST through 1 kOhm with 5 ns edges
VPD pds 0 PWL(0 {vdd} 0.1m {vdd} {0.1m+5n} 0)
VRST rsts 0 PWL(0 {vdd} 0.425m {vdd} {0.425m+5n} 0)
VFAST fasts 0 PWL(0 {vdd} 1.625m {vdd} {1.625m+5n} 0)
RPD pds pd 1k
RRST rsts rst 1k
RFAST fasts fast 1k

* Gm1's fold nodes held at {vfold}; Gm3's current into each read in VFP/VFN
VFP fp 0 {vfold}
VFN fn 0 {vfold}

* stand-in: chopped fold-node current into R_x with the main loop's 4 us
VIOS iosv 0 PWL(0 0 0.1m 0 {0.1m+1u} {ios} 2.2m {ios} {2.2m+1u} {1.25*ios})
BX 0 x I = (v(iosv) + i(VFP) - i(VFN)) * (v(p1) - v(p2)) / {vdd}
RX x 0 {rx}
CX x 0 {4u/rx}
VCM cm 0 PWL(0 0 0.11m 0 0.14m {vdd-0.3} 0.25m {vdd-0.3} 0.3m {vdd/2})
EOP op cm x 0 0.5
EON on cm x 0 -0.5
VDCP opd op 0
VDCN ond on 0
VDCSTEP dcstep 0 PWL(0 0 0.6m 0 0.62m 1)
EDCP ope opd dcstep 0 0
EDCN one ond dcstep 0 0
ROP ope outp 500
RON one outn 500
CLP outp 0 5p
CLN outn 0 5p

* residual, low-passed: v(resf) = ios + i_gm3 in A, through 30 us
BRES 0 resf I = v(iosv) + i(VFP) - i(VFN)
RRES resf 0 1
CRES resf 0 30u

XR outp outn fp fn p1 p1b p2 p2b fast rst nb pd vdd 0 rrl

.control
set num_threads=1
echo "---- rrl loop figures (schematic) ----"
compose dc_start values 0 0.2 0
compose dc_late values 0 0 0.2
foreach run 0 1 2
let vdc_half = dc_start[$run]/2
let vdc_neg = -vdc_half
let late_half = dc_late[$run]/2
let late_neg = -late_half
alter VDCP dc = $&vdc_half
alter VDCN dc = $&vdc_neg
alter @EDCP[gain] = $&late_half
alter @EDCN[gain] = $&late_neg
tran 0.2u 3.2m 0 0.5u
let dc_start_mv = 1000*dc_start[$run]
let dc_late_mv = 1000*dc_late[$run]
echo "==== DSL DC at OUT (mV): $&dc_start_mv from the start, $&dc_late_mv more from 0.6 ms"
meas tran ios_val find v(iosv) at=1m
let irel = v(resf) / ios_val
meas tran ir_pre find v(xr.ir) at=0.42m
meas tran ir_hold find v(xr.ir) at=0.37m
meas tran ir_end find v(xr.ir) at=0.7m
meas tran int_rel find v(xr.int) at=0.43m
meas tran ia_pre find v(xr.ia) at=0.42m
meas tran ia_early find v(xr.ia) at=0.375m
meas tran ia_bal avg v(xr.ia) from=2.1m to=2.2m
meas tran r_rel avg irel from=0.43m to=0.44m
meas tran t_rel_e when irel=0.3679 fall=1 td=0.43m
meas tran r_min min irel from=0.43m to=2.2m
meas tran r_w avg irel from=2.1m to=2.2m
meas tran t_step_e when irel=0.092 fall=1 td=2.2m
meas tran s_min min irel from=2.2m to=3.2m
meas tran s_end avg irel from=3.1m to=3.2m
meas tran s_area integ irel from=2.2m to=3.2m
let ir_settle_mv = 1000*(ir_end - ir_pre)
let ir_hold_mv = 1000*(ir_pre - ir_hold)
let step_mv = 1000*(int_rel - ir_pre)
let ia_start_mv = 1000*(ia_pre - ia_bal)
let ia_last_mv = 1000*(ia_pre - ia_early)
let tau_release_ms = (t_rel_e - 0.425e-3)*1000
let tau_step_ms = (t_step_e - 2.2e-3)*1000
let undershoot_release_pct = -100*r_min
let undershoot_step_pct = -100*(s_min - s_end)/0.25
let tau_area_ms = 1000*(s_area - s_end*1m)/0.25
echo "IR from RST fall to 0.7 ms (mV), INT-IR just after the release (mV), IA at RST's fall less"
echo "its level at balance and less its level half a chopper period earlier (mV), IR's move over the"
echo "last 50 us before RST falls (mV; the reset levels must hold within 2 mV):"
print ir_settle_mv step_mv ia_start_mv ia_last_mv ir_hold_mv
echo "release with the offset current ios: residual/ios at the release, 1/e time (ms),"
echo "undershoot (% of ios), residual/ios at 2.1-2.2 ms (the window opens at 2.1 ms):"
print r_rel tau_release_ms undershoot_release_pct r_w
echo "step of ios/4 at 2.2 ms: 1/e time (ms), undershoot (% of the step), residual/ios at 3.1-3.2 ms,"
echo "and the residual's area over the step's (ms; the time constant of a first-order decay, which"
echo "the 10 kHz left on the residual does not move as it moves the 1/e crossing by up to 50 us):"
print tau_step_ms undershoot_step_pct s_end tau_area_ms
* the DC that reaches CHsns's inputs, XP-XN averaged over whole chopper periods (the old cell has no XP/XN)
let xpn = v(xr.xp) - v(xr.xn)
meas tran xdc_1 avg xpn from=0.625m to=0.725m
meas tran xdc_2 avg xpn from=0.725m to=0.825m
meas tran xdc_3 avg xpn from=0.825m to=0.925m
let xdc_1_mv = 1000*xdc_1
let xdc_2_mv = 1000*xdc_2
let xdc_3_mv = 1000*xdc_3
echo "DC at XP-XN over the periods from 0.625, 0.725 and 0.825 ms (mV):"
print xdc_1_mv xdc_2_mv xdc_3_mv
* XP/XN's common mode is held only during RST: where it starts, it stays
let xcm = (v(xr.xp) + v(xr.xn))/2
meas tran cms_rel find v(xr.cms) at=0.42m
meas tran cms_end avg v(xr.cms) from=2.1m to=2.2m
meas tran xcm_end avg xcm from=2.1m to=2.2m
echo "CMS at RST's fall and at 2.1-2.2 ms, XP/XN's common mode at 2.1-2.2 ms (V):"
print cms_rel cms_end xcm_end
end
.endc
