# Attempts at the row noise: at most 1.0 uVrms over 0.5-100 Hz, source included

1. First cut, measured only (`signoff sim signoff/commuta.toml noise --corner tt`, .noise estimate
   folded by benches/noise.py): 1.56 uVrms at tt (vn_gm1 1.01, vn_dsl 1.06, vn_src 0.57); Gm1-frame
   white level 89 nV/rtHz, dominated by the fold sinks (W=12 L=4 at 6 uA: gm about 60 uS each) and
   the DSL buffers' flicker noise. No design change aimed at this row yet.
2. This session (`.ci/run` on a clean clone of commit 0759de2, noise bench with each device in its
   frame): Gm1 with long degenerated fold sinks (vn_gm1 0.29 / 0.23 / 0.34 uVrms at tt / ss_cold /
   ff_hot) and the DSL with large buffers: 0.64-0.81 uVrms at tt and ss_cold, 1.85 at ff_hot, where
   the first-cut DSL integrator's splitters and booster outputs dominate (vn_dsl 1.71).
3. The DSL redesign (commit f3e6173) gave 0.81 / 0.74 / 0.91 uVrms with the other helpers' blocks
   (hand runs), but its whole-circuit settling failed (doc/failures.md 13), so it is not shipped.
4. The redesign with a degenerated booster (this session, `signoff sim signoff/commuta.toml noise
   --corner ff_hot -j 1`, commit 4245056 with the new cell): 0.907 uVrms (vn_gm1 0.339, vn_dsl 0.544,
   vn_src 0.627, vn_rrl 0.118) with the booster fed from OUT directly, and 0.907 (vn_dsl 0.544) with
   its input divider to VDD, which ships. Met at ff_hot; tt and ss_cold were not rerun on this cell.
