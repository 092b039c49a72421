# Crossings of the specification's ranges

The short whole-circuit benches run once, outside CI, at the corners that the locked ones do not
cross: slow and cold (ss_cold itself), fast and hot at low supply (ff_hot_lowv: ff, 1.62 V, 85 C),
and passives against transistors (ss_passlow: ss transistors, 1.62 V, -40 C, low resistors and
capacitors; ff_passhigh: ff, 1.98 V, 85 C, high resistors and capacitors). The corners are in
benches/crossings.toml, which includes the project's configuration, so the core is simulated from its
extraction and the other blocks from their schematics. There are no mismatch samples here.

Run on commit 7d8e24e (`make crossings` does the same with all cores):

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
