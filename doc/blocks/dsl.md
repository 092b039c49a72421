# dsl — DC servo loop integrator and buffers (schematic)

**What is shipped.** `cells/dsl.spice` is the redesign of commit f3e6173 (an always-on slow
integrator, a separate FAST integrator switched make-before-break, a T-switch reset, a resistive CM
sense, large buffers) with a degenerated slew booster. The redesign's first booster made the FAST loop
oscillate in the whole circuit (doc/failures.md 13). The booster described below keeps its slope
bounded, and the FAST loop no longer oscillates in the whole circuit at tt, ss_cold and ff_hot.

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
- **Input filter of the FAST branches.** The FAST pair sees OUT through 10 MΩ of poly into 5 pF
  (50 µs). OUT glitches by about 130 mV at every chopper edge. Without the filter, FAST fell on a clock
  edge while the FAST branches were mid-transient, so XP−XN froze 3.4 mV off (34 mV at OUT, chain at
  tt, +50 mV). The FAST crossover (about 6000 rad/s) stays a third of the filter's pole. The slow pair
  sees OUT directly; the booster has a shorter filter of its own.
- **Make-before-break.** The slow integrator never switches. When FAST falls, the switches to XP/XN
  open at once, while the FAST tails and the ties follow about 20 ns later (fd, a starved inverter
  into a MOS capacitor). The FAST branches' current transient therefore stays off the integrating
  nodes. The first circuit moved OUT by +14 mV at tt and −210 mV at ff_hot at this switch.
- **FAST CM loop.** A pair of its own (0.5 µA tail) compares vcmd with VDD/2 and feeds 25 nA copies to
  fxp/fxn. Every mirror of it is built of equal W=1 L=4 units. Unequal devices made the sourced and
  sunk copies differ by 10–14 nA (the kit's narrow-width shift), so the FAST loop held the CM 12–15 mV
  off and the CM then crept back for milliseconds in slow mode.
- **Slew booster (FAST only).** A pair with two tails of about 250 nA (two W=1 L=4 in series each)
  and 6 MΩ of poly between its sources. Its inputs come from OUT through a divider toward VDD (7 MΩ
  and 7 MΩ, 2.8 pF), so OUT's 0 to VDD maps to VDD/2 to VDD and the lower side's tail stays saturated
  with OUT railed. Each branch carries Ib ± vd/12 MΩ (vd at OUT). Each branch is copied, and a copy of
  the tail plus 20 nA is taken off it, so only the excess beyond |vd| = 0.24 V reaches fxp/fxn (up to
  113 nA a node at vd = 1.6 V, 0.8 V/ms a side). Its slope is 83 nS a node, 2.3 times the FAST pair's,
  so the FAST loop stays linear past the dead zone. The filter (10 µs) keeps the edge glitches inside
  the dead zone. The first booster (a plain pair, some µS of slope) behind the 50 µs filter made the
  loop a relay with delay, which oscillated at about 8 kHz through the whole FAST phase (doc/failures.md
  13). With OUT fed directly (commit bbc9761), the low side's tail fell into triode at ss_cold and two
  mismatch samples had not settled when FAST fell (quiet 172–229 mV).
- **RST.** XP − rp − rn − XN through three transmission gates (nfets W=2, pfets W=0.42 low-Vt); rp and
  rn are tied to VDP and VDN while RST is low. The gates open before the ties close.
- **PD.** NBIAS is cut from every gate and the gates go to the rails; the outputs float. A PMOS switch
  (XPDOB) opens the booster's input dividers from VDD, which otherwise drew 0.24 uA at tt with OUT low
  (doc/failures.md 20).

## Figures (schematic)

The project bench benches/dsl.sp through signoff, on the cell of the commit that brings this note
(the chopper quad and chopper gate simulated extracted, the DSL and the clock generator schematic):
`signoff sim signoff/commuta.toml dsl --corner ff_hot -j 1`.

| figure | ff_hot | row |
|---|---|---|
| drift of VDP−VDN over 6 ms, slow, ±0.25 V a side (µV) | 0.772 | ≤ 0.5 (missed) |
| FAST-to-slow step at OUT, 10·Δ(XP−XN) (mV) | 0.078 | ≤ 1 |

The drift figure moves by tenths of a µV with cells that are off in slow mode: 0.727 µV with the
first booster, 0.417 with the booster of commit bbc9761 (on OUT directly), 0.772 with this cell, 0.775
with its input divider opened in slow mode and 0.780 with the idle booster's nodes held at the rails.
We suspect the measurement rather than a leakage: VDP−VDN dips by about 30 mV for about 1 µs at each
chopper edge, so each 0.1 ms mean carries about 300 µV of dip area, and a 0.1 % change of the dip
between the start and end windows moves the figure by 0.3 µV. This was not checked.

The block-bench figures below are the redesign's (commit f3e6173, hand runs of benches/blocks with
the first booster, the chopper quad schematic). The slow path, the buffers and the noise are unchanged
since. The rows marked (first booster) were not rerun with the degenerated booster.

| figure | bench | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|---|
| buffer noise at VDP−VDN, 0.5–100 Hz (µVrms) | dsl_noise.sp | 1.08 | 0.93 | 1.22 | ≤ 1.5 at 85 C |
| the same at tt, 85 C (µVrms) | dsl_noise.sp | 1.22 | | | ≤ 1.5 |
| slow gm/C (1/s) | dsl_tb.sp run B | 0.324 | 0.329 | 0.341 | 0.314 |
| f_HP = 10·gm/C/2π (Hz) | dsl_tb.sp run B | 0.52 | 0.52 | 0.54 | 0.5 |
| FAST gm/C, vd = −10 mV (1/s) | dsl_tb.sp run D | 595 | 599 | 645 | ≈ 500 |
| FAST slew of VDP / VDN at vd = −1.6 V (V/ms), first booster | dsl_tb.sp run A | 3.1 / 4.4 | 2.8 / 3.3 | 3.5 / 4.9 | ≥ 2 |
| XP−XN under RST, OUT railed, FAST on (mV), first booster | dsl_tb.sp run A | 7.2 | 12.3 | 5.9 | small |
| mean IDD, slow, chopping into the load (µA) | dsl_tb.sp run C | 4.40 | 4.82 | 4.22 | ≈ 5.5 |
| VDP−VDN dip at the chopper edges, 0.5 V held (mV) | dsl_tb.sp run C | 27 | 19 | 33 | — |
| follower error at CM − 0.3 V / CM + 0.3 V (mV) | dsl_buf.sp | 3.6 / −1.0 | 1.9 / −2.9 | 5.3 / 0.5 | follows |
| buffer overshoot, 10 mV input step (%) | dsl_buf.sp | 7.0 | 7.1 | 6.8 | no ringing |
| FAST CM loop: undershoot after a 20 nA pulse (%), 25 nA copies | dsl_cm.sp | 1.9 | none | 5.4 | no ringing |

The FAST slew with the degenerated booster is 0.8 V/ms a side by design (113 nA a node at vd = 1.6 V
into 135 pF), below the plan's 2 V/ms. In the whole circuit it is enough: OUT leaves the rail at
0.55 ms (tt), 0.45 ms (ff_hot) and 0.65 ms (ss_cold) and the servo has settled by 0.75–1.0 ms, well
before FAST falls at 1.625 ms (chain_raw.txt of the chain runs below).

The buffer step at ff 1.62 V 85 C (a crossing) gave 6.7 % overshoot and follows from CM − 0.3 V
(4.2 mV error). The slow CM loop is a single pole of seconds on the integrating capacitors with the
fast buffers inside it. The slow servo is a single integrator at 0.5 Hz and has no stability question.

The measurement lines of benches/dsl.sp are tested in tests/test_dsl_bench.py on stand-in waveforms
with a known step and drift (both signs, a run that ends early, a missing node).

The drift bench lowers ngspice's gmin to 1e-15 S. At the default 1e-12 S, gmin across every junction
of XP/XN alone gave 3 pA of differential current and 148 µV of drift over 6 ms at tt. The
whole-circuit benches run at the default gmin, so their DSL sees that artefact. A [spice] options
line with gmin in the configuration was not tried.

## In the whole circuit (schematic)

`signoff sim signoff/commuta.toml chain --corner C --at voff=V --at sig_deg=0 -j 1`, on commit
4245056 with this DSL (the drawn cells extracted, the rest schematic).

| cell, corner, voff | gain (dB) | out_dc (mV) | track_ac (%) | ripple (mV) | gate_spike (mV) | idd (µA) |
|---|---|---|---|---|---|---|
| bbc9761 (booster on OUT), tt, +50 mV | 39.99 | -40.9 | 2.35 | 0.31 | 3.81 | 36.6 |
| bbc9761 (booster on OUT), tt, −50 mV | 40.20 | -54.4 | 1.65 | 0.42 | 3.84 | 36.6 |
| bbc9761 (booster on OUT), ss_cold, +50 mV | 39.94 | -45.8 | 2.47 | 0.19 | 3.29 | 37.2 |
| bbc9761 (booster on OUT), ss_cold, −50 mV | 40.12 | -50.8 | 1.65 | 0.17 | 1.60 | 37.2 |
| bbc9761 (booster on OUT), ff_hot, +50 mV | 40.01 | -44.9 | 2.91 | 0.19 | 2.80 | 36.7 |
| bbc9761 (booster on OUT), ff_hot, −50 mV | 40.06 | -49.5 | 2.46 | 0.36 | 1.20 | 36.7 |
| booster input divided (this cell in FAST), tt, +50 mV | 39.99 | -45.2 | 2.37 | 0.37 | 3.81 | 36.6 |
| booster input divided (this cell in FAST), ss_cold, +50 mV | 39.94 | -46.4 | 2.19 | 0.20 | 3.17 | 37.2 |
| booster input divided (this cell in FAST), ff_hot, +50 mV | 40.01 | -45.4 | 2.87 | 0.20 | 2.80 | 36.7 |

The FAST loop leaves the rail and settles with an undershoot of about 15 mV (0.8 % of the step) at
tt and ff_hot. The DC left at OUT is the tone that FAST freezes (design-review R3: the tone's
44–50 mV at OUT at this phase). The redesign with its first booster left +353 mV at tt, +50 mV
(failure 13); the first cut's integrator (commit 9988c50) left −19 mV at tt and +59 mV at ff_hot.

In the whole circuit the FAST integrator also integrates OUT's 10 kHz ripple and edge glitches, a
triangle of about ±0.5 mV on XP−XN, and FAST falls on a clock edge at its peak. That leaves about 5 mV
at OUT (probe of the chain at tt, +50 mV, with the DSL's nodes written), which the dsl bench, with a
quiet OUT, does not see.

Other benches on this cell:

| bench, command | figure | row |
|---|---|---|
| `signoff sim signoff/commuta.toml noise --corner ff_hot -j 1` | 0.907 µVrms (vn_gm1 0.339, vn_dsl 0.544, vn_src 0.627) | ≤ 1.0 µVrms |
| `signoff sim signoff/commuta.toml quiet --corner ss_cold --at voff=0.05 --samples 2 -j 1` | ripple 5.65–5.96 mV, vos 886–1058 µV | ripple ≤ 5 mV |
| the same at ss_cold, commit bbc9761's booster on OUT directly | ripple 172–229 mV, vos 4218–5950 µV | |
| the same at tt, commit bbc9761 | ripple 0.84–1.84 mV, vos 5.0–1315 µV | |
| `signoff sim signoff/commuta.toml quiet --corner tt --at voff=0.05 --samples 2 -j 1` | ripple 0.37–0.98 mV, vos 760–839 µV | ripple ≤ 5 mV |
| the same at ff_hot | ripple 0.48–0.61 mV, vos 621–763 µV | ripple ≤ 5 mV |

Noise at tt and ss_cold, and quiet at −50 mV, were not run on this cell.

## What does not work yet

- **Offset of the FAST path under mismatch.** In quiet with mismatch at ss_cold, OUT sits at +88 mV
  and −101 mV through FAST (two samples), settles there by 0.9 ms and keeps it when FAST falls. That
  DC compresses the RRL (ripple 5.7–6.0 mV against 5). Cutting the FAST CM loop's copies from 25 to
  6 nA did not move it (+88/−101 mV), and at ff_hot the slower CM loop left the common mode to creep
  after FAST (chain at ff_hot, +50 mV: drift 7.9 mV/ms in the window, track_ac 44 %), so that change
  is not kept. The likely source is the booster's dead zone: its
  pfet copies and tail copies mismatch by about 9 nA (1σ, estimated from the kit's σVt) against a
  20 nA margin, so a booster can stay on at zero input. Not yet tried: larger booster mirrors, or a
  FAST pair with a wider linear range so that the dead zone can be widened.
- **Drift at ff_hot.** 0.772 µV against 0.5 µV (above); 0.417 µV with commit bbc9761's booster,
  which fails under mismatch at ss_cold (quiet 172–229 mV).
- **Drift at ss_cold and tt.** At ss_cold the
  redesign drifted 6.1 µV (its note): 3.3 µV with the clock stopped (the CM still settling after FAST,
  turned differential by the capacitors' C(V)) and the rest from the chopper edges coupling back
  through the buffers' large input devices. Not rerun on this cell.
- **Integrator offset.** σVos ≤ 0.3 mV is not met and has not been simulated. The currents of the
  splitter units and copies are pA, and their mismatch (σVt of a W=0.42 L=8 unit ≈ 3 mV, about 9 % of
  current) maps to mV at OUT. Meeting 0.3 mV needs a different integrator (for example a chopped or
  auto-zeroed slow transconductor), not larger devices.
- **Slew.** 0.8 V/ms a side against the plan's 2 V/ms (above).
- **Edge response.** The large buffer inputs slow the output (10 %–90 % rise 0.4–0.7 µs), and the
  VDP−VDN dip at each chopper edge is 19–33 mV.
