# dsl — DC servo loop integrator and buffers (schematic)

**What is shipped.** `cells/dsl.spice` is the first cut's integrator (current-divided gm-C on 135 pF a
side, four-input CM pair, FAST by switching tail and dump units, a FAST slew booster) with the large
buffers described below. The redesign that the rest of this note describes (an always-on slow
integrator, a separate FAST integrator switched make-before-break, a T-switch reset, a resistive CM
sense) met its drift, mode-step, noise and slew targets in these block benches, but in the whole
circuit it left 350-620 mV of DC at OUT after FAST at tt and up to 1.07 V at ff_hot
(doc/failures.md 13), while the first cut's integrator with the new buffers left 19 mV and 59 mV.
The redesign is commit f3e6173; the block benches `benches/blocks/dsl_*.sp` were written for it and
name some of its nodes. What the shipped cell misses (noise at ff_hot, drift, mode step) stands in
`signoff/pending`.

`cells/dsl.spice`, `.subckt dsl OUTP OUTN VDP VDN FAST RST NBIAS PD VDD VSS`

The DSL integrates the amplifier's differential output, d(XP−XN)/dt = −(gm/C)·(OUTP−OUTN), on about
135 pF of MOS capacitance per side. A buffer on each side copies XP/XN to VDP/VDN, which drive CHdsl,
R_hp and Chp in the core. Slow mode sets f_HP = (Chp/Cfb)·gm/(2πC) = 10·gm/(2πC) ≈ 0.5 Hz. FAST adds
a second, faster integrator and a slew booster. RST holds XP = XN. PD turns every branch off.

| port | direction | function |
|---|---|---|
| OUTP, OUTN | in | amplifier output (the integrator's input) |
| VDP, VDN | out | buffered integrator outputs, to CHdsl |
| FAST | in | high: FAST integrator, booster and FAST CM loop connected |
| RST | in | high: XP and XN joined |
| NBIAS | in | 1 µA nfet diode voltage from the bias block |
| PD | in | high: power-down |
| VDD, VSS | supply | |

## Normal operation (slow)

- **Slow integrator.** An nfet pair (W=10 L=4, 1.25 nA tail) in weak inversion, pfet diode loads of
  20 units and one-unit copies (1/20). XP sources I(MB) and sinks I(MA), XN the opposite, so XP falls
  when OUTP > OUTN. Each copy enters a current splitter of 32 equal units (W=0.42 L=8). One unit feeds
  the integrating node and 31 go to a rail, so gm = gm(pair)/20/32.
- **Cascodes on XP/XN.** The unit that feeds XP reaches it through a cascode (W=10 L=1 nfet, W=18 L=1
  pfet). The cascode gates vcn/vcp sit 0.1 V further from the rail than the units' gates vcnu/vcpu,
  through 2 MΩ of poly carrying 50 nA. Without the cascodes the units' drain dependence unbalanced XP
  and XN by 0.35 pA at 0.5 V differential.
- **Leakage.** Every switch that touches XP/XN is a T-switch whose middle node is tied to the buffered
  copy (VDP or VDN) while it is open, so its channel holds only the buffer's offset. The pfets on XP/XN
  are pfet_01v8_lvt, which have no GIDL in these models (a pfet_01v8 with its gate at VDD over the
  lower node gave 2 fA at ff_hot). The pfet cascode is wider than the nfet one so that the p+ and n+
  junction leakage of each node cancel at ff_hot (the net CM leakage fell from 3.9 pA to 0.45 pA).
  XP and XN carry exactly the same devices.
- **Capacitors.** Per side, 32 units (W=20 L=8) each of nfet_01v8_lvt in inversion (S/D/B on VSS),
  pfet_01v8_lvt in inversion (S/D/B on VDD) and pfet_01v8 in accumulation (S/D/B on VSS). The two
  inversion kinds alone fell 13 % from 0.65 V to 1.15 V at tt, so a common-mode current moved XP and
  XN unequally. The accumulation pfet rises 7 % over the same range and the mix is flatter.
- **Common mode.** Two 10 MΩ poly resistors average VDP and VDN into vcmd, which a two-input pair
  compares with a local VDD/2 (two long pfet diodes). A weak-inversion pair with one gate on each
  output follows the higher one, which left the CM at 0.64 V instead of 0.9 V. The slow CM pair (5 nA
  tail) adds equal currents to both sourcing and both sinking splitter inputs.
- **Buffers.** Five-transistor followers with a 2 µA tail (W=16 L=16 as four L=4 in series, for its
  flicker noise). The pair is nfet_01v8_lvt W=800 L=4 (40 fingers) in weak inversion, the mirror
  pfet_01v8_lvt W=20 L=20. The buffers' flicker noise reaches the input through Chp/Cin unshaped.
  A pfet_01v8_lvt pair would need less area but needs 0.72 V of Vsg at ss_cold, so it tops out near
  0.8 V of input against the 1.11 V needed. The pair's gate on the output node makes the output pole
  dominant.

## FAST, RST and power-down

- **FAST integrator.** A second nfet pair (64-unit tail, 80 nA) with its own loads and 1/20 copies
  drives fxp/fxn. Every source and sink reaches fxp/fxn through a cascode, and fxp/fxn reach XP/XN
  through one switch each. While slow, fxp/fxn are tied to VDP/VDN.
- **Input filter of the FAST branches.** The FAST pair and the booster see OUT through 10 MΩ of poly
  into 5 pF (50 µs). OUT glitches by about 130 mV at every chopper edge. Without the filter the booster
  rectified the glitches (OUT sat 22 mV off during FAST), and FAST fell on a clock edge while the FAST
  branches were mid-transient, so XP−XN froze 3.4 mV off (34 mV at OUT, chain at tt, +50 mV). The slow
  pair sees OUT directly.
- **Make-before-break.** The slow integrator never switches. When FAST falls, the switches to XP/XN
  open at once, while the FAST tails and the ties follow about 20 ns later (fd, a starved inverter
  into a MOS capacitor). The FAST branches' current transient therefore stays off the integrating
  nodes. The first circuit moved OUT by +14 mV at tt and −210 mV at ff_hot at this switch.
- **FAST CM loop.** A pair of its own (0.5 µA tail) compares vcmd with VDD/2 and feeds 25 nA copies to
  fxp/fxn. Every mirror of it is built of equal W=1 L=4 units. Unequal devices made the sourced and
  sunk copies differ by 10–14 nA (the kit's narrow-width shift), so the FAST loop held the CM 12–15 mV
  off and the CM then crept back for milliseconds in slow mode.
- **Slew booster (FAST only).** A second pair with a 2.5 µA tail. Each branch is copied and 0.75 of
  the tail is taken off it, so only the excess beyond a dead zone reaches fxp/fxn (up to 0.6 µA). Inside
  the dead zone it adds no gain.
- **RST.** XP − rp − rn − XN through three transmission gates (nfets W=2, pfets W=0.42 low-Vt); rp and
  rn are tied to VDP and VDN while RST is low. The gates open before the ties close.
- **PD.** NBIAS is cut from every gate and the gates go to the rails; the outputs float.

## Figures (schematic)

Block benches run by hand from benches/blocks (`ngspice -b DECK`), the corner set by the lines marked
CORNER. The project bench benches/dsl.sp was run through signoff in a private tree:
`signoff sim signoff/commuta.toml dsl --corner C --schematic -j 2 --out build/dsl_C`.

| figure | bench | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|---|
| drift of VDP−VDN over 6 ms, slow, ±0.25 V a side (µV) | dsl.sp (signoff) | 0.86 | 6.1 | 0.395 | ≤ 0.5 at ff_hot |
| FAST-to-slow step at OUT, 10·Δ(XP−XN) (mV) | dsl.sp (signoff) | 0.086 | 0.21 | 0.086 | ≤ 1 |
| buffer noise at VDP−VDN, 0.5–100 Hz (µVrms) | dsl_noise.sp | 1.08 | 0.93 | 1.22 | ≤ 1.5 at 85 C |
| the same at tt, 85 C (µVrms) | dsl_noise.sp | 1.22 | | | ≤ 1.5 |
| slow gm/C (1/s) | dsl_tb.sp run B | 0.324 | 0.329 | 0.341 | 0.314 |
| f_HP = 10·gm/C/2π (Hz) | dsl_tb.sp run B | 0.52 | 0.52 | 0.54 | 0.5 |
| FAST gm/C, vd = −10 mV (1/s) | dsl_tb.sp run D | 595 | 599 | 645 | ≈ 500 |
| FAST slew of VDP / VDN at vd = −1.6 V (V/ms) | dsl_tb.sp run A | 3.1 / 4.4 | 2.8 / 3.3 | 3.5 / 4.9 | ≥ 2 |
| XP−XN under RST, OUT railed, FAST on (mV) | dsl_tb.sp run A | 7.2 | 12.3 | 5.9 | small |
| mean IDD, slow, chopping into the load (µA) | dsl_tb.sp run C | 4.40 | 4.82 | 4.22 | ≈ 5.5 |
| mean IDD in FAST (µA) | dsl_tb.sp run D | 10.6 | 10.8 | 10.4 | — |
| VDP−VDN dip at the chopper edges, 0.5 V held (mV) | dsl_tb.sp run C | 27 | 19 | 33 | — |
| follower error at CM − 0.3 V / CM + 0.3 V (mV) | dsl_buf.sp | 3.6 / −1.0 | 1.9 / −2.9 | 5.3 / 0.5 | follows |
| buffer overshoot, 10 mV input step (%) | dsl_buf.sp | 7.0 | 7.1 | 6.8 | no ringing |
| FAST CM loop: undershoot after a 20 nA pulse (%) | dsl_cm.sp | 1.9 | none | 5.4 | no ringing |

The buffer step at ff 1.62 V 85 C (a crossing) gave 6.7 % overshoot and follows from CM − 0.3 V
(4.2 mV error). The slow CM loop is a single pole of seconds on the integrating capacitors with the
fast buffers inside it.

The measurement lines of benches/dsl.sp are tested in tests/test_dsl_bench.py on stand-in waveforms
with a known step and drift (both signs, a run that ends early, a missing node).

The drift bench lowers ngspice's gmin to 1e-15 S. At the default 1e-12 S, gmin across every junction
of XP/XN alone gave 3 pA of differential current and 148 µV of drift over 6 ms at tt. The
whole-circuit benches run at the default gmin, so their DSL sees that artefact.

## In the whole circuit (schematic)

`signoff sim signoff/commuta.toml chain --corner C --schematic --at voff=V --at sig_deg=0 -j 2` in a
private tree with this DSL and the rest of the circuit from the project's HEAD at the time of the run.

| corner, voff | gain (dB) | out_dc (mV) | track_ac (%) | ripple (mV) | gate_spike (mV) | idd (µA) |
|---|---|---|---|---|---|---|
| tt, +50 mV | 40.23 | −51.7 | 2.66 | 3.20 | 8.81 | 33.1 |
| ss_cold, −50 mV | 40.24 | −50.0 | 1.12 | 0.32 | 6.36 | 31.7 |
| ss_cold, +50 mV | 40.15 | −49.9 | 2.80 | 0.20 | 8.24 | 31.7 |
| ff_hot, −50 mV | 40.44 | −1271 | 3.85 | 252 | 96.3 | 33.2 |
| ff_hot, +50 mV | 40.74 | −1302 | 4.63 | 261 | 95.6 | 33.8 |

At tt and ss_cold the DC left at OUT is the tone that FAST freezes (design-review R3, up to about
49 mV at this phase). The DSL of the project's HEAD left −33 mV at tt, +50 mV, with a gate spike of
7.4 mV.

At ff_hot the whole circuit fails with every DSL tried. OUT swings rail to rail at 10 kHz through
FAST (the RRL out of range, gate_dc 1.2–1.3 mV, a fault open before this block changed), and the DSL
leaves OUT 1.3 V off when FAST falls. The HEAD's DSL left −205 mV (ripple 209 mV, gate spike 29 mV),
this DSL with the old buffers −1360 mV, and this DSL without the FAST input filter −441 mV, all at
+50 mV. A run with the DSL's nodes saved (ff_hot, +50 mV) shows the common mode of XP/XN at 1.79 V
after the reset and still at 0.71 V when FAST falls (VDD/2 is 0.99 V). At 0.6 µA the booster's sink
sits in triode behind the FAST nfet cascode, so the booster sources more than it sinks, beyond the
25 nA that the FAST CM loop can correct. In the last FAST period OUT railed positive, the booster
moved XP−XN by −124 mV, and FAST fell on that state. Taking the booster's outputs past the cascodes
made the slew symmetric (6.8 and 7.1 V/ms at ff_hot) but railed OUT for the whole window, so that
change is not kept.

## What does not work yet

- **Drift at ss_cold and tt.** The rule binds at ff_hot (0.395 µV against 0.5 µV, little margin). At
  ss_cold the drift is 6.1 µV: 3.3 µV with the clock stopped (the CM still settling after FAST, turned
  differential by the capacitors' C(V), which differs most at ss_cold) and the rest from the chopper
  edges coupling back through the buffers' large input devices.
- **Integrator offset.** σVos ≤ 0.3 mV is not met and has not been simulated. The currents of the
  splitter units and copies are pA, and their mismatch (σVt of a W=0.42 L=8 unit ≈ 3 mV, about 9 % of
  current) maps to mV at OUT. Meeting 0.3 mV needs a different integrator (for example a chopped or
  auto-zeroed slow transconductor), not larger devices.
- **ff_hot wake-up.** The booster's common-mode imbalance and the FAST CM loop's range (above) are
  open. A larger FAST CM range was not tried: its copies' mismatch lands on fxp/fxn as a differential
  current (about 26 mV at OUT during FAST with 25 nA copies, at 6 % mismatch).
- **Edge response.** The large buffer inputs slow the output (10 %–90 % rise 0.4–0.7 µs), and the
  VDP−VDN dip at each chopper edge is 19–33 mV.
