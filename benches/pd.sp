* pd: power-down supply current of the whole Commuta circuit (architecture, "Benches and figures").
* PD held high through 100 Ohm, the clock running (10 kHz, 5 ns edges through 100 Ohm), RST and FAST
* high through 1 kOhm (as the sequencer holds them in power-down), the 1 uA bias fed from its own
* supply (not counted), inputs at VDD/2 through 100 kOhm, 5 pF per output. The figure is the mean
* current of the VDD source over one clock period, 0.9 ms to 1 ms, after the start-up has settled.
.include $ROOT/cells/core.spice
.include $ROOT/cells/commuta.spice
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
IBIAS vbs ibias 1u
VCLK clk_s 0 PULSE(0 {vdd} 25u 5n 5n {50u-5n} 100u)
RCLK clk_s clk 100
VPD pd_s 0 {vdd}
RPD pd_s pd 100
VRST rst_s 0 {vdd}
RRST rst_s rst 1k
VFAST fast_s 0 {vdd}
RFAST fast_s fast 1k
VCM cm 0 {vdd/2}
RSP cm inp 100k
RSN cm inn 100k
xdut vdd 0 inp inn outp outn ibias clk pd rst fast commuta
CLP outp 0 5p
CLN outn 0 5p
.control
tran 0.1u 1m
meas tran iavg avg i(vdd) from=0.9m to=1m
let ipd_ua = -iavg * 1e6
print ipd_ua
.endc
