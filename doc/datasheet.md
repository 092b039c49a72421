# Commuta datasheet

Commuta is a chopper-stabilised, capacitively coupled instrumentation amplifier (CCIA) on SKY130 with
a ripple-reduction loop (RRL) and a DC servo loop (DSL). It is the biopotential front end of a wearable
microcontroller, which wakes it in short bursts: gain 100 (40 dB) over 0.5-100 Hz from electrodes with
up to ±50 mV of offset, chopped at 10 kHz. From 2 ms after power-down is released its gain and ripple
meet the specification, but OUT's DC still differs from gain times input by up to 117.1 % of the
output's peak and decays with the 0.5 Hz corner, so the settling row is missed (extracted core,
`.ci/run` of commit 9593a21, signoff/pending).

Every figure on this page names the run that made it and what was simulated:
- **extracted**: the core (capacitor array, choppers, chopper gate, gate bias, Gm1, R_fb, R_hp and their
  wiring) from its drawn layout's extraction (capacitance only), the other blocks from their
  transistor schematics, in ngspice under `signoff`;
- **schematic**: every block from its schematic;
- **model**: the Python model (doc/model.md) with parameters from block simulations.

Noise figures are estimates from .noise, folded over the chopper harmonics by the model, since ngspice
has no periodic noise analysis.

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
 PD, RST, FAST ◄ commuta_seq (SystemVerilog)                                   IBIAS 1 µA ─ bias
```

CHin modulates the electrode voltage to 10 kHz and CHfb modulates OUT the same way, so the charges of
Cin and Cfb cancel at the gates and the gain is Cin/Cfb. Gm1's offset and 1/f noise are demodulated
once, by CHout, into a square wave at OUT. The RRL senses that ripple with CHsns, integrates it and
cancels Gm1's offset current at the fold nodes FP/FN. The DSL integrates OUT's DC and drives Chp through
buffers, CHdsl and R_hp, which cancels the electrode offset at the gates and sets the 0.5 Hz high-pass
corner.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| INP, INN | in | electrode inputs; common mode near VDD/2, up to ±50 mV differential offset |
| OUTP, OUTN | out | differential output, +100 (INP-INN) in the band, common mode VDD/2; rated for 5 pF each |
| IBIAS | in | 1 µA into the pin from VDD |
| CLK | in | 10 kHz chopper clock, rail to rail |
| PD | in | power-down, active high |
| RST | in | reset of the gate bias and of both loop integrators, active high (from commuta_seq) |
| FAST | in | fast mode of both loop integrators, active high (from commuta_seq) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| chopper clock | | 10 | | kHz |
| bias current into IBIAS | | 1 | | µA |
| source resistance, each leg | | 100 | | kOhm |
| electrode offset | -50 | | 50 | mV |
| load, each output | | 5 | | pF |

The corners simulated are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The crossings of these ranges were run once
outside CI (doc/crossings.md).

## Wake-up and the sequencer's straps

The sequencer commuta_seq (rtl/commuta_seq.sv, doc/seq.md) counts rising CLK edges from the first one
after PD falls (E0). RST falls at E(n_rst), FAST at E(n_fast), and READY rises one cycle after both.
The straps of Commuta are n_rst = 3 and n_fast = 15.

| event | edge | time after E0 | in the benches (PD falls at 0.1 ms) |
|---|---|---|---|
| RST falls | E3 | 0.3 ms | 0.425 ms |
| FAST falls | E15 | 1.5 ms | 1.625 ms |
| READY rises | E16 | 1.6 ms | 1.725 ms |
| tracking window opens | | | 2.1 ms |

During RST the gates are held at VCMI, CHin and CHfb are closed on both phases, and both integrators
are held at their reset levels. n_rst = 3 lets the RRL's reset level settle at ss_cold (doc/seq.md,
"Straps of Commuta").

## Electrical characteristics

The table is generated: `python3 scripts/datasheet_table.py build/signoff/commuta/spec/values.csv
"extracted core, CI of 9593a21"` in the `.ci/run` of commit 9593a21 on a clean clone. Min and max run
over every corner, condition and mismatch sample that a row names (tt, ss_cold and ff_hot, the
conditions and samples in brackets); typ is tt with no mismatch. Rows that the specification judges at
fewer corners were run only there. The source column says what was simulated: the extracted core with
the other blocks from their schematics, the model, the RTL or the routed sequencer. Noise is a .noise
estimate folded by the model. Rows over their limit are listed with their attempts in signoff/pending.

<!-- generated by scripts/datasheet_table.py; do not edit by hand -->
| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| Whole circuit amplifies at typical (gain, +50 mV offset) | 40.078 (tt sig_deg=0 voff=0.05) | 40.078 | 40.078 (tt sig_deg=0 voff=0.05) | dB | >= 39.5, <= 40.5 | extracted core, CI of 9593a21 |
| Whole circuit amplifies at every corner (gain, +50 mV offset) | 40.059 (ff_hot sig_deg=0 voff=0.05) | 40.078 | 40.089 (ss_cold sig_deg=0 voff=0.05) | dB | >= 39.5, <= 40.5 | extracted core, CI of 9593a21 |
| Gain, 200 Hz 1 mVpp, electrode offset -50 and +50 mV | 40.059 (ff_hot sig_deg=0 voff=0.05) | 40.084 | 40.089 (ss_cold sig_deg=0 voff=0.05) | dB | >= 39.5, <= 40.5 | extracted core, CI of 9593a21 |
| Input noise 0.5-100 Hz, source included (.noise folded by the model) | 0.72272 (ss_cold) | 0.81127 | 0.90638 (ff_hot) | uVrms | <= 1 | extracted core, CI of 9593a21 |
| 10 kHz component of the differential output, no trim, mismatch | 0.17753 (ss_cold voff=0.05 sample 4) | 0.72971 | 1.3928 (ff_hot voff=0.05 sample 5) | mV | <= 5 | extracted core, CI of 9593a21 |
| Tracking error from 2 ms after power-down release, DC included, share of output peak; tone at 0 and 90 degrees | 10.895 (ff_hot sig_deg=90 voff=-0.05) | 101.39 | 117.1 (ff_hot sig_deg=0 voff=-0.05) | % | <= 1 | extracted core, CI of 9593a21 |
| 10 kHz component of the output in the wake-up runs | 0.337 (tt sig_deg=90 voff=-0.05) | 0.43877 | 1.4078 (ff_hot sig_deg=0 voff=0.05) | mV | <= 5 | extracted core, CI of 9593a21 |
| Active supply current, bench bias included | 38.383 (tt sig_deg=0 voff=0.05) | 38.383 | 38.383 (tt sig_deg=0 voff=0.05) | uA | <= 40 | extracted core, CI of 9593a21 |
| Power-down supply current, bench bias excluded | 0.01544 (ff_hot) |  | 0.01544 (ff_hot) | uA | <= 0.5 | extracted core, CI of 9593a21 |
| Differential input impedance at 100 Hz, from the input current | 3.9457 (ss_cold) | 4.514 | 5.1681 (ff_hot) | MOhm | >= 4 | extracted core, CI of 9593a21 |
| Input noise 0.5-100 Hz, stretch (stretch) | 0.72272 (ss_cold) | 0.81127 | 0.90638 (ff_hot) | uVrms | <= 0.8 | extracted core, CI of 9593a21 |
| Residual input offset, no trim, mismatch, stretch (stretch) | 3.6903 (ss_cold voff=0.05 sample 1) | 370.25 | 2815.4 (ss_cold voff=0.05 sample 2) | uV | <= 10 | extracted core, CI of 9593a21 |
| Phase margin of the differential loop Gm1-Gm2-Cfb | 64.959 (ss_cold) | 67.098 | 68.272 (ff_hot) | deg | >= 45 | extracted core, CI of 9593a21 |
| Phase margin of the worst common-mode feedback loop | 66.517 (ff_hot) | 68.134 | 75.268 (ss_cold) | deg | >= 45 | extracted core, CI of 9593a21 |
| Model wake-up time against the transistors | | | | % | <= 20 | not measured |
| Sequencer self-checking bench against its reference model | 0 (tt) | 0 | 0 (tt) |  | <= 0 | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 (tt) | 0 | 0 (tt) |  | <= 0 | RTL in Icarus |
| Sequencer through the stock OpenROAD flow: route and DRC violations | 0 (tt) | 0 | 0 (tt) |  | <= 0 | routed sequencer (OpenROAD) |
| Worst setup slack, slow and fast corners, 5% derate | 69997 (tt) | 69997 | 69997 (tt) | ns | >= 0 | routed sequencer (OpenROAD) |
| Worst hold slack, slow and fast corners, 5% derate | 0.1343 (tt) | 0.1343 | 0.1343 (tt) | ns | >= 0 | routed sequencer (OpenROAD) |
| DC left on Gm1's gates after the reset releases them (second review case 1: trapped electrode offset) | 0.010442 (tt sig_deg=0 voff=0.05) | 0.019227 | 0.019227 (tt sig_deg=0 voff=-0.05) | mV | <= 2 | extracted core, CI of 9593a21 |
| Chopper-edge spike on Gm1's gates within its linear range of 20 mV (design-review R4, second review case 5) | 5.8013 (tt sig_deg=0 voff=0.05) | 16.021 | 16.021 (tt sig_deg=0 voff=-0.05) | mV | <= 20 | extracted core, CI of 9593a21 |
| DSL slow-mode drift of VDP-VDN over 6 ms, integrators at +-0.25 V a side (design-review R7, R14; second review case 2) | 0.2259 (ff_hot) |  | 0.2259 (ff_hot) | uV | <= 0.5 | extracted core, CI of 9593a21 |
| DSL FAST-to-slow step at OUT (design-review R14) | 0.0026223 (ss_cold) | 0.085627 | 0.085627 (tt) | mV | <= 1 | extracted core, CI of 9593a21 |
| Every reference node starts from power-down: its level at RST's fall at least 50 mV from its power-down level (meas.wake) | 0 (tt voff=0.05 sample 1) | 0 | 0 (tt voff=0.05 sample 1) |  | <= 0 | extracted core, CI of 9593a21 |
| The reset levels (VCMI for the gates, IR for the RRL integrator) hold within 2 mV for at least half a chopper period before RST falls (sequencer n_rst; design-review R13) | 107.25 (ss_cold voff=0.05 sample 4) | 165.25 | 183.25 (ff_hot voff=0.05 sample 2) | us | >= 50 | extracted core, CI of 9593a21 |
| OUT's DC and 10 kHz component within 5 mV for at least one chopper period before FAST falls (sequencer n_fast) | 0 (tt voff=0.05 sample 1) | 0 | 0 (tt voff=0.05 sample 1) | us | >= 100 | extracted core, CI of 9593a21 |
| 10 kHz component of the differential output, no trim, mismatch, electrode offset -50 mV (the ripple row's other sign) | 0.17967 (ff_hot voff=-0.05 sample 1) | 0.42885 | 2.3674 (ss_cold voff=-0.05 sample 3) | mV | <= 5 | extracted core, CI of 9593a21 |
| Difference of the two chopper edges' glitch areas at OUT, +50 mV | 0.87448 (ss_cold voff=0.05 sample 4) | 36.471 | 74.712 (ff_hot voff=0.05 sample 5) | mV.us | <= 25 | extracted core, CI of 9593a21 |
| Difference of the two chopper edges' glitch areas at OUT, -50 mV | 1.2779 (ss_cold voff=-0.05 sample 5) | 16.793 | 117.83 (ss_cold voff=-0.05 sample 3) | mV.us | <= 25 | extracted core, CI of 9593a21 |
| Glitch area at OUT after the rising chopper edge, +50 mV | 236.31 (tt voff=0.05 sample 2) | 345.42 | 912.84 (ff_hot voff=0.05 sample 4) | mV.us | <= 600 | extracted core, CI of 9593a21 |
| Glitch area at OUT after the falling chopper edge, +50 mV | 231.23 (tt voff=0.05 sample 2) | 386.87 | 984.1 (ff_hot voff=0.05 sample 4) | mV.us | <= 600 | extracted core, CI of 9593a21 |
| Glitch area at OUT after the rising chopper edge, -50 mV | 209.82 (ff_hot voff=-0.05 sample 1) | 322.72 | 1232.6 (ss_cold voff=-0.05 sample 1) | mV.us | <= 600 | extracted core, CI of 9593a21 |
| Glitch area at OUT after the falling chopper edge, -50 mV | 190.32 (tt voff=-0.05 sample 2) | 346.43 | 1278.2 (ss_cold voff=-0.05 sample 1) | mV.us | <= 600 | extracted core, CI of 9593a21 |
| Ripple predicted by the model from its block simulations, Gm1's and the RRL integrator's offsets at 3 sigma of the kit's mismatch (the ripple row's 5 mV) | 1.3766 (ff_hot) | 1.4069 | 1.4632 (ss_cold) | mV | <= 5 | model |
<!-- end of generated table -->

## Chopper-edge glitch at OUT

Each chopper edge leaves a short excursion at OUT while Cin's and Chp's charges arrive. The table
gives its peak (out_glitch_mv, OUT less its period mean) and each edge's signed area over the
quiet bench's window, for five mismatch samples at each electrode offset. The
areas and their difference miss their project rows (doc/failures.md 33, signoff/pending). Generated by
`python3 scripts/glitch_table.py build/signoff/commuta/spec/quiet "extracted core, CI of 9593a21"`
in the `.ci/run` of commit 9593a21.

<!-- generated by scripts/glitch_table.py; do not edit by hand -->
| corner | offset (mV) | runs | out_glitch_mv | rising edge (mV·µs) | falling edge (mV·µs) | greatest difference (mV·µs) | source |
|---|---|---|---|---|---|---|---|
| ff_hot | -50 | 5 | 76.36 to 127 | 209.8 to 374.9 | 201.3 to 390.8 | 34.89 | extracted core, CI of 9593a21 |
| ff_hot | +50 | 5 | 149.4 to 163.1 | -912.8 to -815.5 | -984.1 to -837.5 | 74.71 | extracted core, CI of 9593a21 |
| ss_cold | -50 | 5 | 171.8 to 272.8 | -1233 to -871.8 | -1278 to -846.4 | 117.8 | extracted core, CI of 9593a21 |
| ss_cold | +50 | 5 | 61.36 to 92.54 | 303.9 to 435.8 | 314 to 501.9 | 66.18 | extracted core, CI of 9593a21 |
| tt | -50 | 5 | 122.1 to 184.1 | -377 to -220.8 | -393.8 to -190.3 | 30.43 | extracted core, CI of 9593a21 |
| tt | +50 | 5 | 53.92 to 60.39 | -354.5 to -236.3 | -394 to -231.2 | 47.43 | extracted core, CI of 9593a21 |
<!-- end of generated table -->

## The model against the transistors

The model bench runs the block simulations, the model's wake-up and the whole circuit's transient
(+50 mV of offset, the tone at 0 degrees) at each corner. Both wake-up times use the same criterion:
the time from PD release after which track_ac over 1 ms windows stays within 1 % (doc/model.md).
From the `.ci/run` of commit 9593a21 (extracted core):

| corner | wake_model_ms (model) | wake_tran_ms (extracted) | wake_err_pct | row (at most 20 %) |
|---|---|---|---|---|
| tt | 1.575 | 1.525 | 3.28 | met |
| ss_cold | 1.575 | 1.625 | 3.08 | met |
| ff_hot | 1.575 | not decided: track_ac meets 1 % only from 5.975 ms, less than 1 ms before the last window | none | no value (pending) |

The model's ripple prediction (model_ripple, Gm1's and the RRL integrator's offsets at 3 sigma) reads
1.38-1.46 mV over the three corners in the same run.

## Curves

The plots are written from runs by committed scripts, each named below with its run.

**Wake-up** at tt, +50 mV of electrode offset, the tone at 0 degrees (extracted): OUT against 100 times
the tone, and the 100 us mean of their difference. The spikes are the chopper edges. The difference
settles near -48 mV when FAST falls: the part of the tone and of the offset that the fast servo held
then, which decays with the 0.5 Hz corner (design-review R3 and R18; the settle row's miss).
`python3 scripts/plot_wake.py build/signoff/commuta/spec/chain/tt_sig_deg_0_voff_0.05
doc/img/chain_wake_tt.png` in the `.ci/run` of commit 9593a21.

![wake-up](img/chain_wake_tt.png)

**Input noise** at ff_hot, the worst corner, source included (extracted): the input-referred spectrum
of .noise with the choppers standing still and CHin's boosted lines held at their in-phase level, and the same folded over the chopper harmonics by the
model (model.fold), which is what the noise row integrates. `python3 scripts/plot_noise.py
build/signoff/commuta/spec/noise/ff_hot doc/img/noise_ff_hot.png` in the same CI run.

![input noise](img/noise_ff_hot.png)

**Gain against frequency** (model, parameters from the block simulations at tt): the 0.5 Hz
high-pass corner of the DSL and the flat band. **Ripple over 100 mismatch draws** of Gm1's and the
RRL integrator's offsets (model, seed 1). Both from `make model-records` at commit 3102e0c
(build/records/tt). The model's draws leave out the common-mode collapse that one transistor sample
showed at ss_cold before its repair (doc/failures.md 22).

![gain against frequency](img/model_gain.png)
![ripple over mismatch](img/model_ripple.png)

**A long noise record** (model): `make model-noise-record` builds 1000 s of noise with the folded
spectrum of a noise run at ff_hot. At commit 07fdf66: 0.915 uVrms over the record (the spectrum's
integral is 0.9105 uVrms), 8.0 uV peak to peak, and 0.81-1.09 uVrms over its 10 s segments.

## Layout of the core

The core is drawn by layout/core.py (klayout.db): the unit-capacitor array in common centroid (Cin+
and Cin- interleaved, Cfb and Chp at the centre, a ring of dummies), Gm1's pair as a common-centroid
array with dummies in three tiers, and the choppers mirrored about the axis. It is DRC clean and
LVS matched in `signoff run signoff/core.toml`, and its Cin/Cfb ratio, extracted, is a row of that
configuration (cap_ratio).

![core layout](img/layout_core.png)

The picture is written by `python3 scripts/plot_layout.py doc/img core` from build/gds/core.gds
(`make layout`).

## Blocks

Block notes: doc/blocks/chop_tg.md, doc/blocks/clkgen.md, doc/blocks/dsl.md, doc/blocks/gm1.md,
doc/blocks/rrl.md; the sequencer: doc/seq.md; the model: doc/model.md. The cells carry the reasons
for their sizes in their comments (cells/*.spice).
