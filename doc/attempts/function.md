# Attempts at the row function (and gain): 40 dB ±0.5 at every corner

All figures from the schematic, `signoff sim signoff/commuta.toml chain --corner C` (or the whole
`signoff run`), at the commit named.

1. First whole circuit (commit 35f0927, `signoff run`): tt 40.30 dB (met); ss_cold 22.4 dB;
   ff_hot 43.6 dB (+50 mV) and 36.1 dB (-50 mV). ss_cold had first failed to simulate at all
   (doc/failures.md 8).
2. Gm1's gate level VCMI from 0.45-0.54 V (weak-inversion nfet diode) to 0.2 V (poly resistor), so the
   pfet pair's tail keeps about 0.3 V at ss_cold (a static operating point at ss_cold had shown the
   tail at 33 mV and O1P/O1N at 0.1 V); the DSL buffers' tail from 0.7 to 2 uA; R_hp 1.1 to 0.95 MOhm
   (commit 0dc3bfe): ss_cold 39.56-40.90 dB (3 of 4 runs
   inside; the DC left by FAST, 135-167 mV, wanders through the window and biases the fit);
   ff_hot 36.2-43.5 dB: the gates carry a DC of 0.8-1.3 mV (gate_dc_mv) at ff_hot and the ripple is
   160-550 mV, so the RRL is out of its range there; the cause of the gate DC is not found yet.
