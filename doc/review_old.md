# Review table

The findings of the design review of the plan (Design review of the Commuta plan, R1–R8) and the
cases of the second review of the plan (issue 4, cases 1–5), each with the run or test that shows
it handled and its state. "Run" names a bench of `signoff/commuta.toml` and the corner it ran at;
figures are from the schematic (no layout exists yet). Runs of this table: commit named in the
README's results table, `signoff sim signoff/commuta.toml BENCH --corner tt` and `.ci/run`.

States: **handled** (the fix is in and a run or test shows it), **partly** (the fix is in, a run shows
part of it, the rest is listed in signoff/pending), **open** (listed in signoff/pending),
**not built** (the part it concerns does not exist yet; listed in signoff/pending).

## Design review R1–R8

| finding | what was done | shown by | state |
|---|---|---|---|
| R1 DSL node cannot drive the chopped Chp | dsl has a follower buffer on each side (2 µA tail, sources and sinks it) driving R_hp, CHdsl, Chp | chain at tt, voff = ±50 mV: gain 40.15–40.31 dB with the DSL holding VDP−VDN near ∓0.5 V; dsl block bench (benches/blocks/dsl_tb.sp, doc/blocks/dsl.md): 0.486 V held while chopping | handled at tt; corners open |
| R2 gain fit includes the electrode offset | meas.chain fits OUT on the tone alone (vs), no offset term | tests/test_meas_chain.py: gain ±100 with ±50 mV of DC in both orders, 0° and 90°, gain 50 → 34 dB, missing and garbled files | handled |
| R3 FAST freezes part of the tone as DC | the frozen term is left in track_err (DC counted); chain runs 0° and 90°; track_ac_pct and out_dc_mv printed | chain at tt: track_err 31–150 %, track_ac 2.3–3.4 %, out_dc 14–76 mV | open (settle row pending; doc/attempts/settle.md) |
| R4 Chp's charge reaches the gates too soon | R_hp = 0.95 MΩ a side (R_hp Chp with the buffer's output resistance = (Rs + R_on) Cin at tt); the same fix for Cfb: R_fb = 11 MΩ | project row gate_spike (at most 20 mV, Gm1's linear range): 5.3–5.4 mV at tt; 3.2–4.1 mV at ff_hot, 10.0–10.4 mV at ss_cold (single-corner runs) | handled at tt; the match across corners is listed (dsl_buffer_edge) |
| R5 no source divider in the gain; zin the tightest row | Cin 100 units; R_fb matches the input's time constant, so the divider cancels (without R_fb: 39.60 dB, with: 40.18 dB at voff = 0, hand runs, doc/failures.md 4) | gain rows at tt; zin: 4.77 MΩ (tt), 4.23 MΩ (ss_cold), 5.39 MΩ (ff_hot) | handled (zin met at every corner, 6% margin at ss_cold) |
| R6 reset opens the main loop while the integrators run | RST holds the RRL integrator on a stiff reference and the DSL integrator at zero differential; chopgate closes CHin/CHfb during RST | chain at tt: the wake-up (build/chain_wake.png) | partly: OUT is still near its rail for about 0.5 ms after RST (DSL slew); ss_cold not run |
| R7 leakage drives the slow DSL at ff_hot | integrating nodes carry the same devices on both sides (doc/blocks/dsl.md) | no drift bench yet | open (listed) |
| R8 DSL noise is kT/C; folding by frame | C = 135 pF a side (MOS); benches/noise.py splits contributions into Gm1 and baseband frames and folds only the Gm1 frame | noise: 1.57 µVrms at tt (vn_gm1 1.01, vn_dsl 1.06, vn_src 0.57), 1.44 at ss_cold, 2.34 at ff_hot | open: noise row missed, listed |

## Second review (issue 4), cases 1–5

| case | what was done | shown by | state |
|---|---|---|---|
| 1 gate reset traps the electrode offset | chopgate: all four switches of CHin and CHfb closed during RST; the gate reset opens first, chopping resumes about 0.1 µs later | project row gate_dc (at most 2 mV): 9–17 µV at tt; 0.8–1.3 µV at ss_cold (single-corner run); at ff_hot 0.8–1.3 mV of gate DC from another cause (listed, ffhot_gate_dc) | fixed at tt and ss_cold |
| 2 allowed DSL leakage drives OUT 26 mV off over 100 ms | not yet: the drift limit of 0.5 µV over 6 ms and a steady-state OUT DC check at ff_hot are the dsl's rule in its description; no bench yet | — | still open (listed) |
| 3 ripple and impedance rows can pass without the extracted core | the core is not drawn; the rows are judged on the schematic and marked so; quiet and zin are to instantiate the extracted core once it exists | — | not built yet (listed) |
| 4 source resistance reduces the gain | R_fb (11 MΩ) in series with CHfb makes the feedback charge arrive with the input's time constant, so the integrated divider error cancels, Cfb and Cin unchanged | hand runs at tt, voff = 0: 39.60 dB without R_fb, 40.18 dB with it; gain rows at tt: 40.15–40.31 dB | fixed (tt); corners open |
| 5 DSL buffer budgeted for the average current | buffers carry 2 µA (sources and sinks it) with about 0.05 MΩ output resistance; R_hp re-centred | project row gate_spike: 5.3–5.4 mV at tt (14 mV with 0.7 µA and R_hp 1.1 MΩ) | fixed at tt; corners listed (dsl_buffer_edge) |
