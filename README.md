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

The sequencer is `rtl/commuta_seq.sv` (docs/seq.md); the measurements are the Python package
`meas/`; the benches are plain ngspice decks in `benches/`.

## Results

The table is filled from `signoff run` (spec/table.md); every figure here comes from the schematic
(no layout exists yet) and from the run named under it.

RESULTS_TABLE

## Tools and set-up

The project needs ngspice 45 (with d_cosim and Icarus' ivlng), Icarus Verilog, Python 3 with the
packages of `requirements.txt`, the SKY130 kit at `$PDK_ROOT/sky130A`, and `signoff`, the sign-off
tool that judges the design (`signoff help`). Only a last line of **SIGNOFF PASS** from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up and work:

```
python3 -m pip install -r requirements.txt && make chain   # main job: chain bench at tt, build/chain_wake.png
python3 -m pip install -r requirements.txt && make test    # the tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`; `.ci/run` is what CI runs
(install, build, `make test`, sign-off, the pending list).

## Layout of the repository

- `cells/` one subcircuit a file; `benches/` decks, the noise command and the sequencer bench;
  `benches/blocks/` block benches used while designing (run by hand, with their own model lines).
- `meas/` measurement code (chain, quiet, zin, noise folding) with tests in `tests/`.
- `rtl/` the sequencer and its d_cosim wrapper; `tests/seq/` its benches and planted test bugs.
- `signoff/` the configuration, the copy of the locked limits, and `pending`.
- `docs/` datasheet, review table (docs/review.md), design failures (docs/failures.md), attempts at
  missed rows (docs/attempts/).
