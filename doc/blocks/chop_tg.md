# chop_tg — chopper quad (schematic)

`cells/chop_tg.spice`, `.subckt chop_tg A B Y Z P1 P1B P2 P2B VDD VSS`

## What it does

Four transmission gates:

- During P1 (P1 high, P1B low), A–Y and B–Z conduct.
- During P2 (P2 high, P2B low), A–Z and B–Y conduct.

A and B face the low-impedance side: the electrodes through 100 kΩ, OUT, or R_hp. Y and Z face the
capacitors. One size serves CHin, CHfb, CHdsl and CHsns.

## Sizes and why

- **Switch nfet, W=8 L=0.15.** At ss_cold (1.62 V, −40 C) the pfet is nearly off at mid-rail, so the
  nfet carries the gate. Single-gate DC sweeps at ss_cold (scratch decks) gave these R_on values at
  0.81 V, against the 20 kΩ budget:

  | nfet/pfet W (um) | 2/2 | 4/2 | 6/3 | 8/4 |
  |---|---|---|---|---|
  | R_on at 0.81 V | 107 kΩ | 43 kΩ | 19.7 kΩ (no margin) | 13.1 kΩ |

- **Switch pfet, W=4 L=0.15.** It covers the upper part of the range. An off pfet here has its gate
  at VDD and its source below VDD, so it leaks little even at ff_hot: 2.5 pA at 0.5 V across, at
  ff_hot (scratch deck).
- **Dummies.** They are half size (nfet W=4, pfet W=2), drain and source shorted on Y/Z. Each is gated
  by the complement of its main device's gate, so it takes back the channel charge on the same edge.
  Y and Z carry the same devices in the same order, so the injected charge is common-mode by
  construction. What is left is its dependence on the A/B voltage, plus mismatch.
- **Junctions.** Every MOSFET has ad/as = 0.29·W, pd/ps = 2·(W+0.29).

## Figures (schematic)

Bench `benches/blocks/chop_tg_tb.sp`, run with `ngspice -b chop_tg_tb.sp` from benches/blocks.
Corner copies were made by editing the CORNER lines.

**R_on.** A DC sweep of quad XR with P1 held on; A–Y carries 1 mV.

| A (V) | 0.1 | 0.3 | 0.5 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.3 | 1.5 | 1.7 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R_on tt (kΩ) | 0.10 | 0.12 | 0.15 | 0.25 | 0.41 | 0.91 | 2.62 | 3.19 | 1.68 | 1.15 | 0.91 |
| R_on ss_cold (kΩ) | 0.10 | 0.14 | 0.24 | 1.29 | 10.4 | 170 | 64.6 | 11.0 | 2.30 | 1.30 | 0.95 |

- mid-rail (vdd/2): tt 0.91 kΩ (at 0.9 V), ss_cold 13.5 kΩ (at 0.81 V); budget 20 kΩ at ss_cold
- maximum: tt 3.4 kΩ at 1.06 V; ss_cold 213 kΩ at 0.92 V. If CHin sat at 0.92 V, (100 k + 213 k)·10 pF
  = 3.1 us would still be 16 time constants in a 50 us half period.

**Charge per switch-off edge.** Real clkgen driving 5 quads; vcm = vdd/2, A/B = vcm ± vd/2. Each
entry gives q_y, q_z at the P1 edge, then dq = q_y − q_z at the P1 edge / at the P2 edge (fC).

| use | vd (V) | tt: q_y, q_z | tt: dq P1 / P2 | ss_cold: q_y, q_z | ss_cold: dq P1 / P2 |
|---|---|---|---|---|---|
| CHin (100 k, 10 pF) | 0 | −0.558, −0.558 | 0 / 0 | 0.011, 0.011 | 0 / 0 |
| CHin | +0.1 | −0.599, −0.674 | 0.075 / −0.075 | 0.001, −0.040 | 0.041 / −0.042 |
| CHin | +0.5 | −1.100, −1.769 | 0.669 / −0.669 | −0.290, −1.017 | 0.727 / −0.727 |
| CHdsl (1 M, 1 pF) | 0 | −0.529, −0.529 | 0 / 0 | 0.011, 0.011 | 0 / 0 |
| CHdsl | +0.1 | −0.569, −0.640 | 0.071 / −0.070 | 0.002, −0.039 | 0.040 / −0.040 |
| CHdsl | +0.5 | −1.052, −1.677 | 0.625 / −0.625 | −0.274, −0.964 | 0.690 / −0.690 |
| CHfb (1 k, 100 fF) | 0 | −0.105, −0.105 | 0 / 0 | −0.011, −0.011 | 0 / 0 |
| CHfb | +0.1 | −0.060, −0.163 | 0.102 / −0.102 | −0.004, −0.035 | 0.031 / −0.031 |
| CHfb | +0.5 | −0.006, −0.357 | 0.352 / −0.352 | −0.015, −0.241 | 0.226 / −0.226 |

Negative vd gives the same magnitudes with the signs swapped (run at −0.1 and −0.5 V, both
corners).

The charge that is the same on Y and Z (about −0.56 fC per edge at tt, +0.01 fC at ss_cold) goes to the
common mode. At
vd = 0 the halves are equal by symmetry; mismatch has not been run.

dq grows with vd: about 0.7 fC at vd = 0.5 V for CHin and CHdsl, within the 1 fC budget. In CHdsl,
A/B = VDP/VDN sit up to 0.5 V apart. There dq is proportional to vd and acts like a 1.4 fF change of
the 1 pF Chp (0.14 %), which the servo absorbs. In CHin, vd is the electrode difference (±50 mV),
where dq is about 0.04 fC.

An earlier run used the clkgen with L=0.15 pfet drivers, whose edges were slightly different. It
gave 1.14 fC at vd = 0.5 V for CHin at tt. The split of the channel charge depends on the edge
shape.

## Not done yet

- Mismatch (tt_mm) runs of dq: the budget of 1 fC is for the random part.
- ff_hot run of this bench.
- Per-use sizing; one size is used for all four uses.
