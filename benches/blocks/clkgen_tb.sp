* clkgen block bench: gap, edges into the chopper load, active and power-down current.
* Corner: edit the three lines marked CORNER (tt 1.8 V 27 C; ss_cold: ss, 1.62 V, -40 C, res/cap high;
* ff_hot: ff, 1.98 V, 85 C, res/cap low). Run: ngspice -b clkgen_tb.sp (from benches/blocks).
* CLK: 10 kHz, 5 ns edges through 100 Ohm. PD high from 0 to 110 us (clock running), then low.
* Load per line: 5 real chop_tg quads (CHin, CHfb, CHdsl, CHsns and one spare for the RRL's second use)
* with their switch nodes biased, plus a MIM cap standing in for Gm1's internal output chopper
* (about 16 switches of W=2 L=0.15 per phase, about 60-80 fF) and 50 fF of wire per line.
* Figures: gaps between phases (50 % and the strict thresholds: the phase that turns off is past 10 %/90 %
* on both its lines before the other starts past 10 %/90 %), 10-90 % edges of all four lines, mean IDD of
* clkgen over one active clock period and over one clock period in power-down.

.param vdd=1.8
* CORNER: model section, and (ss_cold, ff_hot) the rescap parameter overrides below it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
* CORNER: temperature
.temp 27
.include ../../cells/clkgen.spice
.include ../../cells/chop_tg.spice

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 25u 5n 5n {50u-5n} 100u)
RCLK clks clk 100
VPD pds 0 pwl(0 {vdd} 110u {vdd} 110.005u 0)
RPD pds pd 100
XCG clk pd p1 p1b p2 p2b vdd 0 clkgen

* chopper loads: switch nodes at mid-rail through 10k, capacitor side 1 pF each
VCM cm 0 {vdd/2}
XL1 a1 b1 y1 z1 p1 p1b p2 p2b vddl 0 chop_tg
XL2 a2 b2 y2 z2 p1 p1b p2 p2b vddl 0 chop_tg
XL3 a3 b3 y3 z3 p1 p1b p2 p2b vddl 0 chop_tg
XL4 a4 b4 y4 z4 p1 p1b p2 p2b vddl 0 chop_tg
XL5 a5 b5 y5 z5 p1 p1b p2 p2b vddl 0 chop_tg
RA1 cm a1 10k
RB1 cm b1 10k
RA2 cm a2 10k
RB2 cm b2 10k
RA3 cm a3 10k
RB3 cm b3 10k
RA4 cm a4 10k
RB4 cm b4 10k
RA5 cm a5 10k
RB5 cm b5 10k
CY1 y1 0 1p
CZ1 z1 0 1p
CY2 y2 0 1p
CZ2 z2 0 1p
CY3 y3 0 1p
CZ3 z3 0 1p
CY4 y4 0 1p
CZ4 z4 0 1p
CY5 y5 0 1p
CZ5 z5 0 1p
* Gm1's output chopper stand-in, per line (kit MIM, 6x6 um)
XCG1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG3 p2 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG4 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* wire
CW1 p1 0 50f
CW2 p1b 0 50f
CW3 p2 0 50f
CW4 p2b 0 50f

.save v(vdd) v(clk) v(pd) v(p1) v(p1b) v(p2) v(p2b) i(VDD)
.control
set num_threads=1
tran 0.5n 300u 0 0.5n
let n1 = v(p1)/v(vdd)
let n1b = v(p1b)/v(vdd)
let n2 = v(p2)/v(vdd)
let n2b = v(p2b)/v(vdd)
* ---- power-down: outputs static, current over one clock period with the clock running ----
meas tran ipd avg i(VDD) from=5u to=105u
meas tran p1pd min n1 from=5u to=105u
meas tran p1bpd max n1b from=5u to=105u
meas tran p2pd max n2 from=5u to=105u
meas tran p2bpd min n2b from=5u to=105u
* ---- active: one clock period from 125 us ----
meas tran iact avg i(VDD) from=125u to=225u
* CLK falls at 175 us: P1 falls, P1B rises, then P2 rises, P2B falls
meas tran t1f50 when n1=0.5 fall=1 from=170u
meas tran t2r50 when n2=0.5 rise=1 from=170u
meas tran t1f10 when n1=0.1 fall=1 from=170u
meas tran t1bf90 when n1b=0.9 rise=1 from=170u
meas tran t2r10 when n2=0.1 rise=1 from=170u
meas tran t2bf90 when n2b=0.9 fall=1 from=170u
* CLK rises at 225 us: P2 falls, then P1 rises
meas tran t2f50 when n2=0.5 fall=1 from=220u
meas tran t1r50 when n1=0.5 rise=1 from=220u
meas tran t2f10 when n2=0.1 fall=1 from=220u
meas tran t2bf90b when n2b=0.9 rise=1 from=220u
meas tran t1r10 when n1=0.1 rise=1 from=220u
meas tran t1bf90b when n1b=0.9 fall=1 from=220u
* edges 10-90 %
meas tran tr_p1 trig n1 val=0.1 rise=1 from=220u targ n1 val=0.9 rise=1 from=220u
meas tran tf_p1 trig n1 val=0.9 fall=1 from=170u targ n1 val=0.1 fall=1 from=170u
meas tran tr_p2 trig n2 val=0.1 rise=1 from=170u targ n2 val=0.9 rise=1 from=170u
meas tran tf_p2 trig n2 val=0.9 fall=1 from=220u targ n2 val=0.1 fall=1 from=220u
meas tran tr_p1b trig n1b val=0.1 rise=1 from=170u targ n1b val=0.9 rise=1 from=170u
meas tran tf_p1b trig n1b val=0.9 fall=1 from=220u targ n1b val=0.1 fall=1 from=220u
meas tran tr_p2b trig n2b val=0.1 rise=1 from=220u targ n2b val=0.9 rise=1 from=220u
meas tran tf_p2b trig n2b val=0.9 fall=1 from=170u targ n2b val=0.1 fall=1 from=170u
* strict gap: earliest turn-on threshold of the rising phase minus latest turn-off of the falling phase
let ga = vector(4)
let ga[0] = t2r10 - t1f10
let ga[1] = t2r10 - t1bf90
let ga[2] = t2bf90 - t1f10
let ga[3] = t2bf90 - t1bf90
let gb = vector(4)
let gb[0] = t1r10 - t2f10
let gb[1] = t1r10 - t2bf90b
let gb[2] = t1bf90b - t2f10
let gb[3] = t1bf90b - t2bf90b
let edges = vector(8)
let edges[0] = tr_p1
let edges[1] = tf_p1
let edges[2] = tr_p2
let edges[3] = tf_p2
let edges[4] = tr_p1b
let edges[5] = tf_p1b
let edges[6] = tr_p2b
let edges[7] = tf_p2b
echo "---- clkgen figures (schematic) ----"
print -ipd*1e9
print -iact*1e9
print p1pd p1bpd p2pd p2bpd
print (t2r50-t1f50)*1e9 (t1r50-t2f50)*1e9
print vecmin(ga)*1e9 vecmin(gb)*1e9
print tr_p1*1e9 tf_p1*1e9 tr_p2*1e9 tf_p2*1e9
print tr_p1b*1e9 tf_p1b*1e9 tr_p2b*1e9 tf_p2b*1e9
print vecmax(edges)*1e9
.endc
.end
