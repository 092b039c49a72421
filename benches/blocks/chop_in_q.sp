* chop_in block bench: the charge that each switch-off edge leaves on Y and Z, CHin's use (A/B from
* vcm +- vd/2 through 100 kOhm, Y/Z into 10 pF), for chop_in (XIN) beside today's chop_tg (XTG).
* Corner: edit the lines marked CORNER (tt 1.8 V 27 C; ss_cold: ss, 1.62 V, -40 C, res/cap high).
* Run: ngspice -b chop_in_q.sp (from benches/blocks). The real clkgen drives both quads; power-down
* is released at 1 us. Y/Z float in the gap between phases, so the charge of the turn-off edge is
* C*(V(gap) - V(before)); q_y, q_z at the P1 turn-off edge (t ~ 55 us) and at the P2 turn-off edge
* (t ~ 105 us); dq = q_y - q_z is the difference between the halves (budget 1 fC).

.param vdd=1.8
* CORNER: model section, and (ss_cold) the rescap parameter overrides below it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
* CORNER: temperature
.temp 27
.include ../../cells/chop_in.spice
.include ../../cells/chop_tg.spice
.include ../../cells/clkgen.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.csparam vmid={vdd/2}

VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
VCLK clks 0 pulse(0 {vdd} 5u 5n 5n {50u-5n} 100u)
RCLK clks clk 100
XCG clk pd p1 p1b p2 p2b vdd 0 clkgen
VA sa 0 {vdd/2}
VB sb 0 {vdd/2}
RIA sa ia 100k
RIB sb ib 100k
XIN ia ib iy iz p1 p1b p2 p2b pd vdd 0 chop_in
CIY iy 0 10p
CIZ iz 0 10p
RTA sa ta 100k
RTB sb tb 100k
XTG ta tb ty tz p1 p1b p2 p2b vdd 0 chop_tg
CTY ty 0 10p
CTZ tz 0 10p
* the feedback chopper and Gm1's chopper as the clock lines' further load
XL1 sa sb ly1 lz1 p1 p1b p2 p2b vdd 0 chop_tg
CLY1 ly1 0 100f
CLZ1 lz1 0 100f
XCG1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG3 p2 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG4 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.save v(vdd) v(p1) v(p2) v(iy) v(iz) v(ty) v(tz)
.control
set num_threads=1
echo "---- charge per edge, fC (schematic): vd q_y1 q_z1 dq1 | q_y2 q_z2 dq2 for chop_in, chop_tg ----"
foreach vd 0 0.1 -0.1
  let vc = vmid
  alter VA dc = $&vc + $vd/2
  alter VB dc = $&vc - $vd/2
  tran 5n 110u 0 5n
  let n1 = v(p1)/v(vdd)
  let n2 = v(p2)/v(vdd)
  meas tran t1 when n1=0.5 fall=1 from=50u
  meas tran t2 when n2=0.5 fall=1 from=100u
  let t1a = t1 - 200n
  let t1b = t1 + 40n
  let t2a = t2 - 200n
  let t2b = t2 + 40n
  meas tran iy1a find v(iy) at=$&t1a
  meas tran iy1b find v(iy) at=$&t1b
  meas tran iz1a find v(iz) at=$&t1a
  meas tran iz1b find v(iz) at=$&t1b
  meas tran iy2a find v(iy) at=$&t2a
  meas tran iy2b find v(iy) at=$&t2b
  meas tran iz2a find v(iz) at=$&t2a
  meas tran iz2b find v(iz) at=$&t2b
  meas tran ty1a find v(ty) at=$&t1a
  meas tran ty1b find v(ty) at=$&t1b
  meas tran tz1a find v(tz) at=$&t1a
  meas tran tz1b find v(tz) at=$&t1b
  meas tran ty2a find v(ty) at=$&t2a
  meas tran ty2b find v(ty) at=$&t2b
  meas tran tz2a find v(tz) at=$&t2a
  meas tran tz2b find v(tz) at=$&t2b
  let qiy1 = 10000*(iy1b-iy1a)
  let qiz1 = 10000*(iz1b-iz1a)
  let qiy2 = 10000*(iy2b-iy2a)
  let qiz2 = 10000*(iz2b-iz2a)
  let qty1 = 10000*(ty1b-ty1a)
  let qtz1 = 10000*(tz1b-tz1a)
  let qty2 = 10000*(ty2b-ty2a)
  let qtz2 = 10000*(tz2b-tz2a)
  let dqi1 = qiy1 - qiz1
  let dqi2 = qiy2 - qiz2
  let dqt1 = qty1 - qtz1
  let dqt2 = qty2 - qtz2
  echo "chop_in vd=$vd: $&qiy1 $&qiz1 dq1= $&dqi1 | $&qiy2 $&qiz2 dq2= $&dqi2"
  echo "chop_tg vd=$vd: $&qty1 $&qtz1 dq1= $&dqt1 | $&qty2 $&qtz2 dq2= $&dqt2"
  destroy all
end
.endc
.end
