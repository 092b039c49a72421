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
3. The RRL's copies of NBIAS from stacks of the bias unit, the mirror's gate preset during RST and
   the integrator's tail off during RST (commits 80357f8, 2a8be9a, 137466e; design-review R34,
   doc/failures.md 25 and 26). `signoff sim benches/crossings.toml quiet --corner C --samples 2 --at
   voff=0.05 -j 2` (core extracted, other blocks schematic), at commit 8141c14 and at 2a8be9a for seven
   corners; ff_hot and ss 1.98 V 85 C again at 137466e. The RRL is counted as settled from the first
   chopper period after which OUT's 10 kHz component stays at or below 5 mV (`benches/blocks/rrl_decay.py`);
   FAST falls 1525 us after PD's release.

   | corner | settled (us), 8141c14 | at 2a8be9a | 10 kHz at FAST's fall (mV), 8141c14 | at 2a8be9a |
   |---|---|---|---|---|
   | tt | 1325, 1026 | 1226, 1226 | 0.8, 1.0 | 2.0, 4.8 |
   | ss_cold | 2426, never | 1926, 2626 | 155, 69 | 110, 44 |
   | ff_hot | 1026, 826 | 1126, 1126 | 2.2, 0.5 | 2.4, 2.2 |
   | ss 1.62 V 85 C | 1526, 1726 | 1426, 1626 | 16.9, 20.3 | 3.3, 2.0 |
   | ss 1.98 V 85 C | 1825, 2226 | 1226, 1325 | 5.4, 39.6 | 2.0, 2.7 |
   | ff 1.98 V -40 C | 2026, never | 1126, 2326 | 22.1, 97.3 | 1.1, 30.0 |
   | ff 1.62 V -40 C | 1526, never | 1426, never | 21.6, 132 | 2.3, 84.7 |

   The RRL now settles before FAST falls in nine of fourteen runs (four before). Each change moves the
   mismatch draws of the devices after it in the netlist (the rest of the RRL and the DSL), so one
   sample number is the same draw of Gm1 and of the core but not of the DSL. The row itself still reads
   0 us everywhere, before and after, because it counts OUT's DC as well, and the DSL leaves 10-240 mV
   of DC through FAST in every run (quiet's vos 54-2393 uV). What is left of the RRL's own part:
   - ss_cold sample 1: the integrator slews. OUT sits on the rail until about 0.8 ms after PD's
     release (the DSL's FAST slewing), so the RRL first sees the whole ripple (462 mV) then, and its
     4.2 nA tail on 20 pF moves INT at 0.21 V/ms, which takes the ripple down at about 0.6 V/ms.
   - ss_cold sample 2, ff -40 C sample 2 at both supplies: OUT carries 136-240 mV of DC. CHsns turns
     it into a square wave at the integrator's inputs that switches the weak-inversion pair from one
     side to the other every half period, so its mean gm falls about as sech^2(V_dc/(2 n Ut)), some
     20-50 times at -40 C, and the ripple decays with 1.0-1.3 ms. A sense capacitor ahead of CHsns
     (allowed by design-review R21) would keep that DC off the pair; it is not built.
   - At 2a8be9a the IR reset level settled late in one sample each at ss 1.98 V 85 C and ff_hot
     (rst_after_bias 41.75 and 42.25 us against 50): with IA no longer tied to IR, the pair's steering
     during the wake-up ran through the INT-IR gate into IR. Commit 137466e turns the tail off during
     RST: 125.75-167.75 us in the same four runs, ripple 0.36-2.58 mV.
