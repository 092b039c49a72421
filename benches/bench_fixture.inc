* bench_fixture.inc: what every whole-circuit bench of Commuta shares (included by chain.sp, quiet.sp
* and zin.sp). The supply {vdd}; the 1 uA bias into IBIAS (fed from the same VDD source, so idd counts
* it); the 10 kHz clock with 5 ns edges through 100 Ohm, rising at 25 us + k 100 us; power-down
* released at t_pd = 0.1 ms with a 5 ns edge through 100 Ohm; the sequencer commuta_seq in Icarus
* through d_cosim (n_rst = 3, n_fast = 15), its outputs bridged with 5 ns edges through 1 kOhm into the
* IP's RST and FAST pins; 5 pF on each output (the next stage); the DUT, instance xdut.
.param tpd=0.1m
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VCLK clk_s 0 PULSE(0 {vdd} 25u 5n 5n {50u-5n} 100u)
RCLK clk_s clk 100
VPD pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+5n} 0)
RPD pd_s pd 100
* sequencer: din = {n_fast[5:0], n_rst[3:0], pd, clk}, the first node of a list is the MSB
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/commuta_seq_cosim.vvp"]
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
* straps: n_fast = 15 = 001111, n_rst = 3 = 0011
aseq_cfg [0 0 vdd vdd vdd vdd 0 0 vdd vdd] [seq_nf5 seq_nf4 seq_nf3 seq_nf2 seq_nf1 seq_nf0
+ seq_nr3 seq_nr2 seq_nr1 seq_nr0] seq_adc
aseq_in [pd clk] [seq_pd seq_clk] seq_adc
aseq [seq_nf5 seq_nf4 seq_nf3 seq_nf2 seq_nf1 seq_nf0 seq_nr3 seq_nr2 seq_nr1 seq_nr0
+ seq_pd seq_clk] [seq_ready seq_fast seq_rst] seq_vlog
aseq_out [seq_ready seq_fast seq_rst] [seq_ready_a seq_fast_a seq_rst_a] seq_dac
RSEQR seq_rst_a rst 1k
RSEQF seq_fast_a fast 1k
RSEQY seq_ready_a ready 1k
CSEQY ready 0 5f
* the DUT and its load
xdut vdd 0 inp inn outp outn ibias clk pd rst fast commuta
CLP outp 0 5p
CLN outn 0 5p
