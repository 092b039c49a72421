* seq_cosim_demo: commuta_seq in ngspice through d_cosim (Icarus), with real edges.
* No transistors and no kit models: this bench proves the bridge and its bit order.
* CLK: 10 kHz, 5 ns edges through 100 Ohm, rising at 25 us + k*100 us (away from PD's fall).
* PD: high, falling at 0.1 ms with a 5 ns edge, through 100 Ohm.
* n_rst = 2, n_fast = 15 strapped to VDD/0 at the configuration bridge.
* Expected: first rising CLK edge after 0.1 ms at 0.125 ms; rst falls 2 periods later
* (0.325 ms), fast 15 periods after that edge (1.625 ms), ready one period after fast (1.725 ms).
* Printed: t_rst_fall_ms, t_fast_fall_ms, t_ready_rise_ms, and their errors against
* the expected times as err_*_us (edge midpoints; each output is 1 kOhm into 5 fF).

.param vdd=1.8

VDD   VDD    0  {vdd}
* bench clock and power-down, each with a 100 Ohm source impedance
VCLK  clk_s  0  PULSE(0 {vdd} 25u 5n 5n {50u-5n} 100u)
RCLK  clk_s  CLK  100
CCLK  CLK    0  5f
VPD   pd_s   0  PWL(0 {vdd} 0.1m {vdd} {0.1m+5n} 0)
RPD   pd_s   PD  100
CPD   PD     0  5f

*** commuta_seq through d_cosim: the snippet that the whole-circuit benches use ***
* din = {n_fast[5:0], n_rst[3:0], pd, clk}; the first node of a d_cosim list is the MSB.
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/commuta_seq_cosim.vvp"]
* single-threshold input bridges (equal thresholds: an X on clk would count as a rising edge)
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
* configuration straps, MSB first: n_fast = 15 = 001111, n_rst = 2 = 0010
aseq_cfg [0 0 VDD VDD VDD VDD 0 0 VDD 0] [seq_nf5 seq_nf4 seq_nf3 seq_nf2 seq_nf1 seq_nf0
+ seq_nr3 seq_nr2 seq_nr1 seq_nr0] seq_adc
aseq_in  [PD CLK] [seq_pd seq_clk] seq_adc
aseq [seq_nf5 seq_nf4 seq_nf3 seq_nf2 seq_nf1 seq_nf0 seq_nr3 seq_nr2 seq_nr1 seq_nr0
+ seq_pd seq_clk] [seq_ready seq_fast seq_rst] seq_vlog
aseq_out [seq_ready seq_fast seq_rst] [seq_ready_a seq_fast_a seq_rst_a] seq_dac
* each output through 1 kOhm into a few fF (the IP's logic input in the whole circuit)
RSEQR seq_rst_a   RST_D   1k
RSEQF seq_fast_a  FAST_D  1k
RSEQY seq_ready_a READY_D 1k
CSEQR RST_D   0 5f
CSEQF FAST_D  0 5f
CSEQY READY_D 0 5f
*** end of the snippet ***

.csparam vdd_cs={vdd}

.control
set num_threads=1
tran 20n 3m
let vth = vdd_cs/2
* a failed meas keeps the old value: start each at -1 and check it afterwards
let t_rst = -1
let t_fast = -1
let t_rdy = -1
meas tran t_rst  when v(RST_D)=$&vth   fall=1
meas tran t_fast when v(FAST_D)=$&vth  fall=1
meas tran t_rdy  when v(READY_D)=$&vth rise=1
if ( t_rst le 0 ) or ( t_fast le 0 ) or ( t_rdy le 0 )
  echo "ERROR: an edge of RST_D, FAST_D or READY_D was not found"
  quit 1
end
let t_rst_ms  = t_rst*1e3
let t_fast_ms = t_fast*1e3
let t_rdy_ms  = t_rdy*1e3
let err_rst_us   = (t_rst  - 0.325e-3)*1e6
let err_fast_us  = (t_fast - 1.625e-3)*1e6
let err_ready_us = (t_rdy  - 1.725e-3)*1e6
echo "t_rst_fall_ms = $&t_rst_ms"
echo "t_fast_fall_ms = $&t_fast_ms"
echo "t_ready_rise_ms = $&t_rdy_ms"
echo "err_rst_us = $&err_rst_us"
echo "err_fast_us = $&err_fast_us"
echo "err_ready_us = $&err_ready_us"
quit 0
.endc
.end
