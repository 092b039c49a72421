* quiet: the whole Commuta circuit waking up with the electrode offset alone (no tone), run to
* t_pd + 3 ms, for the 10 kHz ripple and the residual input offset under mismatch (architecture,
* "Benches and figures"). voff comes from the row. Post-processing: meas.quiet.
.include $ROOT/cells/core.spice
.include $ROOT/cells/commuta.spice
.include $ROOT/benches/bench_fixture.inc
VCM cm 0 {vdd/2}
VOFP sp cm {voff/2}
VOFN sn cm {-voff/2}
RSP sp inp 100k
RSN sn inn 100k
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.5u 3.1m 0 0.5u
* the integral on the simulator's own time points keeps every charge packet on the uniform grid
let vo_i = integ(v(outp) - v(outn))
linearize vo_i
let vout = deriv(vo_i)
wrdata quiet.txt vout
.endc
