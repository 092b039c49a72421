* dsl_cm: step response of the common-mode loop in FAST (schematic)
* OUTP = OUTN = VDD/2 through 1 MOhm; FAST high; the integrators start at VDD/2 +- 0.25 V. A 20 nA
* current (a bench source on each integrating node, the same sign) runs from 100 us to 140 us; the
* common mode of XP/XN must come back without ringing. Run: ngspice -b dsl_cm.sp (from
* benches/blocks); corner by the lines marked CORNER (tt: 1.8 V, 27 C).

* CORNER: supply, model section, rescap overrides, temperature
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/dsl.spice

VDD vdd 0 {vdd}
IB vdd nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCM cm 0 {vdd/2}
ROP cm outp 1meg
RON cm outn 1meg
VF fs 0 {vdd}
RF fs fast 1k
VR rst 0 0
VP pd 0 0
XD outp outn vdp vdn fast rst nb pd vdd 0 dsl
CWP vdp 0 20f
CWN vdn 0 20f
XRHP vdp thp 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XRHN vdn thn 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XCPP thp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPN thn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
IKP 0 xd.xp pulse(0 20n 100u 1u 1u 40u 1)
IKN 0 xd.xn pulse(0 20n 100u 1u 1u 40u 1)

.ic v(xd.xp)={vdd/2+0.25} v(xd.xn)={vdd/2-0.25}
.control
set num_threads=1
tran 0.1u 400u
let cmx = (v(xd.xp) + v(xd.xn)) / 2
meas tran cm0 avg cmx from=80u to=99u
meas tran cm_peak max cmx from=100u to=400u
meas tran cm_low min cmx from=140u to=400u
meas tran cm_end avg cmx from=380u to=400u
let cm_peak_mv = (cm_peak - cm0) * 1e3
let cm_undershoot_pct = 100 * (cm0 - cm_low) / (cm_peak - cm0)
let cm_left_mv = (cm_end - cm0) * 1e3
print cm_peak_mv cm_undershoot_pct cm_left_mv
.endc
.end
