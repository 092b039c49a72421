# chop_in — CHin, the boosted input chopper (schematic)

`cells/chop_in.spice`, `.subckt chop_in A B Y Z P1 P1B P2 P2B PD VDD VSS`

## What it does

CHin is a chop_tg quad (A–Y and B–Z in P1, A–Z and B–Y in P2, half-size dummies on Y and Z) whose
nfet gates are driven about VDD above the electrodes' level instead of to VDD. CHfb, CHdsl and CHsns
stay chop_tg. In the core A is INN, B is INP, Y and Z are the Cin top plates, and the phases are the
chopper gate's P1R to P2RB, so all four switches close during RST.

Each of the four gate lines (G1 and G2 for the main nfets, G1D and G2D for their dummies) is the top
plate of a 400 fF MIM (14 x 14 um). A NOR drives the bottom plate from 0 to VDD:

| line | bottom plate | high while | rests on, low |
|---|---|---|---|
| G1 | K1 = NOR(P1B, PD, K1D) | P1 | A, through XR1 gated by G1D |
| G1D | K1D = NOR(P1, PD, K1) | not P1 | B, through XR1D gated by G1 |
| G2 | K2 = NOR(P2B, PD, K2D) | P2 | A, through XR2 gated by G2D |
| G2D | K2D = NOR(P2, PD, K2) | not P2 | B, through XR2D gated by G2 |

A low line rests at Vgs = 0 on the input and rises by VDD·CB/(CB + C_line) when its plate goes up.
The drawn lines carry 60-70 fF of rails and devices, so they rise 0.80-0.83 VDD in the extracted
core (1.45-1.50 V above the inputs at tt) and about 0.96 VDD on the schematic. A high line therefore
sits nearly 2·VDD above VSS. In the drawn cell no device has more than 1.83 V between gate, drain and
source at ff, 1.98 V and 85 C, within the 1.95 V where the kit's 1.8 V models hold, but the gates of
the main nfets and the dummies, and the drains of the restore and start nfets on a high line, are up
to 2.70 V above the substrate. The schematic lines rise higher and put up to 2.12 V (main nfets) and
2.30 V (restore nfets) across devices, outside that range (terminal voltages below).

In PD every plate is low and a stack of two nfets (PD under a cascode on VDD) leads each line to its
rest, so the first edge after PD starts from a defined level; in the first run without it a line
woke at 0.15 V and rose only to 1.56 V.

## Sizes and why

- **Main nfets W=2 L=0.15.** With 1.5 V of Vgs the nfet passes 0.81 V at about 0.5 kΩ at ss_cold and
  moves 0.1 % per mV of Vt, where the W=8 nfet of chop_tg at VDD sits 0.1 V below threshold
  (13.5 kΩ, 2.4 % per mV). Arithmetic at ss_cold: σVt = 3.36 mV·µm/√(2·0.15) = 6.1 mV, σRon ≈
  0.5 kΩ · 0.1 %/mV · 6.1 mV ≈ 3 Ω, σ(ΔRon) = 2σRon ≈ 6 Ω for ΔRon = Ron1 + Ron2 − Ron3 − Ron4,
  against 80 Ω.
- **Main pfets W=1.** At ss_cold they are off at mid-rail; at the fast corners they keep it a
  transmission gate. Half the nfet's width, as in chop_tg.
- **Dummies** nfet W=1 on G1D and G2D, pfet W=0.5 on P1 and P2, so they take back half of each main
  device's channel charge with the same gate swing.
- **Both main lines rest on A.** The gate pairs then see the same Vgs in both phases, and ΔRon keeps
  no term in the electrode offset (resting G2 on B would give 2·voff·Ron/Vov ≈ 90 Ω at ±50 mV).
- **Restore nfets W=0.42 L=0.5**, so that the leak of a high line stays at a few pA at ff_hot.
- **Cross-coupled plate drivers.** Each line's pair is break-before-make. With plain NORs both lines
  of a phase were high for a few ns at each edge, and the rising line's restore nfet, still gated
  on, pushed its boost charge into B and through the main nfet still on: 4.6 fC into one side at tt,
  9.5 fC at ss_cold.
- **The lvt alternative** was estimated and not taken: nfet_01v8_lvt at VDD passes 0.81 V at 1.68 kΩ
  (W=8) and moves 1.87 % per mV; with σVt = 5.46/√(8·0.15) = 5.0 mV that is σ(ΔRon) ≈ 310 Ω. W=20
  gives about 77 Ω at 2.5 times the nfet's junction and overlap capacitance on Y and Z, which zin
  cannot carry (single-device DC sweeps at ss_cold, scratch decks).

## Figures (schematic, ss_cold unless noted)

**R_on under mismatch.** `benches/blocks/chop_in_mc.sp`: 40 quads, the kit's mismatch, seed 7, A and
B at VDD/2, 1 mV across each conducting gate late in its phase.

| quad | Ron mean | σRon | ΔRon mean | σ(ΔRon) |
|---|---|---|---|---|
| chop_in, 100 fF boost (commit cbf0098) | 495 Ω | 7.7 Ω | 2.0 Ω | 16.2 Ω |
| chop_in, 400 fF boost (commit f9f9fce) | 457 Ω | 6.4 Ω | 3.3 Ω | 14.7 Ω |
| chop_tg (same bench, its quads' lines edited) | 13.5 kΩ | 1.6 kΩ | −238 Ω | 3.45 kΩ |

The bench rerun at commit cb49d21 (`ngspice -b chop_in_mc.sp`) gives the 400 fF figures again: 457 Ω,
6.4 Ω, 3.3 Ω and 14.7 Ω.

**Charge per switch-off edge.** `benches/blocks/chop_in_q.sp`: real clkgen, 100 kΩ and 10 pF a side,
q_y and q_z at the P1 edge, then dq = q_y − q_z at the P1 edge and at the P2 edge (fC), budget 1 fC.

| vd (V) | tt: q_y, q_z | tt: dq P1 / P2 | ss_cold: q_y, q_z | ss_cold: dq P1 / P2 |
|---|---|---|---|---|
| 0 | −0.87, −1.61 | 0.73 / −0.73 | −0.65, −1.18 | 0.53 / −0.53 |
| +0.1 | −0.96, −1.96 | 1.01 / −1.01 | −0.75, −1.53 | 0.79 / −0.79 |
| −0.1 | −0.79, −1.24 | 0.45 / −0.45 | −0.56, −0.83 | 0.28 / −0.28 |

These are with the 400 fF boost capacitors (commit f9f9fce); with 100 fF they were 0.64, 0.92 and
0.35 fC at tt. At vd = +0.1 V (twice the largest electrode offset) tt is at the 1 fC budget.

The halves differ because the dummy lines rest on B: the small disturbance of B as a line falls
reaches the B-side main nfet's plate before it opens. chop_tg in the same bench reads 0.02 fC.

**Terminal voltages.** `benches/blocks/chop_in_vmax.sp` at ff, 1.98 V and 85 C (the highest lines):
the real clkgen, A and B at VDD/2 ± vd/2 through 100 kΩ, Y and Z into 10 pF, the largest value from
20 to 220 µs (V). The drawn cell is its own extraction from `signoff run signoff/core.toml`. The
kit's models hold for nfet_01v8 up to 1.95 V of VGS and VDS (VBS +0.3 to −1.95 V) and for the MIM up
to 5 V (SkyWater PDK documentation, device details).

| device, terminals | schematic vd +0.1 / −0.1 | drawn vd +0.1 / −0.1 |
|---|---|---|
| main nfets, gate to input | 2.12 / 2.02 | 1.70 / 1.60 |
| main lines G1, G2 to VSS | 3.06 / 2.96 | 2.64 / 2.54 |
| dummy lines G1D, G2D to VSS | 3.01 / 3.11 | 2.60 / 2.70 |
| dummies, gate to Y | 2.06 / 2.17 | 1.66 / 1.75 |
| restore nfets, drain (line) to input | 2.30 / 2.27 | 1.69 / 1.75 |
| restore nfets, gate to input | 2.04 / 2.17 | 1.70 / 1.83 |
| start cascodes, drain to source | 1.49 / 1.59 | 0.96 / 0.89 |
| start cascodes, gate (VDD) to source | 1.03 / 1.06 | 1.09 / 1.18 |
| start nfets, drain to source | 0.75 / 0.84 | 0.75 / 0.75 |
| boost capacitors | 1.04 / 1.04 | 1.04 / 1.04 |

Runs at commit 87aa12f: `ngspice -b chop_in_vmax.sp` in benches/blocks (schematic) and a copy whose
cell line includes build/signoff/core/netlists/chop_in.spice (drawn). Most of the largest figures
come within 100 ns of a clock edge (the times that the log prints with them); late in a phase the
schematic's main nfets have 1.94-2.04 V of Vgs.
