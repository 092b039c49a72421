# Attempts at the CI time (about 30 minutes on 8 cores)

The sign-off of commit 8ea5d8d took 2347 s, the whole `.ci/run` about 40 minutes. With the core
extracted, a chain run takes 5-8 minutes, a quiet run 2-3 and a zin run 10-15; the locked rows ask
for 12 chain runs (settle: three corners, two offsets, two phases), 15 quiet runs (five samples at
three corners) and three zin runs.

1. A coarser largest time step (hand runs in a copy of commit 6c38ecc with the core extracted, one
   ngspice thread each, two at a time, the other cores lightly loaded). The simulator still places a
   point at every clock edge, so only the flat parts of the waveform get fewer points.

   | run | largest step | wall time | figures |
   |---|---|---|---|
   | `signoff sim signoff/commuta.toml chain --corner tt --at voff=0.05 --at sig_deg=0 -j 1` | 0.5 us (as committed) | 503 s | gain 40.065 dB, ripple 6.234 mV, gate_spike 11.025 mV, out_glitch 288.9 mV |
   | the same | 2 us | 406 s | gain 40.069 dB, ripple 6.179 mV, gate_spike 10.932 mV, out_glitch 289.1 mV |
   | `signoff sim signoff/commuta.toml zin --corner ss_cold -j 1` | 1 us (as committed) | 876 s | 4.0476 MOhm |
   | the same | 2 us | 779 s | 4.0522 MOhm |

   The saving is 19 % on chain and 11 % on zin, about 6 minutes of the sign-off, which does not bring
   CI to 30 minutes. The coarser step also lowers the ripple of a missed row by 0.9 % and raises the
   tightest met row (zin) by 0.1 %, so it was not adopted.
