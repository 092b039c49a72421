* dsl_noise: noise of the two buffers at VDP-VDN over 0.5-100 Hz (schematic)
* XP and XN are held by sources at VDD/2 +- 0.25 V, so the integrator's own noise goes into them and
* what is left at VDP-VDN is the buffers', the CM averaging resistors' and the bias's. Each output is
* loaded with R_hp and Chp (CHdsl cannot chop in .noise). Run: ngspice -b dsl_noise.sp (from
* benches/blocks); corner by the lines marked CORNER (ff_hot: ff, 1.98 V, 85 C, res/cap low).

* CORNER: supply, model section, rescap overrides, temperature
.param vdd=1.98
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.temp 85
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

* the integrating nodes held
VXP xd.xp 0 {vdd/2+0.25} ac 1
VXN xd.xn 0 {vdd/2-0.25}

* load a side: R_hp into Chp
XRHP vdp thp 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XRHN vdn thn 0 sky130_fd_pr__res_high_po w=0.35 l=1020
XCPP thp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPN thn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1
op
let vdp_err_mv = (v(vdp) - v(xd.xp)) * 1e3
let vdn_err_mv = (v(vdn) - v(xd.xn)) * 1e3
print vdp_err_mv vdn_err_mv
noise v(vdp,vdn) VXP dec 20 0.5 100 1
setplot noise2
let buf_noise_uvrms = onoise_total * 1e6
print buf_noise_uvrms
echo "largest contributions (Vrms over 0.5-100 Hz):"
print onoise_total.m.xd.xb1p.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xd.xb2p.msky130_fd_pr__nfet_01v8_lvt
print onoise_total.m.xd.xbop.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xd.xbmp.msky130_fd_pr__pfet_01v8_lvt
print onoise_total.m.xd.xbtp.msky130_fd_pr__nfet_01v8
.endc
.end
