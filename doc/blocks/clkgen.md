# clkgen — non-overlapping two-phase clock (schematic)

`cells/clkgen.spice`, `.subckt clkgen CLK PD P1 P1B P2 P2B VDD VSS`

## What it does

From the 10 kHz CLK it makes the two chopper phases and their complements:

- P1 is high while CLK is high, less the gap.
- P2 is high while CLK is low, less the gap.
- P1B and P2B are the complements.

PD high gates CLK, so the clock may keep running. The outputs are then static (P1 high, P1B low,
P2 low, P2B high) and nothing switches. Only transistor gates and kit capacitance are used.

## How, sizes and why

- **Input gate.** cb = NOR(CLK, PD). PD high forces the "CLK high" state. The PD pfet sits next to
  VDD, so a running CLK draws nothing from VDD in power-down. c = INV(cb).
- **Non-overlap latch.** x1 = NOR(cb, y2d) and x2 = NOR(c, y1d). y1d and y2d are delayed copies of the
  driven lines P1 and P2. The gap therefore includes the drivers and the real load.
- **Delay.** The driven line feeds an inverter whose pull-up is a long pfet (W=0.42 L=8). The pfet
  charges a 10×10 um MIM (about 0.2 pF). A detector inverter with L=0.5 keeps the crowbar current low
  while the node ramps. A minimum nfet resets the node on the opposite edge, so only the falling edge
  of each phase is delayed. With L=4 the gap was 59 ns at tt, too close to 50 ns for ff_hot.
- **Drivers.** x → small inverter → xb → big inverter → P. For the complement, xb → small inverter →
  xc → big inverter → PB. The big stage is pfet 6/0.25 and nfet 2/0.15, for about 0.5 pF per line. The
  complement path has one small extra stage.
- **pfet lengths.** Every pfet is L=0.25 or longer. An off pfet_01v8 of L=0.15 with Vgs=0 leaks
  about 50 nA/um at ff_hot (1.98 V, 85 C); at L=0.25 it leaks about 5 pA/um. The first version had
  L=0.15 and drew 380 nA in power-down at ff_hot.
- **Junctions.** Every MOSFET has ad/as/pd/ps.

## Figures (schematic)

Bench `benches/blocks/clkgen_tb.sp`, run with `ngspice -b clkgen_tb.sp` from benches/blocks; tran
0.5 ns max step to 300 us. Corner copies were made by editing the CORNER lines.

- CLK: 10 kHz, 5 ns edges through 100 Ω. PD is high to 110 us, then low.
- Load per line: 5 real chop_tg quads with their switch nodes biased, a 6×6 um MIM for Gm1's
  chopper, and 50 fF of wire.
- Gap: the 50 % gap, and a strict gap. The strict gap runs from the moment the falling phase is
  past 10 %/90 % on both its lines to the moment the rising phase starts past 10 %/90 % on either.
- Edges: 10–90 %, the worst of the eight.
- Current: mean over one clock period.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| gap, 50 % (ns), both edges | 122.0 / 122.0 | 232.9 / 232.9 | 77.7 / 77.5 | 50–300 |
| gap, strict (ns), worst edge | 120.8 | 231.2 | 76.6 | 50–300 |
| worst 10–90 % edge (ns) | 0.95 | 1.35 | 0.89 | ≤ 10 |
| active current (nA) | 25.7 | 23.5 | 30.4 | 500 |
| power-down current, clock running (nA) | 0.036 | 0.029 | 0.37 | leakage only |
| outputs in power-down (P1, P1B, P2, P2B, / VDD) | 1, 0, 0, 1 | 1, 0, 0, 1 | 1, 0, 0, 1 | static |

The L=0.15 pfet version gave the following (same bench): gap 120.9 / 229 / 76.6 ns, edges ≤ 1.2 ns,
and power-down current 1.5 nA / 0.03 nA / 380 nA at tt / ss_cold / ff_hot.

## Not done yet

- Mismatch runs: the gap's spread between the two edges.
- Supply-crossing cases beyond the three corners.
- The cell's own wire estimate: the top level's long clock lines are loaded in the bench only.
