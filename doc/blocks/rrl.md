# rrl — ripple-reduction loop (schematic)

`cells/rrl.spice`, `.subckt rrl OUTP OUTN FP FN P1 P1B P2 P2B FAST RST NBIAS PD VDD VSS`

## What it does

CHout leaves Gm1's offset current at OUT as a 10 kHz square wave of amplitude R_x·I_os, with
R_x = (Ctot/Cfb)/gm1 ≈ 1.3 MΩ. OUT reaches CHsns through sense capacitors, which keep its DC off the
integrator. CHsns demodulates the ripple back to DC, a gm-C integrator stores it on C_i,
and Gm3 feeds the matching current into Gm1's fold nodes FP/FN, before CHout. The loop settles where
the demodulated OUT equals the integrator's own input offset, so the ripple left at OUT is
(4/π)·(Vos_rrl + V_int/A_i). The integrator is therefore large and has a high DC gain.

| port | use |
|---|---|
| OUTP, OUTN | the amplifier's output, sensed through C_s (2.2 pF a side) and CHsns, no DC load |
| FP, FN | Gm1's fold nodes; Gm3 sources about 0.16 µA into each, ±0.3 µA differential |
| P1, P1B, P2, P2B | chopper phases, as for every other chopper |
| RST | holds INT on the reference IR, presets the mirror node IA, turns the integrator's tail off, holds XP/XN on CMS |
| FAST | not used (see below) |
| NBIAS | the bias block's 1 µA NMOS gate |
| PD | power-down; NBIAS is also pulled low by the bias block |

## How, sizes and why

- **Sense capacitors.** C_s = 2.2 pF of cap_mim_m3_1 a side (w = l = 33 µm) lies between OUT and
  CHsns's inputs XP/XN, bottom plate on OUT. RST holds XP and XN on the cell's own common mode CMS,
  so at the release C_s holds OUT's level and XP−XN starts from zero. DC that reaches OUT later is
  removed by CHsns itself. At every edge it swaps the integrator's gate capacitance C_g (1.57 pF a
  side by the devices' cgg at ss_cold) between XP and XN, and charge balance across the edge leaves
  a share ρ = (C_s − C_g)/(C_s + C_g) of XP−XN's DC, about 0.2 with C_s = 2.2 pF. OUT's 10 kHz
  ripple, in step with the chopper, needs no charge across an edge and arrives demodulated in full,
  less the share of XP's own parasitic capacitance. The same balance should remove OUT's baseband
  (the 200 Hz tone) as well; the chain runs below show the gain, not the tone at the gates. C_s much larger than C_g
  would make ρ approach −1 and the DC linger; much smaller would slow the ripple's transfer. In the
  loop decks 200 mV of DC arriving at OUT after the release left 28 mV at XP−XN averaged over the
  next chopper period, then 2.8 and 0.5 mV (ss_cold; 3.9, 1.4 and 0.3 mV come from the ripple's own
  decay without the DC).
- **Sense common mode.** CMS is a PMOS diode (W=20 L=1) on 5.5 nA, an eighth of the integrator's
  reference: 0.76 V at ss_cold, 1.10 V at tt and 1.41 V at ff_hot, inside the pair's input range.
  During RST a further 20 units of its sink (W=100 L=2, about 110 nA) are switched on, and CMS sits
  at 0.62, 0.96 and 1.26 V when RST falls. The reason is OUT's common mode, which wakes up while RST
  is high. In the quiet runs at ss_cold it rises from 0 V to about 1.3 V shortly after PD falls and
  comes back near VDD/2 before the release, and through 2·C_s it carries CMS with it. When OUT pulls
  CMS down the diode restores it at once, but when OUT pushes it up only the sink brings it back. On
  5.5 nA alone CMS still stood 0.5 V high when RST fell (doc/failures.md 32). After RST a pair of
  back-to-back PMOS diodes (W=0.42 L=2) on each side keeps XP and XN near CMS. They carry only
  leakage and load the 10 kHz part with GΩ, so XP and XN keep the common mode they had at the
  release (0.60 V at ss_cold, 0.93 V at tt, 1.22 V at ff_hot in the loop decks).
- **Why not a degenerated pair.** Keeping ±240 mV of square wave linear on a 4.2 nA tail needs
  I_tail·R_s/2 ≥ 0.24 V, R_s ≈ 115 MΩ a side (about 120 mm of high_po), and the pair's gm would fall
  from about 78 nS a side to 1/R_s ≈ 9 nS, so the loop would run nine times slower or C_i would
  shrink to 2 pF. The resistors' mismatch would add to Vos_rrl. The capacitors cost 2 × 1090 µm²,
  5.5 nA, and 110 nA during RST.

- **Integrator.** NMOS pair with a PMOS mirror, single-ended output INT on C_i = 20 pF of NMOS gate
  capacitance. Each input device is a self-cascode: a long W/L = 1 device (five W=20 L=4 in series,
  400 µm²) under a W/L = 50 device on the same gate, which holds the long one about 4 Ut into
  saturation. The mirror is the same structure in PMOS (ten W=25 L=4 in series, 1000 µm², under
  W=32 L=1). Both work in weak inversion at about 2 nA a side, so the mirror's gm equals the pair's
  and its mismatch counts fully at the input. A plain nfet_01v8 reaches gm/gds of only 150–240 in
  weak inversion at any length; the self-cascodes give a DC gain of about 3000.
- **R_z.** C_i sits behind 0.68 MΩ of high_po. OUT's signal reaches the integrator at 10 kHz ± f, and
  any lag there beyond the integrator's −90° (the mirror's pole, the main loop's response at FP)
  comes back to OUT in phase: the gain read 0.22 dB high at tt without R_z. Its zero at 12 kHz puts
  back about 40° at 10 kHz and lies far above the loop's crossover (about 1 kHz).
- **Tail.** About 4.8 nA at tt, a ninth of a 44 nA reference copied into a W/L = 20 diode. The
  reference is NBIAS through 20 of the bias diode's own unit (W=2 L=4) in series, so its ratio to
  the bench's 1 µA is the same at every corner and temperature. The loop's speed over the corners is
  set here (see "Speed over corners and temperature" below).
- **One speed.** The loop runs at the same rate in every mode (step τ about 0.19 ms). Switching the
  integrator's tail for FAST moved the mirror's gate, about 5 pF, by n·Ut·ln(ratio), and that charge
  came out of C_i: the correction stepped by 12 nA when FAST fell. C_i and Gm3 are not switched
  either, so nothing in the block steps when FAST changes.
- **Reference and reset.** IR = VDD − 0.7 V, from 0.75 µA in 0.93 MΩ of high_po. A fixed drop keeps IR
  inside the integrator's output range and inside Gm3's input range at every corner; a PMOS diode
  spreads 0.3 V between ss and ff and left IR outside at ss_cold. (R + R_z)·C_i = 33 µs, so IR and
  C_i settle in 7 time constants between PD release and the fall of RST. RST closes two transmission
  gates. INT–IR holds the output where Gm3 is balanced. IA–IAR presets the mirror's gate, since a
  floating IA came down from VDD on the pair's nA for 0.5 ms, and INT first ran the wrong way at
  ff_hot. IAR is a PMOS diode of 25 of the mirror's unit fingers (W=5 L=4) in parallel, 51 times the
  mirror's W/L, that carries 25 times the tail during RST only, so it sits where IA will sit at
  balance and moves IA's gate capacitance there within the reset. IA was tied to IR before, but IR is a fixed drop from VDD and IA follows the PMOS
  threshold: it started 0.2–0.3 V above its level at -40 C (the mirror shut) and 0.11 V below it at
  ss and 85 C, where the mirror's excess current pulled IR 20 mV off until RST fell (doc/failures.md
  26). The integrator's tail is off during RST: otherwise the pair's steering during the wake-up ran
  through the INT–IR gate into IR and moved it after it had settled. The pfets of the gates are W=4:
  at ss_cold IR sits near 0.87 V, where the nfet is off.
- **Level shift and Gm3.** NMOS followers (52 nA, W/L 40/1) bring INT and IR down to the gates of
  Gm3, a PMOS pair (W=100 L=1, weak inversion) on its own PMOS tail of about 0.29 µA, four times a
  diode fed from NBIAS through 12 bias units in series (a W/L = 0.8/16 feed spread 15 % from ss to
  ff). Gm3 sources into FP/FN, so its drains may sit anywhere from 0 to about 1 V; the tail keeps
  0.39–0.46 V of Vsd with the fold nodes at 0.35 and 0.6 V at every corner.
  INT up raises GA and takes current out of FP; OUTP−OUTN rises with current into FP (Gm2 inverts
  O1P to OUTN), so the loop is negative.
- **Power-down.** Every branch hangs from NBIAS or from a PMOS diode that PD pulls to VDD; IR and INT
  sit at VDD through the resistor with no current, and IA and IAR float up to VDD on their diodes.

## Speed over corners and temperature (design-review R34)

The loop's rate is k_rrl·rx·gm3: the integrator's gain rate k_rrl = gm_int/C_i, OUT's ripple per
ampere at FP/FN rx = (Ctot/Cfb)/gm1, and Gm3. Gm1's pair and the integrator both run in weak
inversion on currents copied from the bench's 1 µA, so gm1 and gm_int both fall as 1/T, and rx
rises as gm_int falls (rx 2.40 MΩ at ss_cold, 2.74 MΩ at ss 1.98 V 85 C in the model's block runs).
Gm3 read 1.24–1.27 µS at ss at both temperatures. The loop therefore keeps its speed over
temperature when the integrator's tail is a constant current, and the tail must not be PTAT.
A PTAT tail (Ut·ln 8/R from a self-biased pair inside the cell, commit 9d20e68) was built and ran
hot corners faster, and its poly resistor added the kit's ±14 % corner spread, since ss is paired
with high resistors and ff with low ones (doc/attempts/fast_after_loops.md, attempt 2).

What did spread the loop's speed was process. The old 42 nA reference came through a W/L = 0.42/20
stack against the bias diode's 2/4, and that narrow, long copy gave 2.9–3.7 nA of tail at ss and
4.5–5.3 nA at ff. Both NBIAS copies are now stacks of the bias diode's own unit, 20 of them for the
integrator's 44 nA reference and 12 for Gm3's tail feed, so the tail reads 4.2–5.3 nA and Gm3's tail
0.285–0.296 µA at all seven corners.

At commit 8141c14 the model's loop time 1/(k_rrl·rx·gm3) (`signoff sim benches/crossings.toml
model_blocks`) read 118 µs at ss_cold and 117 µs at ss 1.98 V 85 C, so R34's 2.3 times did not come
from the small-signal rate. In the quiet runs of that commit one sample at ss 1.98 V 85 C decayed with
τ = 308 µs and held 40 mV at FAST's fall. The quiet runs' decay also depends on the draw: a large
offset current of Gm1 puts Gm3 far along its tanh, where its slope is lower, and a large DC at OUT
compresses the integrator (below). The whole-circuit figures before and after are in
doc/crossings.md; the RRL settles before FAST falls in nine of fourteen runs after the change (four
before).

Two more changes came out of the crossings. RST used to tie the mirror's gate IA to IR, which left IA
0.1–0.3 V off its level at the cold corners and at ss, 85 C (doc/failures.md 26): it is now preset by
a replica. With IA held apart, the pair's steering during the wake-up ran through the INT–IR gate
into IR and moved it after it had settled (rst_after_bias 42 µs in two runs), so the integrator's tail
is off during RST.

A large DC at OUT used to slow the loop as well. With CHsns DC-coupled to OUT, the DC became a square
wave at the integrator's gates, which switched the weak-inversion pair from side to side every half
period, and its mean gm fell about as sech²(V_dc/(2·n·Ut)), most at -40 C. With 136–240 mV of DSL
DC on OUT the ripple decayed with 0.7–1.3 ms (doc/failures.md 31). The sense capacitors now keep
that DC off the pair (figures below).

## Figures (schematic)

Block benches in `benches/blocks/`. Run them from a scratch folder two levels below the root
(ngspice writes bsim4v5.out into the working folder, and the decks' relative includes resolve from
there), with a `.spiceinit` holding what signoff writes (`set num_threads=1`, `set ng_nomodcheck`,
`set norefvalue`, `set numdgt=10`, `set ngbehavior=hsa`). Without `ng_nomodcheck` the kit's models
stop on a negative Pclm in the bias block's W=1 L=8 pfets at ss and -40 C, and without hsa under
mismatch: `cd build/NAME && SPICE_USERINIT_DIR=DIR ngspice -b ../../benches/blocks/DECK`.

- `rrl_dc_C.sp` for the locked corners and the crossings of design-review R34 (`ss_hot_lowv`,
  `ss_hot_highv`: ss, 85 C, 1.62 and 1.98 V, res and cap high; `ff_cold_lowv`, `ff_cold_highv`: ff,
  -40 C, 1.62 and 1.98 V, res and cap low), body `rrl_dc_body.sp`: operating point,
  the integrator's transfer in a DC sweep of the demodulated input (choppers held in P1, loop open,
  FP/FN held at 0.45 V), Gm3's range, the fold nodes at 0.35 and 0.6 V, power-down current.
- `rrl_dc_mc.sp`: the same on tt_mm, one seed per run (`.option seed=N`, edited per run).
- `rrl_loop_C.sp` at the same seven corners (body `rrl_loop_body.sp`): the RRL closed around a
  stand-in of Gm1, CHout, Gm2 and the main loop (R_x = 1.28 MΩ, 4 µs), with the real bias block and
  clkgen. PD falls at 0.1 ms, RST at 0.425 ms, FAST at 1.625 ms (the sequencer's n_rst = 3, n_fast =
  15). An offset current of 100 nA is present from PD release; a further 25 nA step at 2.2 ms gives
  the small-signal step. OUT's common mode wakes up during RST as in the quiet runs at ss_cold (0 V,
  then VDD − 0.3 V from 0.14 to 0.25 ms, then VDD/2 from 0.3 ms). Each deck runs three cases of
  DSL DC at OUT: none, 200 mV from the start, and 200 mV arriving in 20 µs at 0.6 ms. Before
  commit 35b8795 the decks ran 50 mV of DC, and before commit 98e0cac OUT's common mode sat at VDD/2
  throughout. R_x is fixed, so these decks leave out
  how Gm1's gm, and with it the loop's gain, moves over the corners; the quiet runs and the model's
  loop time include it.
- `rrl_decay.py RUN_DIR...`: the decay of OUT's 10 kHz component in quiet runs, period by period,
  fitted as a + c exp(-t/tau) from the first period under 30 mV after its peak (tests in
  tests/test_rrl_decay.py).

Block benches, schematic (`rrl_dc_C.sp` and `rrl_loop_C.sp` at each corner, run by hand as above).
FP/FN at 0.45 V unless noted. "8141c14" rows are the same decks on the cell before the R34 changes
(its loop decks then released RST at 0.325 ms); the rest is commit 137466e.

| figure | tt | ss_cold | ff_hot | ss 1.62 V 85 C | ss 1.98 V 85 C | ff 1.98 V -40 C | ff 1.62 V -40 C | budget |
|---|---|---|---|---|---|---|---|---|
| block current, active (µA) | 1.28 | 1.24 | 1.31 | 1.24 | 1.25 | 1.33 | 1.31 | 1.5 |
| block current, active (µA), 8141c14 | 1.29 | 1.21 | 1.37 | 1.23 | 1.24 | 1.38 | 1.36 |  |
| block current, power-down (nA) | 0.07 | 0.05 | 0.96 | 0.72 | 0.76 | 0.07 | 0.05 | leakage only |
| integrator tail (nA) | 4.80 | 4.21 | 5.27 | 4.80 | 4.96 | 4.77 | 4.56 |  |
| integrator tail (nA), 8141c14 | 4.11 | 2.90 | 5.26 | 3.58 | 3.72 | 4.73 | 4.49 |  |
| integrator DC gain at INT = IR | 3098 | 3033 | 3224 | 2325 | 2965 | 3768 | 3328 | ≥ 100 |
| integrator input where INT = IR, no mismatch (µV) | 29 | 78 | 6 | -38 | -34 | 88 | 107 |  |
| INT range in the sweep (V) | 0.51–1.72 | 0.34–1.55 | 0.67–1.82 | 0.50–1.52 | 0.65–1.88 | 0.51–1.91 | 0.36–1.55 | contains IR |
| Gm3 tail (µA) | 0.288 | 0.296 | 0.285 | 0.286 | 0.288 | 0.293 | 0.292 |  |
| Gm3 tail (µA), 8141c14 | 0.314 | 0.292 | 0.335 | 0.296 | 0.299 | 0.336 | 0.333 |  |
| Gm3 tail Vsd, FP/FN at 0.35 V / pair Vsd at 0.6 V (V) | 0.39 / 0.81 | 0.39 / 0.63 | 0.40 / 0.98 | 0.40 / 0.62 | 0.46 / 0.92 | 0.44 / 0.94 | 0.39 / 0.63 | saturated |
| k·Gm3 at INT = IR (µS) | 2.50 | 2.55 | 2.42 | 2.40 | 2.44 | 2.57 | 2.50 |  |
| IA at RST's fall less its balance level (mV) | -22 | -25 | -16 | -16 | -18 | -25 | -23 |  |
| IR's move from RST's fall to 0.7 ms (mV) | -3.6 | -3.8 | -3.3 | -3.7 | -4.0 | -3.3 | -3.0 | settled |
| IR's move after RST, 8141c14 (mV) | 2.6 | 0.8 | 0.5 | -18.3 | -21.4 | 3.7 | 3.5 |  |
| INT − IR just after RST falls (mV) | 3.6 | 6.5 | 3.2 | 3.6 | 3.8 | 3.4 | 3.2 |  |
| release, 100 nA offset: 1/e time (ms) | 0.18 | 0.15 | 0.18 | 0.20 | 0.19 | 0.16 | 0.17 |  |
| release: undershoot (% of the offset) | 2.6 | 3.0 | 2.3 | 2.3 | 2.4 | 3.1 | 2.9 |  |
| residual / offset at 2.1–2.2 ms | 1.8e-04 | 6.1e-04 | 2.5e-04 | -1.8e-04 | -8.5e-05 | 8.3e-04 | 1.2e-03 | converged |
| small step (25 nA): 1/e time (ms) | 0.185 | 0.187 | 0.187 | 0.247 | 0.191 | 0.180 | 0.185 | ≤ 0.3 FAST, ≤ 1 slow |
| small step: 1/e time (ms), 8141c14 | 0.199 | 0.280 | 0.175 | 0.271 | 0.267 | 0.173 | 0.177 |  |
| small step: area time constant (ms) | 0.156 | 0.156 | 0.159 | 0.170 | 0.166 | 0.142 | 0.152 |  |
| small step: undershoot (% of the step) | 8.6 | 9.6 | 7.6 | 7.4 | 7.8 | 10.2 | 9.3 | one, no ringing |

The step's 1/e time is read where the low-passed residual crosses 1/e of the step, and the 10 kHz
left on it moves that crossing by up to half a chopper period (0.247 ms at ss 1.62 V 85 C against an
area time constant of 0.170 ms). The area time constant, the residual's integral over the step, is
not moved by it. Over the seven corners it spans 0.142–0.170 ms (1.2 times); the 1/e time spanned
0.173–0.280 ms (1.6 times) at commit 8141c14. The release figures of 8141c14 at ss, 85 C are not
comparable: IR moved 17–21 mV after RST there, and the residual crossed 1/e early.

Mismatch (`rrl_dc_mc.sp`, tt_mm, one run per seed): integrator input offset σ = 0.26 mV over seeds
101–120 (range −0.29 to +0.47 mV, DC gain 2880 or more); σ = 0.30 mV over seeds 1–40 on the netlist
before R_z was added (the same devices, other draws). So 3σ ≈ 0.9 mV, and with V_int/A_i ≤ 0.3 V / 2800
≈ 0.1 mV, (4/π)·(Vos_rrl + V_int/A_i) ≈ 1.3 mV at 3σ against 1.5 mV.
These mismatch runs are of the cell before the R34 changes; the integrator's pair and mirror did not
change, and they were not rerun.

The INT − IR step after RST is the integrator's current through R_z, not a charge on C_i. The release's
1/e time includes the integrator's slewing (100 nA of offset puts 128 mV on its input).

### Sense capacitors and their common mode

Loop decks on commit 98e0cac (`cd benches/blocks && ngspice -b rrl_loop_C.sp`, schematic, no
.spiceinit). The three cases of DSL DC at OUT (none, 200 mV from the start, 200 mV from 0.6 ms) give
the same figures to the digits shown unless a range is given.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IR's move over the last 50 µs of RST (mV) | -0.03 | -0.25 | -0.003 |
| IR's move from RST's fall to 0.7 ms (mV) | -3.8 | -4.1 | -3.3 |
| INT − IR just after RST falls (mV) | 3.8 | 7.0 | 3.4 |
| CMS at RST's fall / after RST (V) | 0.96 / 1.10 | 0.62 / 0.76 | 1.26 / 1.41 |
| XP/XN common mode at 2.1–2.2 ms (V) | 0.93 | 0.60 | 1.22 |
| release, 100 nA offset: 1/e time (ms) | 0.165 | 0.147 | 0.171 |
| release: undershoot (% of the offset) | 0.96–1.16 | 1.19–1.50 | 0.79–0.95 |
| residual / offset at 2.1–2.2 ms | 3.9e-04 | 7.6e-04 | 1.6e-04 |
| small step (25 nA): 1/e time (ms) | 0.183 | 0.188 | 0.186 |
| small step: area time constant (ms) | 0.126 | 0.126 | 0.132 |
| small step: undershoot (% of the step) | 2.1 | 2.9 | 1.5 |
| XP−XN DC over the three periods from 0.625 ms, 200 mV late (mV) | 25.7, 2.7, 0.6 | 28.4, 2.8, 0.5 | 21.5, 2.5, 0.7 |
| the same without DC (mV) | 4.4, 1.6, 0.3 | 3.9, 1.4, 0.3 | 4.6, 1.7, 0.4 |

At the R34 crossings, the same decks on commit 98e0cac (ranges over the three cases of DC):

| figure | ss 1.62 V 85 C | ss 1.98 V 85 C | ff 1.98 V -40 C | ff 1.62 V -40 C |
|---|---|---|---|---|
| IR's move over the last 50 µs of RST (mV) | -0.10 | -0.13 | 0.005 | 0.003 |
| CMS at RST's fall (V) / XP/XN common mode at 2.1–2.2 ms (V) | 0.88 / 0.85 | 1.24 / 1.21 | 1.00 / 0.98 | 0.65 / 0.62 |
| release, 100 nA offset: 1/e time (ms) | 0.187 | 0.176 | 0.146 | 0.162 |
| residual / offset at 2.1–2.2 ms | -1.6e-04 | -1.8e-04 | 7.9e-04 to 8.9e-04 | 7.6e-04 to 8.8e-04 |
| small step (25 nA): 1/e time (ms) | 0.207 | 0.196 | 0.160 | 0.177 |
| small step: area time constant (ms) | 0.154 | 0.143 | 0.100 | 0.114 |
| small step: undershoot (% of the step) | 0.8 | 0.9 | 4.1 | 3.8 |

The same deck at ss_cold on earlier cells:

| cell (deck) | DC at OUT | release 1/e (ms) | residual at 2.1–2.2 ms | IR over the last 50 µs of RST (mV) |
|---|---|---|---|---|
| 6f6ebc5, DC-coupled (decks of 35b8795) | none | 0.152 | 8.7e-04 | not printed |
| 6f6ebc5, DC-coupled (decks of 35b8795) | 200 mV from the start | 0.956 | 0.30 | not printed |
| 6f6ebc5, DC-coupled (decks of 35b8795) | 200 mV from 0.6 ms | 0.152 | 0.079 | not printed |
| 0d3bbc7, CMS on 5.5 nA (its own deck, OUT's common mode at VDD/2) | all three | 0.150 | 8.0e-04 | not printed |
| 0d3bbc7, CMS on 5.5 nA (deck of 98e0cac) | all three | never reached 1/e | 0.47 | 14.5 |

`rrl_dc_C.sp` on commit 98e0cac (XP/XN driven about CMS's level after RST): block current 1.25,
1.21 and 1.29 µA active and 0.10, 0.06 and 1.41 nA in power-down at tt, ss_cold and ff_hot; C_g,
the sum of cgg over the six devices on SP, 1.42, 1.57 and 1.33 pF.

Whole circuit at ss_cold on commit 98e0cac, extracted core, five fixed-seed samples:
`signoff sim signoff/commuta.toml quiet --corner ss_cold --samples 5 --at voff=V -j 2`. The sense
capacitors add devices to the RRL, and every block that follows it in the netlist (the DSL) draws
other mismatch values, so sample N here is not sample N of an earlier commit.

| voff | ripple_mvpk, samples 1–5 (mV, max 5) | vos_uv | rst_margin_us (min 50) | glitch_diff_mvus |
|---|---|---|---|---|
| +50 mV | 0.88, 2.49, 0.14, 1.81, 2.64 | 294, 982, 1238, 130, 149 | 137, 134, 118, 143, 127 | 50, 135, 15, 78, 137 |
| −50 mV | 1.47, 1.32, 0.78, 1.11, 4.18 | 178, 1308, 1180, 163, 207 | 137, 134, 118, 143, 127 | 76, 60, 28, 27, 201 |

At tt and ff_hot, +50 mV, on commit 98e0cac (the same command with `--corner tt` and `--corner
ff_hot`):

| corner | ripple_mvpk, samples 1–5 (mV, max 5) | vos_uv | rst_margin_us (min 50) | glitch_diff_mvus |
|---|---|---|---|---|
| tt | 0.69, 1.07, 0.42, 0.95, 0.90 | 300, 445, 1136, 73, 136 | 170, 169, 157, 169, 155 | 52, 74, 35, 45, 58 |
| ff_hot | 0.39, 0.39, 0.26, 0.78, 0.43 | 230, 322, 994, 3.8, 147 | 181, 180, 180, 182, 173 | 11, 21, 5, 1, 13 |

fast_margin_us reads 0 in every sample but one (ff_hot sample 4, 425 µs, where vos is 3.8 µV), from
the DSL's DC at OUT (vos times the gain of 100). In the ss_cold samples looked at period by period
(2 and 5 at +50 mV, 5 at −50 mV), OUT's 10 kHz component stays at a constant floor from 1.7 ms on.
In all ten ss_cold samples the ripple lies within 0.6 mV of the fundamental of the two edges' glitch
areas, 2·f_ch·|glitch_diff| (1.0, 2.7, 0.3, 1.6, 2.7 mV at +50 mV; 1.5, 1.2, 0.6, 0.5, 4.0 mV at −50
mV). What is left of the ripple there is therefore the edge charge at OUT, which the RRL does not
remove. On commit 0d3bbc7 (CMS on 5.5 nA) the same runs gave 4.51, 1.85, 12.7, 1.87, 3.74 mV at +50
mV and 4.13, 1.32, 11.4, 2.36, 4.63 mV at −50 mV, with rst_margin 21.75–35.75 µs (doc/failures.md
28).

Chain on commit f41ba67 (the cell of 98e0cac), nominal, +50 mV: `signoff sim
signoff/commuta.toml chain --corner C --at voff=0.05 --at sig_deg=D -j 1`.

| corner, tone phase | gain_db (39.5–40.5) | chain.ripple_mvpk | idd_ua (max 40) | track_err_pct (max 1) |
|---|---|---|---|---|
| tt, 0° | 40.074 | 0.96 | 38.37 | 91.2 |
| tt, 90° | 40.070 | 0.80 | 38.37 | 33.4 |
| ss_cold, 0° | 39.978 | 0.44 | 37.53 | 96.4 |

At tt, 90°, +50 mV the gain read 40.54 dB on the older cell (below), now 40.070 dB. The
settle row misses as before (out of reach, signoff/pending).

Whole circuit, older figures (the cell before the R34 changes; the current ones are in
doc/crossings.md), in a private tree at HEAD 30711e7 with that cell (signoff, schematic, five fixed-seed
samples, voff = 0.05): `signoff sim signoff/commuta.toml quiet --corner C --samples 5 -j 2`.

| quiet.ripple_mvpk (mV), samples 1–5 | worst | row |
|---|---|---|
| tt: 3.52, 0.48, 1.19, 0.70, 0.04 | 3.52 | ≤ 5, met |
| ff_hot: 0.17, 0.63, 0.55, 1.22, 1.32 | 1.32 | ≤ 5, met |
| ss_cold: 71, 7.9, 369, 8.9, 175 | 369 | ≤ 5, missed (see below) |

`signoff sim signoff/commuta.toml chain --corner C --at voff=0.05 --at sig_deg=0 -j 1` (nominal):
gain 40.455 dB at tt (40.443 dB with the previous RRL, 40.661 dB with this one before R_z), 40.405 dB
at ss_cold, 40.191 dB at ff_hot; chain.ripple_mvpk 0.68, 2.42 and 1.18 mV. At tt with sig_deg = 90:
40.48 dB (voff = −0.05) and 40.54 dB (voff = +0.05, above the 40.5 limit).

## Not done yet

- XP and XN keep the common mode they had when RST fell: after RST only the back-to-back diodes
  tie them to CMS. In the quiet runs OUT swings close to both rails after the release. On commit
  0d3bbc7 (sample 3 at ss_cold, CMS 1.19 V at the release) that took XP to 1.82 V, 0.2 V above
  VDD. A swing past the rails, or the junctions' leakage at ff_hot, could move that common mode.
  XP/XN have not been saved in the quiet runs of commit 98e0cac.
- The chain bench has been run on the sense capacitors at three cases only (below); R_z's
  correction of the gain was set before them and has not been revisited.
- At ss_cold the integrator slews (4.2 nA into 20 pF) after OUT leaves the rail, and 110 mV of 10
  kHz was left at FAST's fall in one sample. A faster tail raises the step's undershoot (23 % at a
  0.16 ms step, doc/failures.md 14); a slew boost is not built.
- The gain's correction by R_z is set at tt, 0°, +50 mV; at 90°, +50 mV the gain reads 40.54 dB. On a
  later HEAD the same case read 40.023 dB with Gm3 off and 40.114 dB with R_z = 1.0 MΩ (l=1070), so
  R_z near 1 MΩ would cancel more; that value has not been run through quiet or the loop bench.
- Loop stability is shown by the step response of the block bench; no .ac with the loop broken.
