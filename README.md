# Commuta

Commuta is a chopper-stabilised, capacitively coupled instrumentation amplifier on SKY130 with a
ripple-reduction loop: the biopotential front end of a wearable microcontroller that wakes it in short
bursts. Gain 100 (40 dB) from the electrodes (100 kOhm a leg, up to ±50 mV of electrode offset) to a
differential output at VDD/2, 0.5–100 Hz, chopped at 10 kHz, 1.62–1.98 V, -40 to 85 C, 40 µA, and
settled 2 ms after power-down is released. The specification and the plan are the product
specification (Commuta specification) and its architecture (Commuta architecture: blocks, ports and
budgets); this repository holds the circuits, benches, logic, measurements and sign-off configuration.

State: **first cut** (issue 2). Every block is a hand-written transistor schematic that works at the
typical corner; nothing is tuned for the corners yet, the core is not drawn, and the model is not
built. What is not met or not built stands in `signoff/pending`.

## Block diagram

```
 INP ─100k─┐                                   ┌── R_fb ── CHfb ◄─────────────── OUT
 INN ─100k─┤                                  Cfb 100 fF
           └─ CHin ─ Cin 10 pF ─┬─ GP/GN ─ gm1 [pair ─ CHout at both cascodes] ─ gm2 (Miller) ─┬─ OUTP/OUTN
                                │  ▲ inbias (pseudo-R, RST)       ▲ FP/FN                   │   5 pF each
 dsl: gm-C int ─ buffer ─ R_hp ─ CHdsl ─ Chp 1 pF                  rrl: Gm3 ◄ int ◄ CHsns ◄──┤
      ▲ FAST / RST                                                      ▲ FAST / RST         │
      └──────────────────────────────── OUT ◄────────────────────────────────────────────────┘
 CLK ─ clkgen ─ P1 P1B P2 P2B ─ every chopper (chopgate: CHin, CHfb all-on during RST)
 PD, RST, FAST ◄ commuta_seq (SystemVerilog, in ngspice through d_cosim)      IBIAS 1 µA ─ bias
```

| cell (cells/) | what it is |
|---|---|
| `bias` | mirrors the 1 µA IBIAS: NBIAS, PBIAS, VCMI (Gm1 gate level), VCMO; PD cuts every branch |
| `clkgen` | non-overlapping two-phase clock from transistor gates; static in power-down |
| `chop_tg` | chopper quad of transmission gates with half-size dummies (CHin, CHfb, CHdsl, CHsns) |
| `chopgate` | closes all switches of CHin and CHfb during RST, releases after the gate reset |
| `capbank` | cap_mim_m3_1 array: Cin 10 pF, Cfb 100 fF, Chp 1 pF a side |
| `inbias` | pseudo-resistors and reset switches of Gm1's gates to VCMI |
| `gm1` | folded cascode, 500 µm² pfet pair, output chopper at both cascode nodes, CMFB1 |
| `gm2` | Miller-compensated NMOS common-source pair, CMFB2 to VDD/2 |
| `rrl` | ripple-reduction loop: CHsns, nA gm-C integrator, Gm3 into Gm1's fold nodes |
| `dsl` | DC servo loop: gm-C integrator with current division, buffers driving R_hp, CHdsl, Chp |
| `core`, `commuta` | the levels above (core: the part to be drawn; commuta: the whole IP) |

The sequencer is `rtl/commuta_seq.sv` (doc/seq.md); the measurements are the Python package
`meas/`; the benches are plain ngspice decks in `benches/`.

## Results

The table is filled from `signoff run` (spec/table.md); every figure here comes from the schematic
(no layout exists yet) and from the run named under it.

Run: `.ci/run` on a clean clone of commit 3bf4730 (that is `signoff run signoff/commuta.toml`),
2026-12-23, and again on commit 0874303 with an identical table (sign-off 599 s); verdict SIGNOFF OPEN (everything that failed is in `signoff/pending`). Whole CI run
about 10 minutes on 8 cores, of which the sign-off 575 s; one chain run at tt took about 2.5 minutes
inside it (eight runs sharing the cores) and 68 s alone. Every figure below is from the schematic.
The table is signoff's spec/table.md of that run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit amplifies at typical (gain, +50 mV offset) | at least 39.5, at most 40.5 | 40.307 | dB | tt sig_deg=0 voff=0.05 | 40.307 | 40.307 | met on the schematic |
| Whole circuit amplifies at every corner (gain, +50 mV offset) | at least 39.5, at most 40.5 | 43.514 | dB | ff_hot sig_deg=0 voff=0.05 | 40.307 | 43.514 | missed on the schematic |
| Gain, 200 Hz 1 mVpp, electrode offset -50 and +50 mV | at least 39.5, at most 40.5 | 36.231 | dB | ff_hot sig_deg=0 voff=-0.05 | 36.231 | 43.514 | missed on the schematic |
| Input noise 0.5-100 Hz, source included (.noise folded by the model) | at most 1 | 2.3428 | uVrms | ff_hot | 1.4363 | 2.3428 | missed on the schematic |
| 10 kHz component of the differential output, no trim, mismatch | at most 5 | 421.46 | mV | ff_hot voff=0.05 sample 1 | 16.408 | 421.46 | missed on the schematic |
| Tracking error from 2 ms after power-down release, DC included, share of output peak; tone at 0 and 90 degrees | at most 1 | 1087.7 | % | ff_hot sig_deg=0 voff=-0.05 | 31.273 | 1087.7 | missed on the schematic |
| 10 kHz component of the output in the wake-up runs | at most 5 | 272.27 | mV | ff_hot sig_deg=0 voff=-0.05 | 0.9924 | 272.27 | missed on the schematic |
| Active supply current, bench bias included | at most 40 | 31.712 | uA | tt sig_deg=0 voff=0.05 | 31.712 | 31.712 | met on the schematic |
| Power-down supply current, bench bias excluded | at most 0.5 | 0.021529 | uA | ff_hot | 0.021529 | 0.021529 | met on the schematic |
| Differential input impedance at 100 Hz, from the input current | at least 4 | 4.229 | MOhm | ss_cold | 4.229 | 5.3886 | met on the schematic |
| Input noise 0.5-100 Hz, stretch | at most 0.8 | 2.3428 | uVrms | ff_hot | 1.4363 | 2.3428 | missed on the schematic (stretch) |
| Residual input offset, no trim, mismatch, stretch | at most 10 | 3792 | uV | ff_hot voff=0.05 sample 1 | 29.321 | 3792 | missed on the schematic (stretch) |
| Phase margin of the differential loop Gm1-Gm2-Cfb | at least 45 |  | deg |  |  |  | not measured |
| Phase margin of the worst common-mode feedback loop | at least 45 |  | deg |  |  |  | not measured |
| Model wake-up time against the transistors | at most 20 |  | % |  |  |  | not measured |
| Sequencer self-checking bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow: route and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DC left on Gm1's gates after the reset releases them (second review case 1: trapped electrode offset) | at most 2 | 0.017371 | mV | tt sig_deg=0 voff=0.05 | 0.008757 | 0.017371 | met on the schematic |
| Chopper-edge spike on Gm1's gates within its linear range of 20 mV (design-review R4, second review case 5) | at most 20 | 5.4111 | mV | tt sig_deg=0 voff=0.05 | 5.3479 | 5.4111 | met on the schematic |

ss_cold's gain figures are 39.97-40.90 dB and ff_hot's 36.2-43.5 dB (values.csv of the same run); at
ff_hot the RRL is out of range. The first-cut state of each row and the reasons are in
`signoff/pending`; the attempts at missed rows in doc/attempts/; the datasheet in doc/datasheet.md.


## Tools and set-up

The project needs ngspice 45 (with d_cosim and Icarus' ivlng), Icarus Verilog, Python 3 with the
packages of `requirements.txt`, the SKY130 kit at `$PDK_ROOT/sky130A`, and `signoff`, the sign-off
tool that judges the design (`signoff help`). Only a last line of **SIGNOFF PASS** from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up and work:

```
bash scripts/setup.sh && make chain   # main job: chain bench at tt, build/chain_wake.png
bash scripts/setup.sh && make test    # the tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`; `.ci/run` is what CI runs
(install, build, `make test`, sign-off, the pending list).

## Layout of the repository

- `cells/` one subcircuit a file; `benches/` decks, the noise command and the sequencer bench;
  `benches/blocks/` block benches used while designing (run by hand, with their own model lines).
- `meas/` measurement code (chain, quiet, zin, noise folding) with tests in `tests/`.
- `rtl/` the sequencer and its d_cosim wrapper; `tests/seq/` its benches and planted test bugs.
- `signoff/` the configuration, the copy of the locked limits, and `pending`.
- `doc/` datasheet, review table (doc/design_review.rst), design failures (doc/failures.md), attempts at
  missed rows (doc/attempts/).
