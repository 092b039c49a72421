* chain: the whole Commuta circuit waking up from power-down (architecture, "Benches and figures")
* Source: 100 kOhm in each leg, common mode VDD/2, differential voff + 0.5 mV sin(2 pi 200 Hz (t - t_pd)
* + sig_deg); voff and sig_deg come from the row. Run to t_pd + 7 ms. Post-processing: meas.chain.
.include $ROOT/cells/core.spice
.include $ROOT/cells/commuta.spice
.include $ROOT/benches/bench_fixture.inc
VCM cm 0 {vdd/2}
VOFP sp cm {voff/2}
VSIG sa sp SIN(0 0.5m 200 {tpd} 0 {sig_deg})
VOFN sn cm {-voff/2}
RSP sa inp 100k
RSN sn inn 100k
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 7.1m 0 0.5u
* integrals on the simulator's own time points, so that the uniform grid keeps every charge packet
* of the chopper edges (sampling the waveforms themselves at 0.5 us loses part of them)
let vg = v(xdut.xcore.gp) - v(xdut.xcore.gn)
let vo = v(outp) - v(outn)
* gate spikes and output glitches are narrower than the grid: kept on the simulator's own points
wrdata chain_raw.txt vg vo
let vo_i = integ(vo)
let vs_i = integ(v(sa) - v(sp))
let qdd = integ(-i(vdd))
linearize vo_i vs_i qdd
let vout = deriv(vo_i)
let vs = deriv(vs_i)
let idd = deriv(qdd)
wrdata chain.txt vout vs idd
.endc
