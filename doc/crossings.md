# Crossings of the specification's ranges

The short whole-circuit benches run once, outside CI, at the corners that the locked ones do not
cross: slow and cold (ss_cold itself), fast and hot at low supply (ff_hot_lowv: ff, 1.62 V, 85 C),
passives against transistors (ss_passlow: ss transistors, 1.62 V, -40 C, low resistors and
capacitors; ff_passhigh: ff, 1.98 V, 85 C, high resistors and capacitors), and, for the RRL's speed
over temperature (design-review R34), slow and hot and fast and cold at both supplies (ss_hot_lowv,
ss_hot_highv: ss, 85 C, 1.62 and 1.98 V, high resistors and capacitors as at ss_cold; ff_cold_lowv,
ff_cold_highv: ff, -40 C, 1.62 and 1.98 V, low resistors and capacitors as at ff_hot). The slow
transistors are paired with the high passives because that pairing gives the RRL's slowest rate
when its currents depend on a resistor. The corners are in benches/crossings.toml, which includes the
project's configuration, so the core is simulated from its extraction and the other blocks from their
schematics. `make crossings` runs quiet with two mismatch samples at +50 mV, then loop and pd, at all
eight crossings.

## The first four crossings, no mismatch

Run on commit 7d8e24e, before the R34 crossings were added:

    signoff sim benches/crossings.toml quiet --corner ss_cold,ff_hot_lowv,ss_passlow,ff_passhigh --samples 0 --at voff=0.05 -j 4
    signoff sim benches/crossings.toml loop pd dsl --corner ss_cold,ff_hot_lowv,ss_passlow,ff_passhigh -j 4

| corner | ripple (mV, max 5) | vos (uV) | rst_margin (us, min 50) | fast_margin (us, min 100) | pm_dm (deg) | pm_cmfb1 (deg) | pm_cmfb2 (deg) | ipd (uA, max 0.5) | dsl drift (uV) | dsl mode step (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | **9.75** | 9.4 | 101 | **0** | 65.4 | 77.8 | 92.9 | 0.199 | 6.12 | 0.003 |
| ff_hot_lowv | **5.31** | 11.0 | 160 | **0** | 67.5 | 59.9 | 80.3 | 0.014 | 0.29 | 0.086 |
| ss_passlow | **9.23** | 25.8 | 177 | **0** | 69.0 | 71.9 | 87.3 | 0.263 | 4.74 | 0.005 |
| ff_passhigh | 2.45 | 166.6 | 157 | 125 | 63.6 | 73.1 | 106.2 | 0.015 | 2.89 | 0.076 |

Every bias node starts from power-down at every crossing (bias_stuck = 0), and the loops keep at
least 59.9 deg. What misses is in bold:
- The ripple misses at the two cold crossings and just misses at ff_hot_lowv. This is the same
  miss as the ripple row at ss_cold (signoff/pending).
- fast_after_loops misses everywhere but ff_passhigh, as at the locked corners.
- The DSL's drift (a project row held at ff_hot only, 0.5 uV) reads 2.9-6.1 uV at the other
  crossings. Drift from leakage would be largest at ff_hot, so this is probably the settling that
  the drift figure sees at the slow corners. This is listed in signoff/pending (crossings_dsl_drift).

## The RRL's crossings, two mismatch samples

Quiet with two samples at +50 mV, before and after the RRL's changes for design-review R34:

    signoff sim benches/crossings.toml quiet --corner C --samples 2 --at voff=0.05 -j 2

The locked corners are run from the same file for comparison. "Settled" is the start, after PD's
release, of the first chopper period from which OUT's 10 kHz component stays at or below 5 mV, "at
FAST" that component in the period that ends when FAST falls (1525 us after PD's release), and tau the
decay fitted to it once it is below 30 mV (`benches/blocks/rrl_decay.py`; no figure where it falls to
its floor within a few periods). vos is quiet's input-referred offset (the stretch row's figure).
Every run has bias_stuck = 0, and fast_margin reads 0 us in every run, before and after, because the
DSL leaves more than 5 mV of DC on OUT through FAST (vos times the gain of 100).

Before, commit 8141c14 (the run folder's crossings.toml had these corners added, nothing else):

| corner | sample | ripple (mV, max 5) | vos (uV) | rst_margin (us, min 50) | fast_margin (us, min 100) | settled (us) | at FAST (mV) | tau (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.32 | 1151 | 151.75 | 0 | 1325 | 0.8 | 69 |
| tt | 2 | 0.13 | 113 | 135.75 | 0 | 1026 | 1.0 | 65 |
| ss_cold | 1 | 6.15 | 1104 | 115.25 | 0 | 2426 | 155.0 | 256 |
| ss_cold | 2 | 52.34 | 962 | 103.75 | 0 | - | 69.3 | - |
| ff_hot | 1 | 1.57 | 1238 | 165.75 | 0 | 1026 | 2.2 | 163 |
| ff_hot | 2 | 0.36 | 330 | 160.25 | 0 | 826 | 0.5 | - |
| ss_hot_lowv | 1 | 3.91 | 1105 | 148.25 | 0 | 1526 | 16.9 | - |
| ss_hot_lowv | 2 | 1.08 | 232 | 141.75 | 0 | 1726 | 20.3 | 171 |
| ss_hot_highv | 1 | 1.58 | 1395 | 148.25 | 0 | 1825 | 5.4 | - |
| ss_hot_highv | 2 | 3.46 | 441 | 145.25 | 0 | 2226 | 39.6 | 308 |
| ff_cold_highv | 1 | 3.40 | 1227 | 171.75 | 0 | 2026 | 22.1 | 256 |
| ff_cold_highv | 2 | 84.89 | 300 | 164.75 | 0 | - | 97.3 | - |
| ff_cold_lowv | 1 | 1.23 | 516 | 171.75 | 0 | 1526 | 21.6 | 39 |
| ff_cold_lowv | 2 | 114.04 | 276 | 166.75 | 0 | - | 132.4 | - |

After, commit 2a8be9a (the RRL's NBIAS copies from bias units, the mirror's gate preset during RST):

| corner | sample | ripple (mV, max 5) | vos (uV) | rst_margin (us, min 50) | fast_margin (us, min 100) | settled (us) | at FAST (mV) | tau (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.09 | 441 | 135.75 | 0 | 1226 | 2.0 | - |
| tt | 2 | 4.32 | 902 | 135.75 | 0 | 1226 | 4.8 | 119 |
| ss_cold | 1 | 0.83 | 588 | 115.75 | 0 | 1926 | 109.6 | 133 |
| ss_cold | 2 | 7.84 | 2393 | 110.25 | 0 | 2626 | 44.4 | 1032 |
| ff_hot | 1 | 0.46 | 138 | 42.25 | 0 | 1126 | 2.4 | 167 |
| ff_hot | 2 | 2.07 | 1011 | 138.75 | 0 | 1126 | 2.2 | 225 |
| ss_hot_lowv | 1 | 0.75 | 462 | 131.25 | 0 | 1426 | 3.3 | 113 |
| ss_hot_lowv | 2 | 1.39 | 980 | 132.75 | 0 | 1626 | 2.0 | - |
| ss_hot_highv | 1 | 0.96 | 54 | 41.75 | 0 | 1226 | 2.0 | 119 |
| ss_hot_highv | 2 | 2.61 | 1289 | 126.75 | 0 | 1325 | 2.7 | - |
| ff_cold_highv | 1 | 0.39 | 391 | 138.25 | 0 | 1126 | 1.1 | 24 |
| ff_cold_highv | 2 | 3.10 | 1355 | 175.75 | 0 | 2326 | 30.0 | 1256 |
| ff_cold_lowv | 1 | 0.76 | 402 | 143.75 | 0 | 1426 | 2.3 | - |
| ff_cold_lowv | 2 | 38.75 | 1503 | 177.75 | 0 | - | 84.7 | - |

After, commit 137466e (the integrator's tail also off during RST), where 2a8be9a missed rst_margin:

| corner | sample | ripple (mV, max 5) | vos (uV) | rst_margin (us, min 50) | fast_margin (us, min 100) | settled (us) | at FAST (mV) | tau (us) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 0.38 | 70 | 167.75 | 0 | 925 | 0.4 | - |
| ff_hot | 2 | 0.36 | 322 | 166.25 | 0 | 826 | 0.5 | 54 |
| ss_hot_highv | 1 | 0.83 | 93 | 127.75 | 0 | 1226 | 0.2 | 137 |
| ss_hot_highv | 2 | 2.58 | 290 | 125.75 | 0 | 1825 | 13.7 | 241 |

loop and pd at the R34 crossings, commit 2a8be9a (`signoff sim benches/crossings.toml loop pd
--corner ss_hot_lowv,ss_hot_highv,ff_cold_highv,ff_cold_lowv -j 2`); the tail switch of 137466e is
closed in both benches:

| corner | pm_dm (deg, min 45) | ugf (kHz) | pm_cm (deg, min 45) | pm_cmfb2 (deg) | ipd (uA, max 0.5) |
|---|---|---|---|---|---|
| ss_hot_lowv | 64.4 | 28.0 | 67.9 | 88.2 | 0.0051 |
| ss_hot_highv | 63.9 | 28.6 | 71.2 | 99.6 | 0.0055 |
| ff_cold_highv | 66.0 | 41.8 | 60.1 | 72.3 | 0.0011 |
| ff_cold_lowv | 66.9 | 40.1 | 72.0 | 86.1 | 0.0008 |

What misses:
- ripple: ff 1.62 V -40 C sample 2 (38.7 mV) and ss_cold sample 2 (7.8 mV). OUT carries 151 and
  240 mV of DC there, which CHsns turns into a square wave that switches the RRL integrator's
  weak-inversion pair every half period and slows its decay to 1-1.3 ms (doc/attempts/fast_after_loops.md,
  attempt 3). Before the change these two read 114 and 52.3 mV, and ff 1.98 V -40 C sample 2 read
  84.9 mV (3.1 mV after).
- fast_after_loops: 0 us everywhere, from OUT's DC (the DSL), and at ss_cold also from the RRL's
  slewing after OUT leaves the rail (110 mV of 10 kHz left at FAST's fall in sample 1).
- offset_stretch (10 uV): 54-2393 uV, as at the locked corners.

## CHin boosted and the RRL's sense capacitors, two mismatch samples

Commit 74d4494 (CHin's bootstrapped quad with its drive tier symmetric, the RRL's sense capacitors),
`make crossings` (the quiet part, which stops make because rows miss) and then
`signoff sim benches/crossings.toml loop pd --corner <the eight> -j 2 --out build/crossings/loop_pd`.
Extracted core, other blocks from their schematics. Every run has bias_stuck = 0 and fast_margin 0 us.

| corner | sample | ripple (mV, max 5) | vos (uV) | rst_margin (us, min 50) | edges +50 mV (mV·µs) | pm_dm (deg, min 45) | ugf (kHz) | pm_cm (deg, min 45) | ipd (uA, max 0.5) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 / 2 | 0.40 / 1.38 | 4 / 2815 | 121 / 136 | 334-502 | **38.6** | 69.7 | 74.2 | 0.0008 |
| ff_hot_lowv | 1 / 2 | 0.91 / 0.25 | 151 / 1937 | 179 / 181 | 831-944 | 70.4 | 35.1 | 64.1 | 0.0142 |
| ss_passlow | 1 / 2 | 1.40 / 0.59 | 191 / 1941 | 190 / 193 | 1888-2017 | **43.8** | 81.7 | 70.2 | 0.0008 |
| ff_passhigh | 1 / 2 | 1.86 / 1.08 | 150 / 2778 | 111 / 116 | 2019-2239 | 65.4 | 28.9 | 73.0 | 0.0154 |
| ss_hot_lowv | 1 / 2 | 1.59 / 0.82 | 177 / 2342 | 139 / 142 | 1095-1279 | 71.0 | 29.3 | 69.4 | 0.0055 |
| ss_hot_highv | 1 / 2 | 1.07 / 0.61 | 196 / 2346 | 134 / 139 | 1105-1262 | 66.7 | 29.1 | 71.8 | 0.0059 |
| ff_cold_highv | 1 / 2 | 1.37 / 0.73 | 144 / 2295 | 197 / 183 | 1398-1554 | 71.0 | 43.4 | 67.3 | 0.0011 |
| ff_cold_lowv | 1 / 2 | 1.12 / 0.58 | 159 / 2288 | 184 / 187 | 1431-1565 | 60.2 | 74.9 | 71.2 | 0.0008 |

The edges are the magnitudes of glitch_rise_mvus and glitch_fall_mvus over both samples.
What misses:
- ripple: met at every crossing (0.25-1.86 mV), where 2a8be9a read up to 38.7 mV at ff 1.62 V -40 C.
- pm_dm at ss_cold and ss_passlow: a defect of the loop bench, mended at commit 762b605 (doc/failures.md
  35). It held the choppers still, and CHin's bootstrapped lines need clock edges, so in its
  operating point they sat at about 0 V and CHin was open where its pfets are off too (the cold,
  slow crossings); the crossover then moved from about 29 to 70-82 kHz. The rerun with the lines
  held is in the table below.
- each edge's glitch area: above the 600 mV·µs of glitch_rise and glitch_fall at every crossing but
  ss_cold, up to 2239 mV·µs where R_hp is at its low corner (ff_passhigh, doc/failures.md 33).
- fast_after_loops: 0 us everywhere (the DSL's DC).

### The loop with CHin's lines held (commit 762b605)

`signoff sim benches/crossings.toml loop --corner <the eight> -j 3`, extracted core, the loop bench
holding CHin's two high lines of the held phase at their in-phase level (doc/failures.md 35).

| corner | pm_dm (deg, min 45) | ugf (kHz) | pm_cm (deg, min 45) | ugf_cm (kHz) |
|---|---|---|---|---|
| ss_cold | 65.0 | 33.0 | 75.3 | 52.2 |
| ff_hot_lowv | 68.6 | 34.8 | 64.1 | 83.0 |
| ss_passlow | 68.6 | 40.7 | 70.9 | 81.6 |
| ff_passhigh | 64.5 | 28.8 | 73.0 | 55.0 |
| ss_hot_lowv | 65.4 | 28.3 | 69.5 | 53.9 |
| ss_hot_highv | 65.0 | 28.9 | 71.8 | 56.8 |
| ff_cold_highv | 67.3 | 42.3 | 67.4 | 88.4 |
| ff_cold_lowv | 68.2 | 40.5 | 71.8 | 80.8 |
