* dsl: slow-mode drift and FAST-to-slow step of the DC servo loop, loaded as in the core
* OUTP = OUTN = VDD/2, each through 1 MOhm (Gm2's output resistance) with 5 pF. The integrators start at
* VDD/2 +- 0.25 V. FAST falls at 0.3 ms (RST low throughout), then the block runs slow to 6.8 ms while
* CHdsl chops the buffers' outputs through R_hp into Chp.
* mode_step_mv: 10 (Chp/Cfb) times the step of XP-XN across the FAST fall: the 2 us mean after it against
* the 2 us mean before it carried on by the FAST ramp (the mean 3 us earlier gives the slope).
* drift_uv: change of VDP-VDN over 6 ms in slow mode, one clock period's mean at each end.

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT: Gm2 stand-in at its common mode
VCM cm 0 {vdd/2}
ROP cm outp 1meg
RON cm outn 1meg
CLP outp 0 5p
CLN outn 0 5p

* LOGIC: 5 ns edges through 1 kOhm
VF fs 0 PWL(0 {vdd} 0.3m {vdd} 0.300005m 0)
RF fs fast 1k
VR rs 0 0
RR rs rst 1k
VP ps 0 0
RP ps pd 1k

XD outp outn vdp vdn fast rst nb pd vdd 0 dsl

* LOAD AS IN THE CORE: wire, CHdsl, R_hp, Chp into the gates (virtual ground stand-in)
CWP vdp 0 20f
CWN vdn 0 20f
VCLK clks 0 PULSE(0 {vdd} 25u 5n 5n {50u-5n} 100u)
RCLK clks clk 100
XCG clk 0 p1 p1b p2 p2b vdd 0 clkgen
XCH vdn vdp hy hz p1 p1b p2 p2b vdd 0 chop_tg
XRHP hy thp 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XRHN hz thn 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XCPP thp gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPN thn gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
VVG vg 0 0.4
CGP gp 0 11p
CGN gn 0 11p
RGP gp vg 1meg
RGN gn vg 1meg

* ngspice puts gmin (1e-12 S by default) across every junction: 1 pA/V on each diffusion of XP/XN,
* three times the drift allowed, and not in the kit's diode models. The bench lowers it.
.options gmin=1e-15
.ic v(xd.xp)={vdd/2+0.25} v(xd.xn)={vdd/2-0.25}
.save v(vdp) v(vdn) v(xd.xp) v(xd.xn)
.control
set num_threads=1
tran 0.2u 6.8m
let xd = v(xd.xp) - v(xd.xn)
let vd = v(vdp) - v(vdn)
* a measure that fails leaves its sentinel, and then no figure is printed
let x_ref = 1e30
let v_ref = 1e30
let x_early = 1e30
let x_pre = 1e30
let x_post = 1e30
let v_start = 1e30
let v_end = 1e30
* measures keep 7 digits, so the means are taken of the difference from a sample near them
meas tran x_ref find xd at=0.29m
meas tran v_ref find vd at=0.6m
if (x_ref < 1e29) & (v_ref < 1e29)
  let xdr = xd - x_ref
  let vdr = vd - v_ref
  meas tran x_early avg xdr from=0.2945m to=0.2965m
  meas tran x_pre avg xdr from=0.2975m to=0.2995m
  meas tran x_post avg xdr from=0.3005m to=0.3025m
  meas tran v_start avg vdr from=0.625m to=0.725m
  meas tran v_end avg vdr from=6.625m to=6.725m
end
* ngspice returns a mean even for a window past the end of the run, so the run's end is checked too
let t_end = time[length(time) - 1]
if (x_early < 1e29) & (x_pre < 1e29) & (x_post < 1e29) & (t_end >= 0.3025e-3)
  let mode_step_mv = 10 * abs(x_post - (2 * x_pre - x_early)) * 1e3
  print mode_step_mv
else
  echo "dsl: error: the mode-step measures failed"
end
if (v_start < 1e29) & (v_end < 1e29) & (t_end >= 6.725e-3)
  let drift_uv = abs(v_end - v_start) * 1e6
  print drift_uv
  let vd_held = v_ref + v_start
  print vd_held
else
  echo "dsl: error: the drift measures failed"
end
.endc
.end
