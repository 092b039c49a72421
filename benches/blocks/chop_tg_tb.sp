* chop_tg block bench: R_on against voltage, and the charge each switch-off edge leaves on Y and Z.
* Corner: edit the lines marked CORNER (tt 1.8 V 27 C; ss_cold: ss, 1.62 V, -40 C, res/cap high;
* ff_hot: ff, 1.98 V, 85 C, res/cap low). Run: ngspice -b chop_tg_tb.sp (from benches/blocks).
*
* (1) R_on: quad XR with P1 held on; A swept over the rail, Y held 1 mV above A by a source; the current
*     of that source gives R_on of the A-Y gate (B-Z sits at the same voltages and carries nothing).
* (2) Charge: the real clkgen (CLK 10 kHz, 5 ns edges through 100 Ohm) drives five quads, three of them
*     measured in the three uses of the core, two as load:
*       XIN  CHin : A/B from vcm +- vd/2 through 100 kOhm, Y/Z into 10 pF
*       XDSL CHdsl: A/B through 1 MOhm, Y/Z into 1 pF
*       XFB  CHfb : A/B through 1 kOhm (OUT is driven), Y/Z into 100 fF
*     Y/Z float in the gap between phases, so the charge of the turn-off edge is C*(V(gap) - V(before)).
*     q_y, q_z: charge into Y and Z at the P1 turn-off edge (t ~ 55 us) and at the P2 turn-off edge
*     (t ~ 105 us); dq = q_y - q_z is the difference between the halves (budget 1 fC).
*     Swept over vd = 0, +0.1, -0.1, +0.5, -0.5 V at vcm = vdd/2.

.param vdd=1.8
* CORNER: model section, and (ss_cold, ff_hot) the rescap parameter overrides below it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
* .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
* CORNER: temperature
.temp 27
.include ../../cells/chop_tg.spice
.include ../../cells/clkgen.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.csparam vmid={vdd/2}

VDD vdd 0 {vdd}
VDDQ vddq 0 {vdd}

* ---- (1) R_on ----
VRA ra 0 {vdd/2}
VRY ry ra 1m
VRB rb 0 {vdd/2}
XR ra rb ry rb vdd 0 0 vdd vddq 0 chop_tg

* ---- (2) charge ----
VCLK clks 0 pulse(0 {vdd} 5u 5n 5n {50u-5n} 100u)
RCLK clks clk 100
VPD pd 0 0
XCG clk pd p1 p1b p2 p2b vdd 0 clkgen
VA sa 0 {vdd/2}
VB sb 0 {vdd/2}
RIA sa ia 100k
RIB sb ib 100k
XIN ia ib iy iz p1 p1b p2 p2b vddq 0 chop_tg
CIY iy 0 10p
CIZ iz 0 10p
RDA sa da 1meg
RDB sb db 1meg
XDSL da db dy dz p1 p1b p2 p2b vddq 0 chop_tg
CDY dy 0 1p
CDZ dz 0 1p
RFA sa fa 1k
RFB sb fb 1k
XFB fa fb fy fz p1 p1b p2 p2b vddq 0 chop_tg
CFY fy 0 100f
CFZ fz 0 100f
* two more quads and a stand-in for Gm1's chopper: the clock lines see their full load
XL1 sa sb ly1 lz1 p1 p1b p2 p2b vddq 0 chop_tg
XL2 sa sb ly2 lz2 p1 p1b p2 p2b vddq 0 chop_tg
CLY1 ly1 0 1p
CLZ1 lz1 0 1p
CLY2 ly2 0 1p
CLZ2 lz2 0 1p
XCG1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG3 p2 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCG4 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.save v(vdd) v(p1) v(p2) v(iy) v(iz) v(dy) v(dz) v(fy) v(fz) i(VRY)
.control
set num_threads=1
* ---- (1) R_on against voltage ----
dc VRA 0.1 1.7 0.01
let ron = 1m/abs(i(VRY))
meas dc ron_mid find ron at=$&vmid
meas dc ron_max max ron
meas dc v_at_max when ron=ron_max
echo "---- chop_tg R_on (schematic) ----"
print ron_mid ron_max v_at_max
* R_on at A = 0.1, 0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5, 1.7 V
print ron[0] ron[20] ron[40] ron[60] ron[70] ron[80] ron[90] ron[100] ron[120] ron[140] ron[160]
destroy all

* ---- (2) charge of the turn-off edges ----
echo "---- chop_tg charge per edge, fC (schematic): vd q_y1 q_z1 dq1 | q_y2 q_z2 dq2 for CHin, CHdsl, CHfb ----"
foreach vd 0 0.1 -0.1 0.5 -0.5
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
  meas tran dy1a find v(dy) at=$&t1a
  meas tran dy1b find v(dy) at=$&t1b
  meas tran dz1a find v(dz) at=$&t1a
  meas tran dz1b find v(dz) at=$&t1b
  meas tran dy2a find v(dy) at=$&t2a
  meas tran dy2b find v(dy) at=$&t2b
  meas tran dz2a find v(dz) at=$&t2a
  meas tran dz2b find v(dz) at=$&t2b
  meas tran fy1a find v(fy) at=$&t1a
  meas tran fy1b find v(fy) at=$&t1b
  meas tran fz1a find v(fz) at=$&t1a
  meas tran fz1b find v(fz) at=$&t1b
  meas tran fy2a find v(fy) at=$&t2a
  meas tran fy2b find v(fy) at=$&t2b
  meas tran fz2a find v(fz) at=$&t2a
  meas tran fz2b find v(fz) at=$&t2b
  let qiy1 = 10000*(iy1b-iy1a)
  let qiz1 = 10000*(iz1b-iz1a)
  let qiy2 = 10000*(iy2b-iy2a)
  let qiz2 = 10000*(iz2b-iz2a)
  let qdy1 = 1000*(dy1b-dy1a)
  let qdz1 = 1000*(dz1b-dz1a)
  let qdy2 = 1000*(dy2b-dy2a)
  let qdz2 = 1000*(dz2b-dz2a)
  let qfy1 = 100*(fy1b-fy1a)
  let qfz1 = 100*(fz1b-fz1a)
  let qfy2 = 100*(fy2b-fy2a)
  let qfz2 = 100*(fz2b-fz2a)
  let dqi1 = qiy1 - qiz1
  let dqi2 = qiy2 - qiz2
  let dqd1 = qdy1 - qdz1
  let dqd2 = qdy2 - qdz2
  let dqf1 = qfy1 - qfz1
  let dqf2 = qfy2 - qfz2
  echo "CHin  vd=$vd: $&qiy1 $&qiz1 dq1= $&dqi1 | $&qiy2 $&qiz2 dq2= $&dqi2"
  echo "CHdsl vd=$vd: $&qdy1 $&qdz1 dq1= $&dqd1 | $&qdy2 $&qdz2 dq2= $&dqd2"
  echo "CHfb  vd=$vd: $&qfy1 $&qfz1 dq1= $&dqf1 | $&qfy2 $&qfz2 dq2= $&dqf2"
  destroy all
end
.endc
.end
