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
4. DSL redesign with a degenerated booster (this session; `signoff sim signoff/commuta.toml quiet
   --corner ss_cold --at voff=0.05 --samples 2 -j 1`, schematic with the drawn cells extracted). With
   the booster fed from OUT directly (commit bbc9761): 172-229 mV, the low side's booster tail in
   triode with OUT railed, so the DSL had not settled. With the booster's input divided toward VDD:
   5.65-5.96 mV (vos 886-1058 uV). In these two samples OUT holds +88 and -101 mV through FAST, a
   mismatch offset of the DSL's FAST path (doc/blocks/dsl.md), which the RRL then carries. Cutting the
   FAST CM loop's copies to 6 nA gave 5.66-5.92 mV and a creeping common mode at ff_hot; not kept.
   At tt with the first of these cells: 0.84-1.84 mV.
   The cell that ships, the same command at tt and ff_hot: 0.37-0.98 mV and 0.48-0.61 mV.
5. Chopper drive kept off one side of the extracted core (doc/failures.md 21). With the whole core
   extracted (commit 6c38ecc) P1 and P1R coupled 6.5-21 fF into the N side's HPZ, O1N, TINN and TFBN
   and under 1 fF into the P side's nets. Commit 3543761 reorders the channel's tracks and each
   part's drops. `signoff sim signoff/commuta.toml quiet --corner ss_cold --at voff=0.05 --samples 0
   -j 1` (extracted): ripple 0.58 mV (9.7 mV before), vos 14 uV, fast_margin 125 us. The same run
   with `--samples 2`: 6.08 and 52.2 mV (vos 960 and 1102 uV). In the second sample the 10 kHz
   component at OUT falls from 145 mV at 0.6 ms to 47 mV at 3 ms, with a time constant of about
   2.5 ms (the RRL's own step is 0.18-0.28 ms). In the first it falls to 1.6 mV by the window's end.
   A scratch copy of the second sample's run with more nodes written out showed the cause
   (doc/failures.md 22). OUT's common mode sits at 0.12 V from the wake-up on, because CMFB1 holds
   O1P/O1N 58 mV above VREF1 in that draw and Gm2's NMOS then take more than its loads can give. Gm2
   has little gain there, so the loops that remove the ripple are slow. The glitch is not the cause.
   Not yet tried: a CMFB1 with a smaller error under mismatch, or a Gm2 that tolerates it. The same quiet command with
   `--samples 2` at tt: 0.16-1.29 mV; at ff_hot: 0.36-1.27 mV.
6. The sink replica's feed four times larger (not kept). By hand estimate the mismatch of XMSF, the
   single 7.4 um^2 PMOS finger that feeds the fold sinks' replica from PB, moves all 12.8 uA of sink
   current by about 3 % at 1 sigma, and CMFB1's degenerated pairs need about 0.25 V of Gm1's output
   common mode per uA to take it up: the 58 mV of doc/failures.md 22. Tried in a copy of commit
   ae09f24: XMSF with four fingers (2.1 uA), the replica at 1/3 (XMSR four fingers, XRSR1-3 l=174),
   the layout table changed alike (`signoff run signoff/core.toml`: SIGNOFF PASS).
   `signoff sim signoff/commuta.toml quiet --corner ss_cold --at voff=0.05 --samples 2 -j 2`
   (extracted core): ripple 6.30 and 13.1 mV (6.08 and 52.2 mV before), so the feed is a large part
   of sample 2's error but not all of it. Sample 1's RRL reset level settled 67 us later
   (rst_margin 43.75 us against the project row's 50), which was not explained, and the supply current
   rises by 1.6 uA. Not kept. Left to try: CMFB1's degeneration cut with its margin re-checked at
   ff_hot, and the common-mode range of Gm2's loads at ss_cold.
7. One common-mode loop (doc/failures.md 24, commits d2de10b to 9d49e87): Gm2 on fixed loads, OUT
   sensed in gm2 and acting on Gm1's NCM through a fast path and an integrator, the fold sinks fed
   from four tail fingers, CMFB1 removed. `signoff sim signoff/commuta.toml quiet --corner ss_cold
   --samples 5 --at voff=0.05 -j 2` at commit 9d49e87 (extracted core): 1.92, 16.3, 0.87, 4.85 and
   1.50 mV (6.15, 52.3, 33.7, 1.79 and 2.76 mV at 8141c14, other draws since the netlist order
   changed). OUT's common mode is within 23 mV of VDD/2 and Gm2 carries 2.7-3.2 µA a side in every
   sample. Sample 2 still misses: its 10 kHz component decays with a time constant of about 0.7 ms
   through the window, with 150 mV of DC left at OUT by the DSL; sample 4 (114 mV of DC) decays
   alike. Left to the RRL's rate after FAST falls (design-review R34).
8. The RRL over temperature merged (commit 6f6ebc5: the RRL's tails from series stacks of the bias
   unit, the mirror preset during RST; doc/failures.md 25, 26). `signoff sim signoff/commuta.toml
   quiet --corner ss_cold --samples 5 --at voff=0.05 -j 2` and the same at voff=-0.05 (extracted
   core; sample 5 of both runs was lost with the machine that ran them):

   | sample | +50 mV: ripple (mV) | rise / fall (mV·µs) | vos (µV) | -50 mV: ripple (mV) | rise / fall (mV·µs) | vos (µV) |
   |---|---|---|---|---|---|---|
   | 1 | 1.26 | 908 / 841 | 206 | 1.32 | -672 / -743 | 97 |
   | 2 | 2.15 | 1051 / 932 | 268 | 2.24 | -690 / -600 | 231 |
   | 3 | 0.77 | 698 / 675 | 214 | 0.51 | -1078 / -1055 | 699 |
   | 4 | **8.73** | 361 / 632 | 1092 | 2.20 | -1251 / -1117 | 1162 |

   Sample 2, 16.3 mV in attempt 7, now reads 2.15 mV. Sample 4 at +50 mV misses with about 109 mV
   of DSL DC on OUT, so its RRL is compressed as in attempt 7 (doc/failures.md 27 for the cause),
   and its two edges differ by 272 mV·µs (2ΔA/T = 5.4 mV in quadrature with the square wave,
   which the RRL does not see). out_glitch_mv reads 143-171 mV and fast_margin_us 0 in every sample.
