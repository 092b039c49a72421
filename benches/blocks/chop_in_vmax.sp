* chop_in block bench: the largest voltage between two terminals of each kind of device in CHin, against
* the range where the kit's 1.8 V models hold (nfet_01v8: VDS and VGS 0 to 1.95 V, VBS +0.3 to -1.95 V;
* MIM 5 V). Inputs at VDD/2 +- vd/2 through 100 kOhm, Y and Z into 10 pF, the real clkgen. Run:
* ngspice -b chop_in_vmax.sp (from benches/blocks); CORNER lines as in chop_in_q.sp (here ff at 1.98 V
* and 85 C, the highest lines). CELL: the schematic, whose lines rise higher (0.96 VDD) than the drawn
* ones; for the drawn cell include ../../build/signoff/core/netlists/chop_in.spice instead, after
* `signoff run signoff/core.toml`.

.param vdd=1.98
* CORNER: model section
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
* CORNER: temperature
.temp 85
* CELL
.include ../../cells/chop_in.spice
.include ../../cells/clkgen.spice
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

.save v(vdd) v(ia) v(ib) v(iy) v(iz) v(xin.g1) v(xin.g2) v(xin.g1d) v(xin.g2d) v(xin.k1) v(xin.k2)
+ v(xin.k1d) v(xin.k2d) v(xin.s1) v(xin.s2) v(xin.s1d) v(xin.s2d)
.control
set num_threads=1
echo "---- largest voltage (V) from 20 us to 220 us: vd, then each device's pairs ----"
foreach vd 0.1 -0.1
  let vc = vmid
  alter VA dc = $&vc + $vd/2
  alter VB dc = $&vc - $vd/2
  tran 5n 220u 0 5n
  * main nfets XMN1-4: gate to channel (the input), gate to bulk (VSS)
  let mn1_gs = v(xin.g1) - v(ia)
  let mn2_gs = v(xin.g1) - v(ib)
  let mn3_gs = v(xin.g2) - v(ia)
  let mn4_gs = v(xin.g2) - v(ib)
  let g1_b = v(xin.g1)
  let g2_b = v(xin.g2)
  let g1d_b = v(xin.g1d)
  let g2d_b = v(xin.g2d)
  * dummies on Y: gate line to Y
  let dn1y_gs = v(xin.g1d) - v(iy)
  let dn2y_gs = v(xin.g2d) - v(iy)
  * restore nfets XR1, XR1D: line (drain) to input, gate line to input
  let r1_ds = v(xin.g1) - v(ia)
  let r1_gs = v(xin.g1d) - v(ia)
  let r1d_ds = v(xin.g1d) - v(ib)
  let r1d_gs = v(xin.g1) - v(ib)
  * start stacks XS1C/XS1: line to mid node, VDD to mid node, mid node to input
  let s1c_ds = v(xin.g1) - v(xin.s1)
  let s1c_gs = v(vdd) - v(xin.s1)
  let s1_ds = v(xin.s1) - v(ia)
  let s1dc_ds = v(xin.g1d) - v(xin.s1d)
  * boost capacitors: top plate (line) to bottom plate
  let cb1 = v(xin.g1) - v(xin.k1)
  let cb1d = v(xin.g1d) - v(xin.k1d)
  foreach q mn1_gs mn2_gs mn3_gs mn4_gs g1_b g2_b g1d_b g2d_b dn1y_gs dn2y_gs r1_ds r1_gs r1d_ds r1d_gs s1c_ds s1c_gs s1_ds s1dc_ds cb1 cb1d
    meas tran m_$q max $q from=20u to=220u
    let mm = m_$q
    echo "vd=$vd $q $&mm"
  end
  destroy all
end
.endc
.end
