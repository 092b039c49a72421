# commuta_seq: the wake-up sequencer

`rtl/commuta_seq.sv` (synthesisable SystemVerilog, `timescale 1ns/1ps`) holds the input bias
nodes in reset (`rst`) and both loop integrators in fast mode (`fast`) for programmed numbers
of 10 kHz chopper cycles after power-down is released, then raises `ready`. One always_ff
block: a 6-bit saturating cycle counter and three output flops, every flop cleared
asynchronously by `pd`; no latches, no initial blocks. Every output is a flop output, so no
glitch reaches the analog switches.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 10 kHz chopper clock |
| pd | in | 1 | power-down, active high, asynchronous clear |
| n_rst | in | 4 | reset cycles, 0..15 |
| n_fast | in | 6 | fast-mode cycles, 0..63 |
| rst | out | 1 | 1: GP/GN held at VCMI, RRL and DSL integrators held at their CM |
| fast | out | 1 | 1: RRL and DSL integrators in fast mode |
| ready | out | 1 | 1: sequence over |

`n_rst` and `n_fast` are configuration: hold them steady while `pd` is low.

## Timing, in words

- While `pd` is high: `rst` = 1, `fast` = 1, `ready` = 0, counter cleared, at once (also for a
  pd glitch of any length).
- E0 is the first rising `clk` edge after `pd` falls; Ek is the k-th edge after it.
- `rst` falls at E(n_rst); `fast` falls at E(n_fast); both are counted from E0, so
  `n_rst` = 0 or `n_fast` = 0 makes that output fall at E0.
- `ready` rises at E(max(n_rst, n_fast) + 1), one cycle after both have ended, and stays high
  until `pd` rises. The counter saturates at 63, which keeps every output at its final value.
- `pd` is asynchronous in and out; its fall must keep the flops' recovery/removal time from a
  rising `clk` edge (the whole-circuit benches should not put a CLK edge on PD's fall; the demo
  clock rises at 25 µs + k·100 µs, PD falls at 0.1 ms).

Example (the demo): PD falls at 0.100 ms, E0 = 0.125 ms, n_rst = 2, n_fast = 15:
rst falls at 0.325 ms, fast at 1.625 ms, ready rises at 1.725 ms.

## The d_cosim wrapper and its bit order

`rtl/commuta_seq_cosim.sv` has one input and one output vector (vlnggen and the Icarus shim
reorder separate ports):

    din[11:0] = {n_fast[5:0], n_rst[3:0], pd, clk}     din[0] = clk, din[1] = pd,
                                                       din[5:2] = n_rst, din[11:6] = n_fast
    dout[2:0] = {ready, fast, rst}                     dout[0] = rst, dout[1] = fast, dout[2] = ready

The vector is 12 bits wide (6 + 4 + 1 + 1). ngspice's Icarus shim maps a d_cosim node list
MSB first: the first input node drives din[11] (n_fast[5]), the last drives din[0] (clk); the
first output node receives dout[2] (ready). The demo's times confirm this order; a copy of the
demo with the input list reversed (LSB first) found no output edge and exited 1.

`make rtl` (rtl/rtl.mk) builds `build/rtl/commuta_seq_cosim.vvp` with
`iverilog -g2012 -Wall -s commuta_seq_cosim`: the wrapper must be the only top module, since
the shim takes the first top-level module's ports. At run time ngspice loads `ivlng.so`, which
loads `libvvp.so` and the VPI module `ivlng.vpi` from /usr/local/lib/ngspice; the .vvp path is
the d_cosim model's `sim_args`.

## Snippet for the whole-circuit benches

Expects the analog nodes CLK and PD (driven by the bench through its 100 Ω source impedance),
VDD and 0, and `.param vdd` (the header's). Gives RST_D, FAST_D and READY_D: each a dac_bridge
with 5 ns edges through 1 kΩ into 5 fF; connect RST_D and FAST_D to the IP's RST and FAST pins
(the 5 fF stand for the wire). Set n_rst and n_fast by strapping the configuration bridge's
inputs to VDD or 0, MSB first (here n_fast = 15 = 001111, n_rst = 2 = 0010).

```spice
*** commuta_seq through d_cosim ***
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
```

Traps met with this bridge (ngspice 45, Icarus 13):
- A missing .vvp does not stop ngspice: it prints "Unable to open input file" and
  "mismatched XSPICE/co-simulator input counts: 12/0", then the transient hangs. Build
  `make rtl` before any deck that holds the snippet, and let the bench check that the file exists.
- d_cosim starts its outputs at 0: RST_D and FAST_D are low for the first 3.5 ns of a run, until
  the sequencer has seen pd = 1 (measured in the demo deck, 0.3 ms run).
- An adc_bridge with in_low < in_high gives X on clk for part of each edge; Verilog counts
  0→x and x→1 each as a rising edge. Keep the thresholds equal.

## Straps of Commuta: n_rst = 3, n_fast = 15

The whole-circuit benches strap the sequencer as the product is meant to be strapped
(benches/bench_fixture.inc). The quiet bench writes the wake-up waveforms that meas.wake reads: RST
must outlast the levels that it holds nodes on (VCMI for Gm1's gates, IR for the RRL's integrator),
and FAST must outlast the loops' settling. Both are project rows (rst_after_bias, fast_after_loops),
with bias_start showing that every diode-connected bias node leaves its power-down level.

Hand runs, schematic: `signoff sim signoff/commuta.toml quiet --corner C --samples 0 --at voff=0.05`
on a copy of commit 4245056 with the quiet deck and meas.wake of this change (the reset levels were
then named b_vcmi and b_rrl_ir in the file and renamed for meas.wake):

| n_rst | corner | slowest reset level | settled (us after PD) | RST falls | margin (us) |
|---|---|---|---|---|---|
| 2 | ss_cold | IR | 193 | 225 | 32 |
| 2 | ff_hot | IR | 164 | 225 | 61 |
| 3 | ss_cold | IR | 224 | 325 | 102 |
| 3 | tt | IR | 188 | 325 | 137 |

IR settles later with n_rst = 3 at ss_cold because it is loaded by INT and IA while RST holds them,
and still creeps by tenths of a mV per 20 us. n_rst = 3 gives about 100 us of margin at ss_cold.
It shortens the time from RST's fall to the window from 1.775 ms to 1.675 ms.

n_fast stays 15 (FAST falls 475 us before the window). With the shipped DSL, no n_fast meets
fast_after_loops: while FAST is high, OUT carries 33-42 mV of 10 kHz ripple at tt and 30-130 mV at
ss_cold, and at ff_hot its DC creeps by about 2 mV per 100 us. The ripple falls below 5 mV within
about 300 us after FAST falls, which is inside the 475 us left before the window.

## Benches and how to run

| command | what it does | figures |
|---|---|---|
| `make rtl` | builds build/rtl/commuta_seq_cosim.vvp | |
| `make seq` (= `bash benches/seq.sh`) | builds and runs the two Icarus benches in $SIGNOFF_DIR or a fresh build/seq | `failures = N`, `reset_x = N` |
| `ngspice -b benches/seq_cosim_demo.sp` (with $ROOT replaced by the project root) | 3 ms co-simulation through the snippet | `t_rst_fall_ms`, `t_fast_fall_ms`, `t_ready_rise_ms`, `err_*_us` |
| `bash tests/seq/test_bench_catches.sh` | planted bugs on a copy of the RTL must be caught | exit 0 when caught |
| `bash tests/seq/test_seq_sh.sh` | seq.sh on good, missing, garbled and stopped input | exit 0 when each behaves |

- `tests/seq/tb_commuta_seq.sv` runs the design against `tests/seq/seq_ref.sv`, a reference
  written from the rules above (it numbers the edges with an unbounded integer and changes each
  output at its edge). Fixed seed; 22 directed episodes (zeros, maxima, equal values, unequal
  values in both orders, a run past saturation, pd glitches) and 400 random ones, pd moved at
  random points at least 20 ns from any clk edge, including mid-count aborts and 1–200 ns pd
  glitches. It checks every mid-cycle, 1 ns after every pd rise (the asynchronous clear) and at
  every output change (only at a rising clk edge or a pd rise); coverage holes count as failures.
- `tests/seq/tb_commuta_seq_reset.sv` starts with pd = 1 and clk, n_rst, n_fast unknown, and
  counts any x or z on an output from one clk period after pd rose to the end, at every
  output change, clk edge and pd edge; it runs two releases, the second after clk and the
  configuration went unknown again while pd was high.

Results of the runs made (Icarus 13, ngspice 45):

- `bash benches/seq.sh`: `failures = 0`, `reset_x = 0` (19,678 bench checks over 422 episodes
  and 17,593 cycles; 53 reset-test checks).
- `bash tests/seq/test_bench_catches.sh`: off_by_one.patch caught with failures = 496;
  ready_not_cleared.patch caught with reset_x = 8.
- tests/faults/seq_counter_wraps.patch, the [[fault]] on row seq_bench (the counter wraps instead
  of saturating): `bash benches/seq.sh` on a patched scratch copy gave failures = 1460 and
  reset_x = 0. `signoff run signoff/commuta.toml --only faults -j 1 --out build/faults_only` (commit
  88e681a) printed seq_bench 1460 for the patched copy; its clean run of every specification row was
  stopped by us before it ended, so that run has no verdict.
- Demo at vdd = 1.8 V: t_rst_fall_ms = 0.325009, t_fast_fall_ms = 1.62501,
  t_ready_rise_ms = 1.72501 (errors against 0.325, 1.625, 1.725 ms: 8.7, 9.0, 7.0 ns, the
  bridges' delays and edges). At 1.62 V and 1.98 V the same times within 1.2 ns.

- `yosys -p "read_slang rtl/commuta_seq.sv; synth -top commuta_seq; select -assert-none
  t:$dlatch t:$_DLATCH*"`: no latch; 9 flops, every one with an asynchronous set or clear on pd
  (7 clear, 2 set), 52 generic gates (a generic synthesis, not the kit's flow).

## Through the OpenROAD flow

`flow/seq_flow.sh` runs the stock OpenROAD-flow-scripts ($FLOW_HOME) on `rtl/commuta_seq.sv` for
sky130hd, from synthesis (Yosys with read_slang) through detailed route, fill, the final report and
KLayout's DRC of the GDS. The flow's own files are read where they lie, and the one run-time copy is
the platform's DRC deck, set to one thread. It runs in its work folder ($SIGNOFF_DIR under signoff,
else build/flow) with two threads, and writes nothing into the repository or $FLOW_HOME.

| file | contents |
|---|---|
| flow/config.mk | design, corners, floorplan, hooks |
| flow/seq.sdc | 100,000 ns clock, port budgets, 5% derate |
| flow/post_cts.tcl | reads the SDC again once the tree is built, then repairs timing |
| flow/corner_slack.tcl | worst setup and hold paths at each corner, on the extracted layout |
| flow/figures.py | reads the reports and prints the three figures |

Constraints and corners:

- CORNERS = slow fast, with sky130_fd_sc_hd__ss_n40C_1v60 (nearest ss_cold) and
  sky130_fd_sc_hd__ff_100C_1v95 (nearest ff_hot). Both corners are timed in one session on the
  OpenRCX extraction of the routed layout (the platform's one set of rules for both corners).
- set_timing_derate -early 0.95 and -late 1.05 on cells and nets.
- Clock uncertainty is 0.25 ns for setup and 0.1 ns for hold. HOLD_SLACK_MARGIN and
  SETUP_SLACK_MARGIN are 0.1 ns.
- pd, n_rst and n_fast have input delays of 30,000 ns (max) and 0 (min), and rst, fast and ready output
  delays of 30,000 ns and 0, driven by buf_2 and loaded with 20 fF. They count from the mean clock
  arrival at the registers once the tree is built (/opt/signoff/sdc.tcl, `at_mean_arrival`), so the
  flow repairs timing after the tree (SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL).
- pd reaches the flops' asynchronous pins, so its budget is judged by recovery and removal checks,
  which are in the setup and hold figures.

The figures are printed as `violations`, `setup_slack_ns` and `hold_slack_ns`. violations adds the
detailed router's DRC count and the antenna checker's violating nets (logs/.../5_2_route.json) to
KLayout's DRC count on the final GDS (reports/.../6_drc_count.rpt). The slacks are the worst over both
corners. The script exits non-zero and prints no figure when a step fails or a report is missing or
unreadable (tests/test_flow_figures.py).

Run at commit 88e681a, `signoff sim signoff/commuta.toml flow -j 1 --out build/flow_sim` (routed and
extracted layout, about 80 s):

| figure | value |
|---|---|
| violations | 0 (router 0 after 4 iterations, antennas 0, KLayout 0) |
| setup_slack_ns | 69997.47 (slow corner, n_fast into the `fast` flop) |
| hold_slack_ns | 0.134 (fast corner, n_fast into the `fast` flop) |
| die | 36.7 x 36.7 um (1,347 um²), core 963 um² at CORE_UTILIZATION = 55 |
| cells | 71 in the netlist, plus 13 taps and 51 fillers |

The 71 cells are 9 flops, 43 gates and inverters, 4 clock buffers, 14 port buffers and one hold
delay cell. The setup slack is large because the port budgets leave 70,000 ns of the period to the
logic. With the fast corner's Liberty swapped for ff_n40C_1v95, the same layout and SDC gave a hold
slack of 0.130 ns (an openroad session of our own on the build/flow_sim results, not a figure of the
flow).
