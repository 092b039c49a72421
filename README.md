# Commuta

Commuta is a chopper-stabilised, capacitively coupled instrumentation amplifier on SKY130 with a
ripple-reduction loop: the biopotential front end of a wearable microcontroller that wakes it in short
bursts. Gain 100 (40 dB) from the electrodes (100 kOhm a leg, up to ±50 mV of electrode offset) to a
differential output at VDD/2, 0.5–100 Hz, chopped at 10 kHz, 1.62–1.98 V, -40 to 85 C, 40 µA. From
2 ms after power-down is released its gain and ripple meet the specification, but OUT's DC still
differs from gain times input by up to 117.1 % of the output's peak and decays with the 0.5 Hz corner,
so the settling row is missed (extracted core, `.ci/run` of commit 9593a21, signoff/pending). The
specification and the plan are the product specification (Commuta specification) and its architecture
(Commuta architecture: blocks, ports and budgets); this repository holds the circuits, benches,
logic, measurements and sign-off configuration.

State: **model, flow and datasheet** (issue 7). Every block is a hand-written transistor schematic;
the core (capacitor array, choppers, chopper gate, gate bias, Gm1, R_fb, R_hp) is drawn by
`layout/core.py`, DRC clean and LVS matched (`signoff/core.toml`), and every whole-circuit bench
simulates it from its extraction (capacitance only). The behavioural model (`model/`, doc/model.md)
takes its parameters from block simulations at each corner and is compared with the transistors on
the wake-up time; the sequencer goes through the stock OpenROAD flow (`flow/seq_flow.sh`). The
datasheet is doc/datasheet.md. What is not met or not built stands in `signoff/pending`.

## Block diagram

```
 INP ─100k─┐                                   ┌── R_fb ── CHfb ◄─────────────── OUT
 INN ─100k─┤                                  Cfb 100 fF
           └─ CHin ─ Cin 10 pF ─┬─ GP/GN ─ gm1 [pair ─ CHout at both cascodes] ─ gm2 (Miller) ─┬─ OUTP/OUTN
                                │  ▲ inbias (pseudo-R, RST)       ▲ FP/FN                   │   5 pF each
 dsl: gm-C int ─ buffer ─ CHdsl ─ R_hp ─ Chp 1 pF                  rrl: Gm3 ◄ int ◄ CHsns ◄──┤
      ▲ FAST / RST                                                      ▲ FAST / RST         │
      └──────────────────────────────── OUT ◄────────────────────────────────────────────────┘
 CLK ─ clkgen ─ P1 P1B P2 P2B ─ every chopper (chopgate: CHin, CHfb all-on during RST)
 PD, RST, FAST ◄ commuta_seq (SystemVerilog, in ngspice through d_cosim)      IBIAS 1 µA ─ bias
```

## Results

Run: `.ci/run` on a clean clone of commit 9593a21 (2026-12-24, `CI=true HOME=$(mktemp -d)`): exit 0, 300 tests passed; `signoff run signoff/commuta.toml` ended SIGNOFF OPEN (everything that failed is in `signoff/pending`) with its planted faults caught, and `signoff run signoff/core.toml` ended SIGNOFF PASS. Sign-off wall time 3882 s and the whole CI 3905 s wall, 479 CPU-minutes (user + system) on 8 cores, over the 200 CPU-minutes that a 2-core machine allows in 120 minutes (pending ci_time). The table is signoff's spec/table.md of that run. "On the schematic" is signoff's label: these runs simulate the whole core (capacitor array, choppers, chopper gate, gate bias, Gm1, R_fb, R_hp and their wiring) from its **extraction** and the other blocks from their schematics. Noise is a .noise estimate folded by the model, with the choppers held still and CHin's boosted gate lines held at their in-phase level, as in the loop bench (doc/failures.md 35). The model rows come from the model with its parameters from block simulations; the sequencer rows from its RTL in Icarus and its routed layout (OpenROAD). The datasheet (doc/datasheet.md) gives min, typical and max of every row from the same run, and the glitch at OUT per corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit amplifies at typical (gain, +50 mV offset) | at least 39.5, at most 40.5 | 40.078 | dB | tt sig_deg=0 voff=0.05 | 40.078 | 40.078 | met on the schematic |
| Whole circuit amplifies at every corner (gain, +50 mV offset) | at least 39.5, at most 40.5 | 40.089 | dB | ss_cold sig_deg=0 voff=0.05 | 40.059 | 40.089 | met on the schematic |
| Gain, 200 Hz 1 mVpp, electrode offset -50 and +50 mV | at least 39.5, at most 40.5 | 40.089 | dB | ss_cold sig_deg=0 voff=0.05 | 40.059 | 40.089 | met on the schematic |
| Input noise 0.5-100 Hz, source included (.noise folded by the model) | at most 1 | 0.90638 | uVrms | ff_hot | 0.72272 | 0.90638 | met on the schematic |
| 10 kHz component of the differential output, no trim, mismatch | at most 5 | 1.3928 | mV | ff_hot voff=0.05 sample 5 | 0.17753 | 1.3928 | met on the schematic |
| Tracking error from 2 ms after power-down release, DC included, share of output peak; tone at 0 and 90 degrees | at most 1 | 117.1 | % | ff_hot sig_deg=0 voff=-0.05 | 10.895 | 117.1 | missed on the schematic |
| 10 kHz component of the output in the wake-up runs | at most 5 | 1.4078 | mV | ff_hot sig_deg=0 voff=0.05 | 0.337 | 1.4078 | met on the schematic |
| Active supply current, bench bias included | at most 40 | 38.383 | uA | tt sig_deg=0 voff=0.05 | 38.383 | 38.383 | met on the schematic |
| Power-down supply current, bench bias excluded | at most 0.5 | 0.01544 | uA | ff_hot | 0.01544 | 0.01544 | met on the schematic |
| Differential input impedance at 100 Hz, from the input current | at least 4 | 3.9457 | MOhm | ss_cold | 3.9457 | 5.1681 | missed on the schematic |
| Input noise 0.5-100 Hz, stretch | at most 0.8 | 0.90638 | uVrms | ff_hot | 0.72272 | 0.90638 | missed on the schematic (stretch) |
| Residual input offset, no trim, mismatch, stretch | at most 10 | 2815.4 | uV | ss_cold voff=0.05 sample 2 | 3.6903 | 2815.4 | missed on the schematic (stretch) |
| Phase margin of the differential loop Gm1-Gm2-Cfb | at least 45 | 64.959 | deg | ss_cold | 64.959 | 68.272 | met on the schematic |
| Phase margin of the worst common-mode feedback loop | at least 45 | 66.517 | deg | ff_hot | 66.517 | 75.268 | met on the schematic |
| Model wake-up time against the transistors | at most 20 |  | % |  |  |  | not measured |
| Sequencer self-checking bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow: route and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 69997 | ns | tt | 69997 | 69997 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1343 | ns | tt | 0.1343 | 0.1343 | met |
| DC left on Gm1's gates after the reset releases them (second review case 1: trapped electrode offset) | at most 2 | 0.019227 | mV | tt sig_deg=0 voff=-0.05 | 0.010442 | 0.019227 | met on the schematic |
| Chopper-edge spike on Gm1's gates within its linear range of 20 mV (design-review R4, second review case 5) | at most 20 | 16.021 | mV | tt sig_deg=0 voff=-0.05 | 5.8013 | 16.021 | met on the schematic |
| DSL slow-mode drift of VDP-VDN over 6 ms, integrators at +-0.25 V a side (design-review R7, R14; second review case 2) | at most 0.5 | 0.2259 | uV | ff_hot | 0.2259 | 0.2259 | met on the schematic |
| DSL FAST-to-slow step at OUT (design-review R14) | at most 1 | 0.085627 | mV | tt | 0.0026223 | 0.085627 | met on the schematic |
| Every reference node starts from power-down: its level at RST's fall at least 50 mV from its power-down level (meas.wake) | at most 0 | 0 |  | tt voff=0.05 sample 1 | 0 | 0 | met on the schematic |
| The reset levels (VCMI for the gates, IR for the RRL integrator) hold within 2 mV for at least half a chopper period before RST falls (sequencer n_rst; design-review R13) | at least 50 | 107.25 | us | ss_cold voff=0.05 sample 4 | 107.25 | 183.25 | met on the schematic |
| OUT's DC and 10 kHz component within 5 mV for at least one chopper period before FAST falls (sequencer n_fast) | at least 100 | 0 | us | tt voff=0.05 sample 1 | 0 | 0 | missed on the schematic |
| 10 kHz component of the differential output, no trim, mismatch, electrode offset -50 mV (the ripple row's other sign) | at most 5 | 2.3674 | mV | ss_cold voff=-0.05 sample 3 | 0.17967 | 2.3674 | met on the schematic |
| Difference of the two chopper edges' glitch areas at OUT, +50 mV | at most 25 | 74.712 | mV.us | ff_hot voff=0.05 sample 5 | 0.87448 | 74.712 | missed on the schematic |
| Difference of the two chopper edges' glitch areas at OUT, -50 mV | at most 25 | 117.83 | mV.us | ss_cold voff=-0.05 sample 3 | 1.2779 | 117.83 | missed on the schematic |
| Glitch area at OUT after the rising chopper edge, +50 mV | at most 600 | 912.84 | mV.us | ff_hot voff=0.05 sample 4 | 236.31 | 912.84 | missed on the schematic |
| Glitch area at OUT after the falling chopper edge, +50 mV | at most 600 | 984.1 | mV.us | ff_hot voff=0.05 sample 4 | 231.23 | 984.1 | missed on the schematic |
| Glitch area at OUT after the rising chopper edge, -50 mV | at most 600 | 1232.6 | mV.us | ss_cold voff=-0.05 sample 1 | 209.82 | 1232.6 | missed on the schematic |
| Glitch area at OUT after the falling chopper edge, -50 mV | at most 600 | 1278.2 | mV.us | ss_cold voff=-0.05 sample 1 | 190.32 | 1278.2 | missed on the schematic |
| Ripple predicted by the model from its block simulations, Gm1's and the RRL integrator's offsets at 3 sigma of the kit's mismatch (the ripple row's 5 mV) | at most 5 | 1.4632 | mV | ss_cold | 1.3766 | 1.4632 | met on the schematic |

The core's own row: Cin/Cfb of the drawn array, extracted, 99.93-99.95 (cap_ratio, limits 98.8-101.2,
`signoff/core.toml`, same run); the planted layout fault is caught by LVS.

## Cells

| cell (cells/) | what it is |
|---|---|
| `bias` | mirrors the 1 µA IBIAS: NBIAS, PBIAS, VCMI (Gm1 gate level), VCMO; PD cuts every branch |
| `clkgen` | non-overlapping two-phase clock from transistor gates; static in power-down |
| `chop_tg` | chopper quad of transmission gates with half-size dummies (CHin, CHfb, CHdsl, CHsns) |
| `chopgate` | closes all switches of CHin and CHfb during RST, releases after the gate reset |
| `capbank` | cap_mim_m3_1 array: Cin 10 pF, Cfb 100 fF, Chp 1 pF a side |
| `inbias` | pseudo-resistors and reset switches of Gm1's gates to VCMI |
| `gm1` | folded cascode, 500 µm² pfet pair, output chopper at both cascode nodes, common-mode sinks on NCM |
| `gm2` | Miller-compensated NMOS common-source pair on fixed loads; the one common-mode loop (OUT against VDD/2, onto Gm1's NCM) |
| `rrl` | ripple-reduction loop: CHsns, nA gm-C integrator, Gm3 into Gm1's fold nodes |
| `dsl` | DC servo loop: gm-C integrator with current division, buffers driving CHdsl, R_hp, Chp |
| `core`, `commuta` | the levels above (core: the part to be drawn; commuta: the whole IP) |

The sequencer is `rtl/commuta_seq.sv` (doc/seq.md); the measurements are the Python package
`meas/`; the model is `model/`; the benches are plain ngspice decks and Python command benches in
`benches/`.

## Tools and set-up

The project needs ngspice 45 (with d_cosim and Icarus' ivlng), Icarus Verilog, Python 3 with the
packages of `requirements.txt`, the SKY130 kit at `$PDK_ROOT/sky130A`, Magic, Netgen and KLayout for
the drawn core, OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`) for the sequencer's flow, and
`signoff`, the sign-off tool that judges the design (`signoff help`). Only a last line of **SIGNOFF PASS** from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up and work:

```
bash scripts/setup.sh && make chain   # main job: chain bench at tt, build/chain_wake.png
bash scripts/setup.sh && make test    # the tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`; `.ci/run` is what CI runs
(install, build, `make test`, sign-off, the pending list).

## Layout of the repository

- `cells/` one subcircuit a file; `benches/` decks, the noise, loop and model commands and the
  sequencer bench; `benches/blocks/` block benches used while designing (run by hand, with their own
  model lines).
- `meas/` measurement code (chain, quiet, wake-up timing, zin, loop, netlist matching) with tests in
  `tests/`.
- `model/` the behavioural model: chopper folding (which the noise bench calls), gain, ripple,
  wake-up, its parameters from block simulations, and the records too long for CI
  (`make model-records`, `make model-noise-record`).
- `rtl/` the sequencer and its d_cosim wrapper; `tests/seq/` its benches and planted test bugs;
  `flow/` the sequencer through the stock OpenROAD flow (bench `flow`).
- `layout/core.py` draws the core; `scripts/` set-up, the datasheet's table and plots.
- `signoff/` the configurations, the copy of the locked limits, and `pending`; `tests/faults/` the
  planted faults that the configurations apply to copies.
- `doc/` datasheet, review table (doc/design_review.rst), design failures (doc/failures.md), attempts at
  missed rows (doc/attempts/), the model (doc/model.md), the crossings (doc/crossings.md), the sequencer,
  its straps and its flow (doc/seq.md), block notes (doc/blocks/).
