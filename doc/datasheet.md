# Commuta datasheet (first cut, schematic)

Chopper-stabilised, capacitively coupled instrumentation amplifier with a ripple-reduction loop and a
DC servo loop, on SKY130, for burst-mode biopotential sensing. Every figure on this page comes from
the **schematic** of the first circuit (transistor-level, junction areas and estimated wire loads),
simulated by ngspice under `signoff`; the run that made each is named with it. The core has since
been drawn and the whole-circuit benches now simulate its extraction; the README's table of results
gives those figures, and this page is to be redone from them. Noise figures are
estimates from .noise, folded over the chopper harmonics (ngspice has no periodic noise analysis).

## Interface

| pin | function |
|---|---|
| VDD, VSS | 1.62-1.98 V supply |
| INP, INN | electrode inputs (100 kOhm sources in the benches), up to ±50 mV of electrode offset |
| OUTP, OUTN | differential output, common mode VDD/2, +100 (INP-INN) in the band; 5 pF each |
| IBIAS | 1 uA into the pin from VDD |
| CLK | 10 kHz chopper clock |
| PD, RST, FAST | power-down, reset and fast-settling controls, active high, from the sequencer commuta_seq |

Wake-up: PD falls at t_pd; from the first clock edge the sequencer holds RST for n_rst = 2 cycles
and FAST for n_fast = 15 cycles, then raises ready (doc/seq.md). During RST the gates are held at
VCMI, CHin and CHfb are closed on both phases, and both loop integrators are held.

## Main figures

The full table (every row, every corner) is in the README's results, from the run named there.
Wake-up at tt, +50 mV offset, tone at 0 degrees (doc/img/chain_wake_tt.png, written by
`python3 scripts/plot_wake.py build/signoff/commuta/spec/chain/tt_sig_deg_0_voff_0.05
doc/img/chain_wake_tt.png` from the `.ci/run` of commit 3bf4730; the plot shows OUT against 100 times
the tone and the 100 us mean of their difference; the spikes are the chopper edges):

![wake-up](img/chain_wake_tt.png)

All from `.ci/run` (`signoff run signoff/commuta.toml`) on a clean clone of commit 3bf4730:

| figure | value |
|---|---|
| gain, ±50 mV offset, 0° and 90° | 40.15-40.31 dB at tt; 39.97-40.90 dB at ss_cold; 36.2-43.5 dB at ff_hot (unmet) |
| active current, bench bias included (tt) | 31.7 uA |
| power-down current (ff_hot) | 0.022 uA |
| input impedance at 100 Hz | 4.77 MOhm (tt), 4.23 MOhm (ss_cold), 5.39 MOhm (ff_hot) |
| input noise 0.5-100 Hz (.noise estimate, folded) | 1.57 uVrms (tt), 1.44 (ss_cold), 2.34 (ff_hot) (unmet) |
| 10 kHz component in the wake-up runs | 1.0-3.3 mV (tt, ss_cold); 160-270 mV (ff_hot) |
| 10 kHz component, quiet, 5 mismatch samples | 16-95 mV (tt) (unmet) |
| tracking error from 2 ms, DC included | 31-150 % at tt (unmet; design-review R3) |
| gate spike at the chopper edges (tt) | 5.3-5.4 mV |
| DC left on the gates after reset (tt) | 9-17 uV |

## Blocks

Block datasheets written while designing: doc/blocks/chop_tg.md, doc/blocks/clkgen.md,
doc/blocks/dsl.md; the sequencer: doc/seq.md. The other cells carry the reasons for their sizes in
their comments (cells/*.spice).
