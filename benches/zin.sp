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
linearize
let vpin = v(inp) - v(inn)
let iin = (v(sa) - v(inp)) / 100k
wrdata zin.txt vpin iin
.endc
