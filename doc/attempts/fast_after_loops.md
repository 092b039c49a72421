# Attempts at the row fast_after_loops: OUT's DC and 10 kHz component within 5 mV for one chopper period before FAST falls

The row is the project's own (signoff/commuta.toml), read by meas.wake from the quiet bench. In the
`.ci/run` of commit 8ea5d8d it read 0 us at tt, ss_cold and ff_hot under mismatch (125 us at best).

1. FAST held longer, n_fast = 19 against 15 (the longest that still ends before the window's first
   period: FAST falls at 2.025 ms, the window opens at 2.1 ms). Hand runs of `signoff sim
   signoff/commuta.toml quiet --corner C --at voff=0.05 --samples 0 -j 1` with the core extracted, in
   copies of commit 44c8296 plus the DSL's power-down switch (commit 11aeaef), the straps changed in
   the copy's benches/bench_fixture.inc only. No mismatch.

   | corner | n_fast | loops_settle_us | fast_margin_us | ripple_mvpk |
   |---|---|---|---|---|
   | tt | 15 | 1300 | 225 | 4.45 |
   | tt | 19 | 1300 | 625 | 4.44 |
   | ss_cold | 19 | 1925 (FAST's fall) | 0 | 9.83 |
   | ff_hot | 19 | 900 | 1025 | 3.84 |

   At tt and ff_hot the loops settle during FAST and the row holds with n_fast = 15 already, without
   mismatch. At ss_cold OUT's 10 kHz component never falls under 5 mV, in FAST or after it (the ripple
   row reads 9.7-9.8 mV there), so no n_fast meets the row at ss_cold: its miss is the RRL's
   convergence at ss_cold (pending rrl_ss_cold, review F6), not the sequencer's timing. n_fast = 15
   is kept.
