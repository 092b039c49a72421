# Attempts at the row settle_ripple: 10 kHz component of OUT in the wake-up runs at most 5 mV

The row reads chain.ripple_mvpk at every corner, at voff = +-50 mV and sig_deg = 0 and 90. Figures
are from `signoff sim signoff/commuta.toml chain --corner C --at voff=V --at sig_deg=D -j 1`, with
the whole core extracted unless marked otherwise.

1. Core schematic (`.ci/run` of commit 0759de2): at most 1.94 mV at every corner.
2. Whole core extracted (`.ci/run` of commit 8ea5d8d): 13.5 mV at ss_cold (4.1 mV least). At tt,
   +50 mV, sig_deg 0, commit 6c38ecc: 6.23 mV, gate_spike 11.0 mV, out_glitch 289 mV. The two chopper
   edges of a period left unequal glitches at OUT (230 and 280 mV).
3. Chopper drive kept off one side (commit 3543761, doc/failures.md 21). A scratch copy of
   attempt 2's tt run, with the four unmatched couplings from P1 and P1R set to the P side's values,
   read 0.92 mV first. Then the layout was changed:

   | corner | voff | sig_deg | ripple_mvpk | gate_spike_mv | out_glitch_mv |
   |---|---|---|---|---|---|
   | tt | +0.05 | 0 | 0.32 | 5.51 | 224 |
   | ss_cold | +0.05 | 0 | 1.59 | 5.11 | 160 |
   | ss_cold | -0.05 | 90 | 0.43 | 3.74 | 144 |
   | ff_hot | +0.05 | 0 | 0.45 | 4.71 | 113 |

   Not run yet: the other conditions at each corner (the whole row runs in `.ci/run`).
