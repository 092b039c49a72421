# Attempts at the row model_wake: the model's wake-up time within 20 % of the transistors'

The bench is `signoff sim signoff/commuta.toml model --corner C -j 1` (block simulations, the model,
and the chain bench's circuit with voff = 50 mV and the tone at 0 degrees, core extracted). The row
is met at tt and ff_hot (3.08 % at both: model 1.575 ms, transistors 1.625 ms; commits 510cf0d and
1076a07). At ss_cold the transistors' wake-up time is not decided, so the bench fails there.

1. Windows of 2.5 ms (half a tone period), constant fitted, tt, a hand run from the working tree
   just before commit 510cf0d: the transistors read 0.42 % from 1.725 ms but 1.13 % in the
   last window, from OUT's drift of 0.68 mV/ms (the DC that FAST leaves decaying with the 0.5 Hz
   corner, and the default gmin's leakage of the DSL's integrating nodes, pending gmin). Undecided.
   In the run before it (commit f6fb65c) the model itself read 4.56 % at the end: it let the tone's
   slope between half periods reach the RRL as a DC. The model now holds the baseband through each
   clock period and moves Gm3's correction once a period (doc/model.md).
2. Windows of 1 ms, constant fitted (the bench as committed), ss_cold, commit 510cf0d: the
   transistors' track_ac is 0.49-0.95 % from 1.725 ms to 5.5 ms after PD release and 1.2-1.42 % in
   the last windows (from 5.9 ms). OUT's ripple there moves from -7.2 to +4.2 mV within 2 ms (the RRL
   not converged at ss_cold, pending rrl_ss_cold), and the one-period mean of a ripple that moves
   leaves about 0.4 mV. The model reads 1.575 ms at ss_cold.
3. The same ss_cold run with windows of 2.5 ms (post-processing only): 1.17 % in the last window,
   undecided. With a ramp fitted beside the gain and the constant (as chain fits G), 2.5 ms windows:
   at most 0.87 % from 1.725 ms to the run's end, so the transistors' wake-up time would read
   1.625 ms (3.08 % from the model). This departs from track_ac's definition (a constant only),
   so the bench does not use it.

The row stays pending at ss_cold. What moves it is the RRL's convergence at ss_cold, not the model.

After the core's glitch fix (doc/failures.md 21), `signoff sim signoff/commuta.toml model --corner ss_cold
-j 1` at commit 6d2b627 (core extracted, 724 s): still not decided. track_ac reads at most 0.55 % in
the 1 ms windows that start from 1.78 to 5.6 ms after PD release, then 0.95-1.10 % in those that start
from 5.62 to 5.77 ms, where OUT's residual wanders by about 0.4 mV. The model gives 1.575 ms.

In the `.ci/run` of commit 2af9cce (after the bench's path fix, doc/failures.md 23): 3.08 % at tt
(model 1.575 ms, transistors 1.625 ms). At ss_cold and ff_hot the bench stops as not decided: track_ac
is at most 0.55 % (ss_cold) and 0.45 % (ff_hot) in the windows that start from 1.625 to 5.5 ms after PD
release, then reaches 1.10 % and 1.02 % in windows that start after 5.6 ms (read from the runs'
model_tran.txt with model.track).
