# Commuta

Commuta is a chopper-stabilised, capacitively coupled instrumentation amplifier on SKY130 with a
ripple-reduction loop: the biopotential front end of a wearable microcontroller that wakes it in short
bursts. Gain 100 (40 dB) from the electrodes (100 kOhm a leg, up to ±50 mV of electrode offset) to a
differential output at VDD/2, 0.5–100 Hz, chopped at 10 kHz, 1.62–1.98 V, -40 to 85 C, 40 µA, and
settled 2 ms after power-down is released. The specification and the plan are the product
specification (Commuta specification) and its architecture (Commuta architecture: blocks, ports and
budgets); this repository holds the circuits, benches, logic, measurements and sign-off configuration.

State: **corners under way** (issue 6). Every block is a hand-written transistor schematic; the core
(capacitor array, choppers, chopper gate, gate bias, Gm1, R_fb, R_hp) is drawn by `layout/core.py`,
DRC clean and LVS matched (`signoff/core.toml`, SIGNOFF PASS). The whole-circuit benches simulate the
core from its extraction (one flat subcircuit, capacitance only); the noise bench places each extracted
device on its schematic device (`meas/netlist.py`), and the loop bench probes CMFB1 at the extracted
sensing gates. The other blocks are schematics. What is not met or not built stands in `signoff/pending`.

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

Run: `.ci/run` on a clean clone of commit 0759de2 (2026-12-23): 160 tests passed; `signoff run
signoff/commuta.toml` ended SIGNOFF OPEN (everything that failed is in `signoff/pending`) and
`signoff run signoff/core.toml` SIGNOFF PASS; sign-off wall time 599 s. The table is signoff's
spec/table.md of that run. "On the schematic" is signoff's label: those runs simulate the drawn
capacitor array, chopper quad, chopper gate and gate bias from their extraction and the rest from
the schematic. Noise is a .noise estimate folded by the noise bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit amplifies at typical (gain, +50 mV offset) | at least 39.5, at most 40.5 | 40.018 | dB | tt sig_deg=0 voff=0.05 | 40.018 | 40.018 | met on the schematic |
| Whole circuit amplifies at every corner (gain, +50 mV offset) | at least 39.5, at most 40.5 | 39.859 | dB | ff_hot sig_deg=0 voff=0.05 | 39.859 | 40.018 | met on the schematic |
| Gain, 200 Hz 1 mVpp, electrode offset -50 and +50 mV | at least 39.5, at most 40.5 | 40.262 | dB | ff_hot sig_deg=0 voff=-0.05 | 39.859 | 40.262 | met on the schematic |
| Input noise 0.5-100 Hz, source included (.noise folded by the model) | at most 1 | 1.8544 | uVrms | ff_hot | 0.64166 | 1.8544 | missed on the schematic |
| 10 kHz component of the differential output, no trim, mismatch | at most 5 | 11.707 | mV | ss_cold voff=0.05 sample 2 | 0.2164 | 11.707 | missed on the schematic |
| Tracking error from 2 ms after power-down release, DC included, share of output peak; tone at 0 and 90 degrees | at most 1 | 394.25 | % | ff_hot sig_deg=0 voff=-0.05 | 10.802 | 394.25 | missed on the schematic |
| 10 kHz component of the output in the wake-up runs | at most 5 | 1.943 | mV | ff_hot sig_deg=90 voff=0.05 | 0.1193 | 1.943 | met on the schematic |
| Active supply current, bench bias included | at most 40 | 35.925 | uA | tt sig_deg=0 voff=0.05 | 35.925 | 35.925 | met on the schematic |
| Power-down supply current, bench bias excluded | at most 0.5 | 0.024672 | uA | ff_hot | 0.024672 | 0.024672 | met on the schematic |
| Differential input impedance at 100 Hz, from the input current | at least 4 | 3.9906 | MOhm | ss_cold | 3.9906 | 5.4076 | missed on the schematic |
| Input noise 0.5-100 Hz, stretch | at most 0.8 | 1.8544 | uVrms | ff_hot | 0.64166 | 1.8544 | missed on the schematic (stretch) |
| Residual input offset, no trim, mismatch, stretch | at most 10 | 1196.5 | uV | ss_cold voff=0.05 sample 2 | 54.715 | 1196.5 | missed on the schematic (stretch) |
| Phase margin of the differential loop Gm1-Gm2-Cfb | at least 45 | 69.623 | deg | ss_cold | 69.623 | 71.415 | met on the schematic |
| Phase margin of the worst common-mode feedback loop | at least 45 | 54.641 | deg | ff_hot | 54.641 | 71.245 | met on the schematic |
| Model wake-up time against the transistors | at most 20 |  | % |  |  |  | not measured |
| Sequencer self-checking bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow: route and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DC left on Gm1's gates after the reset releases them (second review case 1: trapped electrode offset) | at most 2 | 0.0014383 | mV | tt sig_deg=0 voff=-0.05 | 0.00076236 | 0.0014383 | met on the schematic |
| Chopper-edge spike on Gm1's gates within its linear range of 20 mV (design-review R4, second review case 5) | at most 20 | 3.8029 | mV | tt sig_deg=0 voff=-0.05 | 3.7671 | 3.8029 | met on the schematic |
| DSL slow-mode drift of VDP-VDN over 6 ms, integrators at +-0.25 V a side (design-review R7, R14; second review case 2) | at most 0.5 | 6115.5 | uV | ff_hot | 6115.5 | 6115.5 | missed on the schematic |
| DSL FAST-to-slow step at OUT (design-review R14) | at most 1 | 1.3503 | mV | ss_cold | 0.070679 | 1.3503 | missed on the schematic |

The core's own row: Cin/Cfb of the drawn array, extracted, 99.67-99.75 (cap_ratio, limits 98.8-101.2).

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
- `meas/` measurement code (chain, quiet, wake-up timing, zin, noise folding, netlist matching) with
  tests in `tests/`.
- `rtl/` the sequencer and its d_cosim wrapper; `tests/seq/` its benches and planted test bugs.
- `signoff/` the configuration, the copy of the locked limits, and `pending`.
- `doc/` datasheet, review table (doc/design_review.rst), design failures (doc/failures.md), attempts at
  missed rows (doc/attempts/), the crossings (doc/crossings.md), the sequencer and its straps (doc/seq.md).
