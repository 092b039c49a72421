* chop_in block bench at ss_cold under the kit's mismatch: R_on of the four main gates of 40 quads
* and dRon = Ron1 + Ron2 - Ron3 - Ron4 of each (the difference of CHin's two gate pairs,
* design-review R36). Power-down is released at 1 us; P1 is high from 5.1 to 54.9 us, P2 from 55.1
* to 104.9 us. A and B sit at vdd/2 by a source, Y and Z 1 mV above it by sources, so each Y and Z
* source carries 1 mV over the R_on of the gate that conducts: A-Y (Ron1) and B-Z (Ron2) late in P1,
* A-Z (Ron3) and B-Y (Ron4) late in P2. Every quad draws its own devices under a fixed seed. Run:
* ngspice -b chop_in_mc.sp (from benches/blocks); prints each quad's four R_on and dRon, then the
* mean and sigma of R_on and of dRon over the quads (Ohm).
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.option seed=7
.temp -40
.param vdd=1.62
* QUAD: chop_in; for chop_tg, sed 's/ pd vdd 0 chop_in/ vdd 0 chop_tg/' (the quads' lines below)
.include ../../cells/chop_in.spice
.include ../../cells/chop_tg.spice

VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
* phases with 5 ns edges and 100 ns gaps, through 100 Ohm: one clkgen would be loaded by 40 quads
VP1 p1s 0 pulse(0 {vdd} 5.1u 5n 5n 49.8u 100u)
VP1B p1bs 0 pulse({vdd} 0 5.1u 5n 5n 49.8u 100u)
VP2 p2s 0 pulse(0 {vdd} 55.1u 5n 5n 49.8u 100u)
VP2B p2bs 0 pulse({vdd} 0 55.1u 5n 5n 49.8u 100u)
RP1 p1s p1 100
RP1B p1bs p1b 100
RP2 p2s p2 100
RP2B p2bs p2b 100
VM m 0 {vdd/2}

* QUADS
VY0 y0 m 1m
VZ0 z0 m 1m
XQ0 m m y0 z0 p1 p1b p2 p2b pd vdd 0 chop_in
VY1 y1 m 1m
VZ1 z1 m 1m
XQ1 m m y1 z1 p1 p1b p2 p2b pd vdd 0 chop_in
VY2 y2 m 1m
VZ2 z2 m 1m
XQ2 m m y2 z2 p1 p1b p2 p2b pd vdd 0 chop_in
VY3 y3 m 1m
VZ3 z3 m 1m
XQ3 m m y3 z3 p1 p1b p2 p2b pd vdd 0 chop_in
VY4 y4 m 1m
VZ4 z4 m 1m
XQ4 m m y4 z4 p1 p1b p2 p2b pd vdd 0 chop_in
VY5 y5 m 1m
VZ5 z5 m 1m
XQ5 m m y5 z5 p1 p1b p2 p2b pd vdd 0 chop_in
VY6 y6 m 1m
VZ6 z6 m 1m
XQ6 m m y6 z6 p1 p1b p2 p2b pd vdd 0 chop_in
VY7 y7 m 1m
VZ7 z7 m 1m
XQ7 m m y7 z7 p1 p1b p2 p2b pd vdd 0 chop_in
VY8 y8 m 1m
VZ8 z8 m 1m
XQ8 m m y8 z8 p1 p1b p2 p2b pd vdd 0 chop_in
VY9 y9 m 1m
VZ9 z9 m 1m
XQ9 m m y9 z9 p1 p1b p2 p2b pd vdd 0 chop_in
VY10 y10 m 1m
VZ10 z10 m 1m
XQ10 m m y10 z10 p1 p1b p2 p2b pd vdd 0 chop_in
VY11 y11 m 1m
VZ11 z11 m 1m
XQ11 m m y11 z11 p1 p1b p2 p2b pd vdd 0 chop_in
VY12 y12 m 1m
VZ12 z12 m 1m
XQ12 m m y12 z12 p1 p1b p2 p2b pd vdd 0 chop_in
VY13 y13 m 1m
VZ13 z13 m 1m
XQ13 m m y13 z13 p1 p1b p2 p2b pd vdd 0 chop_in
VY14 y14 m 1m
VZ14 z14 m 1m
XQ14 m m y14 z14 p1 p1b p2 p2b pd vdd 0 chop_in
VY15 y15 m 1m
VZ15 z15 m 1m
XQ15 m m y15 z15 p1 p1b p2 p2b pd vdd 0 chop_in
VY16 y16 m 1m
VZ16 z16 m 1m
XQ16 m m y16 z16 p1 p1b p2 p2b pd vdd 0 chop_in
VY17 y17 m 1m
VZ17 z17 m 1m
XQ17 m m y17 z17 p1 p1b p2 p2b pd vdd 0 chop_in
VY18 y18 m 1m
VZ18 z18 m 1m
XQ18 m m y18 z18 p1 p1b p2 p2b pd vdd 0 chop_in
VY19 y19 m 1m
VZ19 z19 m 1m
XQ19 m m y19 z19 p1 p1b p2 p2b pd vdd 0 chop_in
VY20 y20 m 1m
VZ20 z20 m 1m
XQ20 m m y20 z20 p1 p1b p2 p2b pd vdd 0 chop_in
VY21 y21 m 1m
VZ21 z21 m 1m
XQ21 m m y21 z21 p1 p1b p2 p2b pd vdd 0 chop_in
VY22 y22 m 1m
VZ22 z22 m 1m
XQ22 m m y22 z22 p1 p1b p2 p2b pd vdd 0 chop_in
VY23 y23 m 1m
VZ23 z23 m 1m
XQ23 m m y23 z23 p1 p1b p2 p2b pd vdd 0 chop_in
VY24 y24 m 1m
VZ24 z24 m 1m
XQ24 m m y24 z24 p1 p1b p2 p2b pd vdd 0 chop_in
VY25 y25 m 1m
VZ25 z25 m 1m
XQ25 m m y25 z25 p1 p1b p2 p2b pd vdd 0 chop_in
VY26 y26 m 1m
VZ26 z26 m 1m
XQ26 m m y26 z26 p1 p1b p2 p2b pd vdd 0 chop_in
VY27 y27 m 1m
VZ27 z27 m 1m
XQ27 m m y27 z27 p1 p1b p2 p2b pd vdd 0 chop_in
VY28 y28 m 1m
VZ28 z28 m 1m
XQ28 m m y28 z28 p1 p1b p2 p2b pd vdd 0 chop_in
VY29 y29 m 1m
VZ29 z29 m 1m
XQ29 m m y29 z29 p1 p1b p2 p2b pd vdd 0 chop_in
VY30 y30 m 1m
VZ30 z30 m 1m
XQ30 m m y30 z30 p1 p1b p2 p2b pd vdd 0 chop_in
VY31 y31 m 1m
VZ31 z31 m 1m
XQ31 m m y31 z31 p1 p1b p2 p2b pd vdd 0 chop_in
VY32 y32 m 1m
VZ32 z32 m 1m
XQ32 m m y32 z32 p1 p1b p2 p2b pd vdd 0 chop_in
VY33 y33 m 1m
VZ33 z33 m 1m
XQ33 m m y33 z33 p1 p1b p2 p2b pd vdd 0 chop_in
VY34 y34 m 1m
VZ34 z34 m 1m
XQ34 m m y34 z34 p1 p1b p2 p2b pd vdd 0 chop_in
VY35 y35 m 1m
VZ35 z35 m 1m
XQ35 m m y35 z35 p1 p1b p2 p2b pd vdd 0 chop_in
VY36 y36 m 1m
VZ36 z36 m 1m
XQ36 m m y36 z36 p1 p1b p2 p2b pd vdd 0 chop_in
VY37 y37 m 1m
VZ37 z37 m 1m
XQ37 m m y37 z37 p1 p1b p2 p2b pd vdd 0 chop_in
VY38 y38 m 1m
VZ38 z38 m 1m
XQ38 m m y38 z38 p1 p1b p2 p2b pd vdd 0 chop_in
VY39 y39 m 1m
VZ39 z39 m 1m
XQ39 m m y39 z39 p1 p1b p2 p2b pd vdd 0 chop_in

.save v(p1) v(p2) i(VY0) i(VZ0) i(VY1) i(VZ1) i(VY2) i(VZ2) i(VY3) i(VZ3) i(VY4) i(VZ4) i(VY5)
+ i(VZ5) i(VY6) i(VZ6) i(VY7) i(VZ7) i(VY8) i(VZ8) i(VY9) i(VZ9) i(VY10) i(VZ10) i(VY11) i(VZ11)
+ i(VY12) i(VZ12) i(VY13) i(VZ13) i(VY14) i(VZ14) i(VY15) i(VZ15) i(VY16) i(VZ16) i(VY17) i(VZ17)
+ i(VY18) i(VZ18) i(VY19) i(VZ19) i(VY20) i(VZ20) i(VY21) i(VZ21) i(VY22) i(VZ22) i(VY23) i(VZ23)
+ i(VY24) i(VZ24) i(VY25) i(VZ25) i(VY26) i(VZ26) i(VY27) i(VZ27) i(VY28) i(VZ28) i(VY29) i(VZ29)
+ i(VY30) i(VZ30) i(VY31) i(VZ31) i(VY32) i(VZ32) i(VY33) i(VZ33) i(VY34) i(VZ34) i(VY35) i(VZ35)
+ i(VY36) i(VZ36) i(VY37) i(VZ37) i(VY38) i(VZ38) i(VY39) i(VZ39)
.control
set num_threads=1
tran 10n 100u 0 10n
let r1 = vector(40)
let r2 = vector(40)
let r3 = vector(40)
let r4 = vector(40)
let k = 0
while k < 40
  meas tran iy1 find i(VY$&k) at=45u
  meas tran iz1 find i(VZ$&k) at=45u
  meas tran iy2 find i(VY$&k) at=95u
  meas tran iz2 find i(VZ$&k) at=95u
  let r1[k] = 1m/abs(iy1)
  let r2[k] = 1m/abs(iz1)
  let r4[k] = 1m/abs(iy2)
  let r3[k] = 1m/abs(iz2)
  let k = k + 1
end
let dron = r1 + r2 - r3 - r4
echo "---- chop_in R_on at ss_cold, kit mismatch, 40 quads (schematic), Ohm ----"
print r1 r2 r3 r4 dron
let m1 = mean(r1)
let s1 = sqrt(mean((r1 - m1)^2))
let md = mean(dron)
let sd = sqrt(mean((dron - md)^2))
echo "ron_mean $&m1 ron_sigma $&s1 dron_mean $&md dron_sigma $&sd"
.endc
.end
