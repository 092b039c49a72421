* quiet: the whole Commuta circuit waking up with the electrode offset alone (no tone), run to
* t_pd + 3 ms, for the 10 kHz ripple, the residual input offset and the output's edge glitches under
* mismatch (architecture, "Benches and figures"). voff comes from the row. Post-processing: meas.quiet.
.include $ROOT/cells/core.spice
.include $ROOT/cells/commuta.spice
.include $ROOT/benches/bench_fixture.inc
VCM cm 0 {vdd/2}
VOFP sp cm {voff/2}
VOFN sn cm {-voff/2}
RSP sp inp 100k
RSN sn inn 100k
* Gm1's bias nodes for the wake-up timing, under both of their names (xgm1_pb in the core's flat
* extraction, xgm1.pb in its schematic): the name that the netlist lacks is a bench node held at
* 0 V by its 1 TOhm, and the control part stops with an error when a trace stays at zero
BWPB wake_pb 0 V=V(xdut.xcore.xgm1_pb)+V(xdut.xcore.xgm1.pb)
RWPBF xdut.xcore.xgm1_pb 0 1T
RWPBS xdut.xcore.xgm1.pb 0 1T
BWPT wake_pt 0 V=V(xdut.xcore.xgm1_pt)+V(xdut.xcore.xgm1.pt)
RWPTF xdut.xcore.xgm1_pt 0 1T
RWPTS xdut.xcore.xgm1.pt 0 1T
BWNS wake_ns 0 V=V(xdut.xcore.xgm1_ns)+V(xdut.xcore.xgm1.ns)
RWNSF xdut.xcore.xgm1_ns 0 1T
RWNSS xdut.xcore.xgm1.ns 0 1T
BWVCP wake_vcp 0 V=V(xdut.xcore.xgm1_vcp)+V(xdut.xcore.xgm1.vcp)
RWVCPF xdut.xcore.xgm1_vcp 0 1T
RWVCPS xdut.xcore.xgm1.vcp 0 1T
BWVCN wake_vcn 0 V=V(xdut.xcore.xgm1_vcn)+V(xdut.xcore.xgm1.vcn)
RWVCNF xdut.xcore.xgm1_vcn 0 1T
RWVCNS xdut.xcore.xgm1.vcn 0 1T
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.5u 3.1m 0 0.5u
* the output's edge glitches are narrower than the grid: kept on the simulator's own points
let vo = v(outp) - v(outn)
wrdata quiet_raw.txt vo
* the integral on the simulator's own time points keeps every charge packet on the uniform grid
let vo_i = integ(vo)
* wake-up timing (meas.wake): the sequencer's outputs, OUT, the levels that RST holds nodes on (r_)
* and every diode-connected bias node (b_); Gm1's through the wake_ probes above
let rst = v(rst)
let fast = v(fast)
let b_nbias = v(xdut.nbias)
let b_pbias = v(xdut.pbias)
let r_vcmi = v(xdut.vcmi)
let b_vcmo = v(xdut.vcmo)
let b_gm1_pb = v(wake_pb)
let b_gm1_pt = v(wake_pt)
let b_gm1_ns = v(wake_ns)
let b_gm1_ncm = v(xdut.ncm)
let b_gm1_vcp = v(wake_vcp)
let b_gm1_vcn = v(wake_vcn)
let b_gm2_vcm2 = v(xdut.xgm2.vcm2)
let b_gm2_pl = v(xdut.xgm2.pl)
let b_gm2_vi = v(xdut.xgm2.vi)
let b_rrl_na = v(xdut.xrrl.na)
let b_rrl_nw = v(xdut.xrrl.nw)
let b_rrl_pt = v(xdut.xrrl.pt)
let r_rrl_ir = v(xdut.xrrl.ir)
let b_dsl_vbn = v(xdut.xdsl.vbn)
let b_dsl_vbp = v(xdut.xdsl.vbp)
let b_dsl_vcn = v(xdut.xdsl.vcn)
let b_dsl_vcp = v(xdut.xdsl.vcp)
let b_dsl_vcml = v(xdut.xdsl.vcml)
foreach net pb pt ns vcp vcn
  if vecmax(abs(b_gm1_$net)) < 1m
    echo "Error: Gm1's node $net reads 0 V under both of its names"
  end
end
linearize vo_i rst fast b_nbias b_pbias r_vcmi b_vcmo b_gm1_pb b_gm1_pt b_gm1_ns b_gm1_ncm b_gm1_vcp
+ b_gm1_vcn b_gm2_vcm2 b_gm2_pl b_gm2_vi b_rrl_na b_rrl_nw b_rrl_pt r_rrl_ir b_dsl_vbn b_dsl_vbp b_dsl_vcn
+ b_dsl_vcp b_dsl_vcml
let vout = deriv(vo_i)
wrdata quiet.txt vout
wrdata quiet_wake.txt rst fast vout b_nbias b_pbias r_vcmi b_vcmo b_gm1_pb b_gm1_pt b_gm1_ns
+ b_gm1_ncm b_gm1_vcp b_gm1_vcn b_gm2_vcm2 b_gm2_pl b_gm2_vi b_rrl_na b_rrl_nw b_rrl_pt r_rrl_ir b_dsl_vbn
+ b_dsl_vbp b_dsl_vcn b_dsl_vcp b_dsl_vcml
.endc
