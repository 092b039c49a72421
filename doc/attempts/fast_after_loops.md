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
2. The RRL's integrator tail from a PTAT reference inside the cell (design-review R34; commit
   9d20e68, not kept). A self-biased weak-inversion pair (W=32 against W=4, L=4) with 1.35 MOhm of
   high_po between the sources, I = Ut ln 8 / R, about 51 nA at tt, with a start-up that NBIAS drives,
   copied into the integrator's W/L = 20 diode. `rrl_dc_C.sp`: tail 3.4 nA at ss_cold, 5.0 at tt, 7.0
   at ff_hot, 5.1-5.4 at ss 85 C, 4.5-4.8 at ff -40 C, so the integrator's gm/T was flat over
   temperature at each process but followed the poly's corner (res high with ss, low with ff).
   `signoff sim benches/crossings.toml model_blocks --corner ss_cold,ss_hot_highv,ff_cold_highv,ff_hot,tt
   -j 1` (schematic with the core extracted), the model's loop time 1/(k_rrl rx gm3): 102 us at ss_cold,
   83 at ss 1.98 V 85 C, 71 at tt, 63 at ff 1.98 V -40 C, 54.5 at ff_hot, a spread of 1.87. At commit
   8141c14 the same figure read 118, 117, 87, 63 and 72 us, also 1.87, but by process only: ss_cold and
   ss 85 C were equal. The loop's rate goes as gm_int gm3 rx, and rx = (Ctot/Cfb)/gm1 rises with
   temperature (2.40 MOhm at ss_cold, 2.74 at ss 1.98 V 85 C) because Gm1's pair is in weak inversion
   on a constant current. An integrator whose gm holds over temperature therefore speeds the loop up
   when hot, and the resistor adds its +-14 % corner spread. Replaced by attempt 3.
