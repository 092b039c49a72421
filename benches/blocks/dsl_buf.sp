* dsl_buf: the buffers' input range and step response, loaded as in the core (schematic)
* XP and XN are driven by sources (the integrator's own outputs are held); each output carries 20 fF
* of wire, R_hp and Chp to a fixed plate. Run: ngspice -b dsl_buf.sp (from benches/blocks); corner by
* the lines marked CORNER (ss_cold: ss, 1.62 V, -40 C, res/cap high).
*   dc: XP and XN from CM - 0.35 V to CM + 0.35 V; the follower's error at CM -+ 0.3 V
*   tran: XP steps +10 mV at 20 us, then +0.3 V at 60 us (5 ns edges); overshoot of VDP and its
*         10 %-90 % rise, the mark of the output's phase margin

* CORNER: supply, model section, rescap overrides, temperature
.param vdd=1.62
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp -40
.include ../../cells/dsl.spice

VDD vdd 0 {vdd}
IB vdd nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCM cm 0 {vdd/2}
ROP cm outp 1meg
RON cm outn 1meg
VF fast 0 0
VR rst 0 0
VP pd 0 0
XD outp outn vdp vdn fast rst nb pd vdd 0 dsl

VXP xd.xp 0 dc {vdd/2} pwl(0 {vdd/2} 20u {vdd/2} 20.005u {vdd/2+0.01} 60u {vdd/2+0.01} 60.005u {vdd/2+0.31})
VXN xd.xn 0 {vdd/2}

CWP vdp 0 20f
CWN vdn 0 20f
XRHP vdp thp 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XRHN vdn thn 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XCPP thp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPN thn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.csparam vhalf={vdd/2}
.control
set num_threads=1
* input range: both followers swept together
let lo = vhalf - 0.35
let hi = vhalf + 0.35
let at_lo = vhalf - 0.3
let at_hi = vhalf + 0.3
dc VXN $&lo $&hi 0.01
let err = (v(vdn) - v(xd.xn)) * 1e3
meas dc err_low_mv find err at=$&at_lo
meas dc err_high_mv find err at=$&at_hi
print err_low_mv err_high_mv
destroy all
tran 5n 100u
let step = v(vdp)
meas tran v0 avg step from=15u to=19.9u
meas tran v1 avg step from=50u to=59.9u
meas tran vmax max step from=20u to=59.9u
let th10 = v0 + 0.1 * (v1 - v0)
let th90 = v0 + 0.9 * (v1 - v0)
meas tran t10 when step=$&th10 rise=1 from=20u
meas tran t90 when step=$&th90 rise=1 from=20u
let overshoot_pct = 100 * (vmax - v1) / (v1 - v0)
let rise_ns = (t90 - t10) * 1e9
print overshoot_pct rise_ns
meas tran w1 avg step from=90u to=99.9u
meas tran wmax max step from=60u to=99.9u
let big_overshoot_pct = 100 * (wmax - w1) / (w1 - v1)
print big_overshoot_pct
.endc
.end
