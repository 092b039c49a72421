# gm1 — first stage with CHout (schematic)

`cells/gm1.spice`, `.subckt gm1 GP GN O1P O1N FP FN NCM P1 P1B P2 P2B NBIAS PD VDD VSS`

## Design

Gm1 is a folded cascode with a pfet_01v8 input pair. CHout sits at both cascode sources, so the pair,
the fold sinks and the top sources are chopped and only the cascodes and the common-mode sinks' bias
work at baseband. Gm1 has no common-mode loop of its own: the one loop of the IP senses OUT in gm2 and
acts on Gm1's NCM.

- **Pair and tail.** W=900 L=1.25 (1125 µm²) a side, 6 µA each, deep in weak inversion. The area is
  set by offset. L=2 raised Vsg by about 0.1 V and starved the tail at ss_cold. The tail is 12 fingers
  of the PMOS reference's 4 µm finger (12 µA).
- **Fold sinks.** One nfet W=48 L=16 a side over 20 kΩ of high_po (2.85 µm wide) carries 6 µA, half
  the tail. Its gate NS comes from a 1/3 replica (four of its fingers over three of its resistors in
  series) fed by four of the tail's own 4 µm fingers, so the sinks follow the tail at every corner and
  under mismatch (about 2 % at 1σ; the single odd finger used before gave 4.2 %, design-review R23).
  The degenerated gm is about 30 µS against the pair's 108 µS, and the poly's 4kT/R sets the floor
  near 0.5 pA/√Hz.
- **Common-mode sinks.** The top sources' and Gm3's current (about 2 µA a side) goes through two more
  sink fingers per side over 60 kΩ (XMS3/XMS4). Their gate NCM sits on a diode of the same size. Four
  tail fingers feed it 2 µA, and the common-mode loop in gm2 adds about 0.5 µA and takes about 0.5 µA.
  NCM is a port.
- **Top sources.** pfet W=16 L=8 a side over 50 kΩ of poly, 1.8 µA, from their own degenerated diode.
  Its feed XMB9 (W=2 L=10) has five times the area of the W=1 L=4 copy that put 6.4 % of the top
  current at 1σ onto FP/FN.
- **Cascodes.** The NMOS pair is W=64 L=8 (512 µm²) because its flicker noise reaches the input
  unchopped. The PMOS pair is pfet_01v8_lvt.
- **Cascode gates.** VCN is the sinks' IR drop copied in poly plus the Vgs of a diode at 20 times the
  cascodes' current density, so FP follows the poly corner like the sinks. VCP is VDD minus 0.95 MΩ
  of poly at 0.5 µA minus an lvt diode, so the top sources keep about 0.47 V.
- **Power-down.** PD pulls PB and PT to VDD and NS, NCM and VCN to VSS.

## gm2 and the common-mode loop

Gm2's loads (7 fingers of 2 µm) sit on a fixed PMOS diode fed by one NBIAS copy, so each side carries
about 3 µA whatever Gm1's output common mode does. O1 settles at the Vgs that XM1/XM2 need for that
current. Before this, CMFB2 set the loads from OUT and CMFB1 set O1 from a replica, and a 47 mV per
σ error of CMFB1 could starve Gm2 or push it into triode (design-review R23, R40; doc/failures.md 22
and 24).

The one common-mode loop senses OUTP and OUTN against VCM2 (VDD/2) with two wide nfet_01v8_lvt pairs
on 0.43 µA tails, 520 kΩ in each source. Two paths feed NCM from them:

- a fast path, a 7/6 copy of the VCM2 side's diode into NCM. The Miller capacitors close the loop with
  a feedback factor of 1, so this path is kept near 4 µS from OUT to FP and FN (R40);
- an integrator, which charges 16 pF with the difference of one finger of each side's diode and
  takes current from NCM through an lvt NMOS (about 0.5 µA over 200 kΩ). Its node starts from VSS,
  about 0.6 V below where it settles; a PMOS that fed NCM from a node 1.4 V below VDD at ss_cold held
  the wake-up about 50 µs longer. Within 4 µS alone, each 0.1 µA of mismatch at FP/FN
  would hold OUT 25 mV off. In 30 mismatch draws at ss_cold (`benches/blocks/gm2_cm_mc_ss_cold.sp`)
  a first version without the integrator (three tail fingers and the fast path into NCM) left OUT's
  common mode with σ = 120 mV, and one draw collapsed to VSS. With the integrator the same deck gives
  a mean of −1.3 mV from VCM2 and σ = 11.5 mV (−27 to +20 mV). The integrator's copies are long
  (W=8 L=4 and W=2 L=8); single W=2 L=1 fingers gave σ = 23 mV.

The stab_cm row breaks this loop at the sensing gates (`benches/loop.py`).

## Block benches

Every block bench here runs with `ngspice -D ngbehavior=hsa -D ng_nomodcheck -b DECK` from a build
folder, which are the settings signoff gives ngspice. In the default mode, single-finger devices
carried about 11 % more current than in signoff's runs, and the mismatch samples differed.

The fixture (`benches/blocks/gm1_fixture.sp`) holds gm1, gm2 and bias with the choppers in P1. GP/GN
sit at VCMI with a 1/100 differential DC feedback from OUT (the DSL's role in the chip). Each fold
node gets 0.2 µA from a source standing in for Gm3's PMOS drains, and each output 5 pF.

## Operating point and saturation margins

Decks `benches/blocks/gm1_op_C.sp` for C in the table (commit 9d49e87). ss_lowrc is ss at 1.62 V and
−40 C with res and cap low, and ff_highrc is ff at 1.62 V and 85 C with res and cap high. The margin is
|Vds| − |Vdsat| of the 45 devices of gm1 and gm2 that are meant to be saturated (switches, PD and
logic devices excluded). I(VDD) includes the bench's 1 µA into IBIAS.

| corner | FP (V) | O1P (V) | OUT CM − VCM2 (mV) | tail (µA) | gm pair (µS) | Gm2 side (µA) | I(VDD) (µA) | three tightest margins (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.423 | 0.657 | 0.6 | 11.91 | 109 | 3.07 | 32.5 | gm1 MS3 132, MS4 132, MU1 162 |
| ss_cold | 0.414 | 0.709 | 0.2 | 11.57 | 125 | 2.84 | 31.4 | gm1 MB9 106, gm2 MF5 108, MF6 108 |
| ff_hot | 0.419 | 0.615 | 0.8 | 12.13 | 105 | 3.27 | 33.6 | gm1 MS3 114, MS4 114, MC1 122 |
| ss_lowrc | 0.367 | 0.709 | −0.3 | 11.60 | 125 | 2.84 | 31.4 | gm1 MU1 72, MU2 72, MS3 131 |
| ff_highrc | 0.468 | 0.614 | 1.6 | 11.84 | 103 | 3.21 | 32.7 | gm1 MC1 73, MC2 73, MS3 131 |

O1 now sits where Gm2's NMOS carry their loads' current, 0.61–0.71 V over the corners. FP stays above
0.40 V except at ss_lowrc (0.37 V), where the poly is low and the sinks need less. The common-mode
sense tails (MF5/MF6 in gm2) keep 108 mV at ss_cold with OUT at VDD/2, and 62 mV or more in the five
mismatch samples of doc/failures.md 24.

`signoff sim signoff/commuta.toml loop --corner tt,ss_cold,ff_hot -j 1` at commit 9d49e87 (extracted
core) breaks the one common-mode loop at gm2's sensing gates: 68.2, 75.5 and 66.5 deg at 69.7, 51.9 and
87.6 kHz (tt, ss_cold, ff_hot). The differential loop keeps 65.6, 64.5 and 66.6 deg.

## Supply current

`signoff sim signoff/commuta.toml chain --corner tt --at voff=0.05 --at sig_deg=0 -j 1` at commit
9d49e87 (extracted core): idd 38.38 µA against the 36.6 µA of the CI run of 2af9cce (design-review
R39). By design currents the change is about +2.1 µA: CMFB1's tails, VREF1 and CMFB1's copy into NCM
go (−2.75), the sinks' feed grows from 0.53 to 2 µA (+1.5), NCM's feed is 2 µA from four tail
fingers and 0.5 µA from the fast path (+2.5), Gm2's load diode and the integrator's copies add 0.6,
and the top sources 0.2. That leaves about 1.6 µA of the 40 µA row for the RRL's bias and CHin's gate
drive. A half-size NCM diode (two sink fingers copied from one) would save about 1 µA.

## Offset

`benches/blocks/gm1_vos.sp` (tt, kit mismatch on, 100 fixed-seed samples): σVos = 0.272 mV, mean
−0.015 mV, input-referred through the fixture's DC feedback. The pair (1125 µm² a side) gives about
0.25 mV of it. With a pair ten times larger the rest read 0.17 mV. By the kit's 2.06 %/√(w·l), about
0.1 mV of that came from the sinks' degeneration at 1.41 µm width, so that poly is now 2.85 µm wide.

## Noise

`signoff sim signoff/commuta.toml noise --corner C -j 2` (whole circuit, schematic). Figures are in
µVrms over 0.5–100 Hz, input-referred. Each gm1 device is in its own frame: the pair, the sinks and the
top sources are folded, the cascodes unfolded.

| corner | pair | fold sinks (incl. the part then on CMFB1, poly) | top sources | cascodes | rest of gm1 | vn_gm1 | vn_uvrms |
|---|---|---|---|---|---|---|---|
| tt | 0.199 | 0.192 | 0.078 | 0.029 | 0.001 | 0.288 | 1.258 |
| ss_cold | 0.165 | 0.143 | 0.059 | 0.023 | 0.002 | 0.228 | 1.137 |
| ff_hot | 0.229 | 0.229 | 0.092 | 0.049 | 0.002 | 0.340 | 2.174 |

The totals were taken with the other blocks as committed (bbaff52). The DSL buffers and the source
resistors dominate them.

## Layout

Gm1 is drawn by `layout/core.py` (tables GM1, GM1_RESISTORS and GM1_ORDER, kept in step with
`cells/gm1.spice` by hand) in three tiers 283-294 µm wide, each an NMOS row under a PMOS row on its
own met2 rails. The cell is 305 × 207 µm (63,300 µm²); the single row it replaces was about 790 × 60 µm.

| tier | PMOS row | NMOS row | poly |
|---|---|---|---|
| top | pair, 45 + 45 fingers, A B B A, dummies at both ends | XMS1, XMS2 (6 of 12 fingers each), XMS3, XMS4 (1 of 2 each) | none |
| middle | pair, B A A B | the same sinks in mirrored order | XRS1, XRS2, XRSR1-3 |
| bottom | tail, references, sink feeds, top sources, PMOS cascodes, CHout PMOS half | cascodes, CHout NMOS half, replicas, common-mode sinks' diode | the other resistors |

The pair is a common-centroid array in x and y. The middle tier takes the rail order with the P and
N nets exchanged, so FP and FN (GP and GN) see the same neighbours over the two tiers. Nets used in
several tiers are joined by met3 columns at the left. The GP and GN columns each sit between a VDD
column and the TAIL column. In the core, R_fb (30 legs a side) is placed beside Gm1 below the
routing channel. DRC and LVS pass in `signoff run signoff/core.toml` (see the README for the run).
