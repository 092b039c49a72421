# Attempts at the row ripple (and settle_ripple): 10 kHz component of OUT at most 5 mV

Figures from the schematic; hand runs are runs of the chain deck with the sequencer replaced by
PWL sources of the same timing (scratch decks, not committed).

1. First RRL (hand run, tt, voff = 0): ripple 370 mV after the reset, decaying over 2 ms, and the
   RRL servoed the signal (gain 33-37.6 dB). Causes in doc/failures.md 3 (the integrating MOS
   capacitor wired by its drain; the reference dragged during RST).
2. RRL with the capacitor's gate on INT and a stiff reference (hand run, tt, voff = 0):
   ripple 0.12 mV over the window, gain 40.18 dB. With the DSL in and voff = ±50 mV
   (`signoff sim ... chain --corner tt`): settle_ripple 1.0-3.3 mV (met at tt). quiet at tt with two
   mismatch samples (`signoff sim ... quiet --corner tt --samples 2`): 13-31 mV, the RRL still
   recovering from the wake-up within the 1 ms window. ff_hot: 160-550 mV (the gates carry about
   1 mV of DC there; see function.md).
3. New RRL (self-cascoded integrator, gain about 3000, PMOS Gm3, settled reference), `.ci/run` on a
   clean clone of commit 0759de2, five samples: at most about 1.3 mV at tt and ff_hot; 11.7 mV at
   ss_cold, where the DSL slews too slowly and OUT carries up to 0.8 V of DC, compressing the RRL's
   integrator (helper's quiet runs: 7.9-369 mV at ss_cold). Not yet attempted: a sense capacitor
   ahead of CHsns, a faster DSL slew at ss_cold.
