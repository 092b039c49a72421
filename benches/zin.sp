* zin: differential input impedance of the whole Commuta circuit at 100 Hz, awake (architecture,
* "Benches and figures"). Source: 100 kOhm in each leg, common mode VDD/2, 1 mV amplitude at 100 Hz,
* no electrode offset. The IP's pins are INP/INN, after the source resistors; the current is the
* current in INP's source resistor. Run to t_pd + 12 ms: one whole 100 Hz period after t_pd + 2 ms.
* Post-processing: meas.zin.
.include $ROOT/cells/core.spice
.include $ROOT/cells/commuta.spice
.include $ROOT/benches/bench_fixture.inc
VCM cm 0 {vdd/2}
VSIG sa cm SIN(0 1m 100 {tpd} 0 0)
RSP sa inp 100k
RSN cm inn 100k
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1u 12.1m 0 1u
* the input current comes in packets of about 1 us at each chopper edge: sampling it on a 1 us grid
* lost most of their charge (13.7 MOhm instead of 4.8), so the charge and the voltage's integral
* are taken on the simulator's own time points and differentiated on the uniform grid
let qin = integ((v(sa) - v(inp)) / 100k)
let vpi = integ(v(inp) - v(inn))
linearize qin vpi
let iin = deriv(qin)
let vpin = deriv(vpi)
wrdata zin.txt vpin iin
.endc
