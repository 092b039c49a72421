# Attempts at the project row dsl_mode_step: at most 1 mV at OUT across the FAST-to-slow switch

1. First cut's integrator (commit 9988c50): 1.35 mV (dump gates and tail units switched on the
   integrating nodes' paths).
2. Redesign, FAST branches switched make-before-break through T-switches (commit f3e6173 and its
   successors), `signoff sim signoff/commuta.toml dsl --corner ff_hot -j 1`: 0.087 mV with the first
   booster, 0.087 mV with the degenerated booster (commit bbc9761) and 0.078 mV with its input divided
   toward VDD (the cell that ships).

In the whole circuit the switch also freezes the FAST integrator's 10 kHz triangle (about +-0.5 mV of
XP-XN from OUT's ripple and edge glitches), about 5 mV at OUT at tt, +50 mV (chain probe), which the
dsl bench does not see.
