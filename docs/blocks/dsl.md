# dsl — DC servo loop integrator and buffers (schematic)

`cells/dsl.spice`, `.subckt dsl OUTP OUTN VDP VDN FAST RST NBIAS PD VDD VSS`

## What it does

It integrates the amplifier's differential output and drives the servo capacitors through buffers:
d(VDP−VDN)/dt = −(gm/C)·(OUTP−OUTN), with C ≈ 135 pF of MOS capacitance on each integrating node
(XP, XN). VDP/VDN are unity-gain copies of XP/XN. They drive R_hp (1 MΩ), CHdsl and Chp = 1 pF.
Slow mode sets f_HP = (Chp/Cfb)·gm/(2πC) = 10·gm/(2πC). FAST raises gm by 1600. RST holds XP = XN.
PD turns every branch off.

## How, sizes and why

- **Reference.** NBIAS drives an nfet W=0.42 L=20 (1/24 of the bias diode's W/L, about 42 nA). This
  current feeds a pfet diode of 40 units (W=1 L=4). The same current is copied into an nfet diode of
  40 units, so one unit carries about 1 nA.
- **Integrator.** It is an nfet pair, W=10 L=4, in weak inversion. A pfet pair would need a tail near
  1.65 V at ss_cold. The tail is 1 unit in slow mode and 40 units in FAST. Each branch has a pfet
  diode load of 20 units. One-unit copies (1/20) make up each side: XP sources I(MB) and sinks I(MA);
  XN does the opposite. So XP falls when OUTP > OUTN, which is the inverting sign.
- **Current division (slow).** Each copy goes into the common source of a cascode splitter. The
  splitter has 40 equal units (W=4 L=1): one goes to the integrating node and 39 to a rail. In FAST
  the 39 dump units' gates go to the rail, so the single unit carries the whole copy. Nothing
  switches on XP/XN for FAST. The cascode biases are small diodes (W=0.5 L=10) fed with 4 units. The
  splitter inputs sat 0.27–0.36 V from their rail in slow mode and 0.11–0.16 V in
  FAST (operating point at tt and ss_cold, scratch deck with the W=0.5 reference).
  - Slow gm per the transfer = gm(pair)/20/40.
  - FAST gm = 40 (tail) × 40 (split) × slow gm.
- **Common mode.** An nfet four-input pair compares (VDP+VDN)/2 with (OUTP+OUTN)/2. It adds equal
  currents to both sourcing inputs and both sinking inputs of the splitters, so the common-mode
  correction is divided like the signal.
- **Capacitors.** On each node, nfet_01v8_lvt W=20 L=20 ×19 sits in parallel with pfet_01v8_lvt
  W=20 L=8 ×48 (8 um is the longest pfet_lvt bin). Both are inverted at mid-rail. At least one is
  inverted over CM ± 0.3 V at 1.62 V, −40 C; pfet_01v8 would need 1.0 V of Vsg there. Gate current
  is off in these models.
- **Leakage (R7).** XP and XN carry the same devices: one pfet and one nfet splitter unit, the MOS
  capacitors, one buffer input gate and one side of the RST gate.
- **RST.** One transmission gate joins XP and XN (nfet 0.42/0.5, pfet 0.42/0.5). Its junctions and
  channel charge are shared evenly between the two nodes.
- **Buffers.** These are 5-transistor followers.
  - The pair is nfet_01v8_lvt W=20 L=2. The mirror is pfet_01v8_lvt W=20 L=1, because a pfet_01v8
    diode needs 1.2 V at 0.33 uA at ss_cold.
  - The tail is W=1.4 L=4 on NBIAS, giving 0.65 uA. It sources and sinks up to the tail current.
  - A 0.45 pF MIM on each output keeps the output pole dominant over the mirror pole.
  - A DC sweep of the follower alone at ss_cold (a scratch deck, not kept) followed XP from 0.3 to
    1.4 V. The output error went from +13 mV at 0.5 V to −2 mV at 1.1 V (loop gain about 35). The
    error lies inside the servo loop, and the integrator absorbs it.
- **Small pfets.** Every small switch pfet is L=0.5. An off pfet_01v8 of L=0.15 with Vgs=0 leaks
  about 50 nA/um at ff_hot.
- **Junctions.** Every MOSFET has ad/as/pd/ps. No m= is used on a subcircuit; m= is used only on kit
  devices.

## Figures (schematic)

Bench `benches/blocks/dsl_tb.sp`, run with `ngspice -b dsl_tb.sp` from benches/blocks. The corner
copies were made by editing the CORNER lines: ss_cold is ss, 1.62 V, −40 C, res/cap high; ff_hot is
ff, 1.98 V, 85 C, res/cap low.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| (a) slow gm/C, vd = −20 mV, clock off (1/s) | 0.353 | 0.468 | 0.358 | 0.314 |
| (a) f_HP = 10·gm/C/2π (Hz) | 0.56 | 0.74 | 0.57 | 0.5 |
| (b) FAST gm/C, vd = −10 mV (1/s) | 547 | 755 | 515 | ≈ 500 |
| (b) FAST slew of VDP at vd = −1.6 V (V/ms) | 0.045 | 0.049 | 0.048 | ≥ 2 (**not met**) |
| (b) FAST slew of VDN at the same time (V/ms) | −0.00003 | 0.0006 | −0.0008 | ≥ 2 (**not met**) |
| (c) XP−XN under RST with vd = −1.6 V (mV) | 0.12 | 0.50 | 0.07 | 0 |
| (d) VDP−VDN held, mean over a period, XP−XN set to 0.5 V (V) | 0.486 | 0.486 | 0.487 | 0.5 |
| (d) its drop at the chopper edges, min over 1.3 ms (V) | 0.407 | 0.418 | 0.394 | — |
| (d) XP−XN drift over 1.1 ms, slow, vd = 0, chopping (uV) | −26 | −35 | −25 | — |
| (e) mean IDD, slow, chopping (uA) | 1.41 | 1.32 | 1.47 | 1.5 (3 with buffers) |
| (e) mean IDD, FAST (uA) | 1.52 | 1.45 | 1.59 | — |
| (e) IDD extreme over a chopping period (uA) | 2.87 | 2.68 | 3.01 | — |

The (d) mean is 0.486 V instead of 0.5 V because the buffers' systematic error is inside the servo
loop.

A first version with the reference at W=0.5 gave 0.388 /s slow and 600 /s FAST at tt (24 % high).

## What does not work yet

- **FAST slew is about 40 times too slow.** The weak-inversion pair saturates at ±2·n·Ut. In FAST
  each node then gets at most the copy current (about 2.5 nA into 135 pF, about 0.02 V/ms), plus what
  the common-mode loop adds. No linear transconductor can give gm/C = 500 /s together with 270 nA per
  side at 1.6 V: that needs a linear range of about 8 V. The fix planned is a FAST-only slew booster.
  It would have a dead zone, so it adds no small-signal gm: a weak-inversion pair whose branch
  currents are compared with 0.8 of its tail, the excess mirrored ×10 into XP/XN, and off in slow
  mode. It is not built.
- **Common-mode sense fails at large OUT differences.** At |OUTP−OUTN| = 1.6 V the four-input pair
  senses the larger input, not the mean. The loop then moves the common mode, so VDP rises while VDN
  stays.
- **Drift while holding 0.5 V.** In slow mode, chopping at 0.5 V, XP−XN drifts by about 25 uV per ms.
  That equals about 3 pA into 135 pF, or about 60 mV of OUT error at the servo's balance. It is not
  yet separated into chopper kick-back through the buffers and splitter output-conductance mismatch
  (XP and XN are 0.5 V apart).
- **Not run yet:**
  - noise (.noise of the buffers' 1/f over 0.5–100 Hz, budget 1.5 uVrms);
  - mismatch offset;
  - RST charge (0.5 fC budget);
  - the R7 drift bench at ff_hot over 6 ms;
  - the power-down current.

## Changes made in the whole circuit after the block-bench figures above

The figures above come from the block bench before these changes; the block bench has not been
run again since (what was run is the whole chain, see the README's results):

- A FAST-only slew booster with a dead zone (second nfet pair, 0.5 uA tail, copies less 0.9 of the
  tail, rectified by nfet diodes): up to 50 nA a side beyond about 80 mV of OUT error. Without it the
  servo needed about 5 ms to reach 0.25 V a side and OUT sat at its rail through the window.
- The CM loop's reference is a local VDD/2 (two long pfet diodes), not OUT's own CM, which left the
  outputs' CM at 1.38 V during the wake-up; its FAST tail is 800 units (1 uA) so it can hold the CM
  against the booster's mismatch.
- The buffers' tail is about 2 uA (W=4.2), for the 0.5 uA peaks at each chopper edge.
- The reference's nfet is four W=0.42 L=5 in series, and the nfet MOS capacitors are L=8 (48 x 160
  um^2), out of the models' 8-20 um bin, which stopped the transient at ss_cold.
- Open: the CM sense follows the higher output at 0.5 V differential (signoff/pending, dsl_cm); the
  FAST-to-slow switch moves OUT by about 35 mV (dsl_mode_step).
