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
8. CHin boosted (design-review R33, R36; doc/failures.md 27-30; this helper's clone h_chin). Edge
   areas from scripts/edge_areas.py on the runs' quiet.txt (rise, fall, mV·µs); every run below is
   `signoff sim signoff/commuta.toml quiet ... -j 1` with the core extracted.
   Before, commit 8141c14: tt +50 mV (`--samples 0`) 1255 and 1199, ripple 0.68 mV; tt −50 mV −1219
   and −1244, 0.42 mV; ss_cold −50 mV (`--samples 0`) −774 and −775, 0.28 mV; ss_cold +50 mV with
   `--samples 5`: ripple 6.15, 52.3, 33.7, 1.79 and 2.76 mV (edges 1171/1224, 543/1080, 360/944,
   817/877, 748/652). The glitch followed the offset (about ±1230 mV·µs at ±50 mV at tt) and
   the charge of Chp reached the gates 140-170 ns after Cin's at tt, 70-120 ns after at ss_cold
   (scratch copies of the run decks with the top plates written out).
   After: chop_in (σ(ΔRon) 16 Ω in the block bench against 3.45 kΩ), CHdsl on CHin's phases and
   R_hp 885 um (commit c4e5c89): at tt the edges no longer follow the offset (copies of the run deck
   at +50, 0 and −50 mV: 99/−382, 89/−376, 73/−372), but they differ by about 400 mV·µs at every
   offset, which the schematic core does not show (−639/−660, ripple 0.4 mV): doc/failures.md 30.
   tt +50 mV: 22 and −402, ripple 9.8 mV. ss_cold +50 mV `--samples 0`: 659 and 295.
   ss_cold +50 mV `--samples 5`: ripple 11.7, 7.78, 8.41, 37.3 and 22.8 mV (edges 506/1, 495/159,
   685/292, 793/798, 999/700; square wave between the halves −12.9, −6.9, −3.6, +58.8 and +32.6 mV).
   The samples draw other devices than at commit 8141c14, since chop_in adds devices ahead of them
   in the netlist, so sample n is not the same draw before and after. The ripple row is missed at
   every sample; the cause in samples 1-3 is the edge difference of doc/failures.md 30, and samples
   4 and 5 carry large square waves whose source (Gm1's common mode or offset under mismatch, the
   RRL) was not looked into here.
9. CHin's drive tier drawn symmetric between the phases (doc/failures.md 30, commit cb49d21; helper
   clone h_chin2). Every run is `signoff sim signoff/commuta.toml quiet ...` with the core extracted;
   edges are glitch_rise_signed_mvus / glitch_fall_signed_mvus from post.log (mV·µs), the step between
   the halves from scripts/edge_areas.py.
   tt +50 mV (`--corner tt --samples 0 --at voff=0.05 -j 1`): edges −287/−325, step −0.75 mV, ripple
   0.83 mV, out_glitch 56 mV. The same command at commit c90892a: 22/−379, step −7.5 mV, ripple 9.41 mV.
   tt −50 mV (`--at voff=-0.05`): −290/−305, step 0.85 mV, ripple 0.65 mV, out_glitch 142 mV.
   ss_cold (`--corner ss_cold --samples 5 --at voff=0.05,-0.05 -j 2`):

   | voff (V) | sample | ripple (mV) | edges | difference | step (mV) | vos (µV) | out_glitch (mV) |
   |---|---|---|---|---|---|---|---|
   | +0.05 | 1 | 0.69 | 176 / 171 | 5 | −1.05 | 295 | 91 |
   | +0.05 | 2 | 105.4 | 304 / 1473 | 1169 | 167.2 | 2309 | 142 |
   | +0.05 | 3 | 1.99 | 653 / 747 | 93 | −0.47 | 812 | 72 |
   | +0.05 | 4 | 0.52 | 93 / 111 | 19 | −0.17 | 351 | 83 |
   | +0.05 | 5 | 0.60 | 374 / 342 | 32 | −0.80 | 37 | 75 |
   | −0.05 | 1 | 0.45 | −1143 / −1145 | 2 | 0.74 | 306 | 214 |
   | −0.05 | 2 | 8.90 | −797 / −590 | 207 | 16.6 | 1019 | 252 |
   | −0.05 | 3 | 0.27 | −781 / −753 | 28 | 1.74 | 766 | 259 |
   | −0.05 | 4 | 0.63 | −1130 / −1146 | 15 | 0.59 | 384 | 200 |
   | −0.05 | 5 | 1.02 | −999 / −999 | 1 | 1.44 | 3 | 213 |

   The ripple row is met in eight runs of ten and missed in sample 2 at both offsets. There the square
   wave between the halves is still decaying at the end of the window (at +50 mV from 202 mV at
   2.1 ms to 138 mV at 2.9 ms, at −50 mV from 27 to 10 mV), with 231 and 102 mV of DC left at OUT by
   the DSL. In a rerun of the +50 mV case with the RRL's nodes written out (scripts/rerun.sh, the same
   draw) INT was still climbing 2 mV per 0.2 ms at the end, with Gm3's gate GA 8 mV below GB. So this
   is the slow convergence after FAST falls of attempt 7 (fast_after_loops is missed in eight runs of
   ten, the loops settling at 1200-1525 µs), and the large edge difference of that sample comes with
   the unsettled square wave, not from CHin.
   Each edge's area is above the 600 mV·µs of glitch_rise and glitch_fall in nine edges of ten at
   −50 mV (590-1146) and in three at +50 mV (samples 2 and 3). In a rerun of sample 1 at −50 mV with
   the plates written out (charges from the nominal capacitances), Cin's charge leads Chp's cancelling
   charge at each edge: within 25 ns of the switch 72-82 fC have come through Cin and 16-23 fC through
   Chp, and 0.25 µs after it 214 against 176 fC. The gates' differential voltage peaks at 14 mV. This
   is R_hp's corner split (cells/core.spice: Chp's charge comes later at ss_cold, where the kit's poly
   is higher) and was not changed here.
   tt and ff_hot at +50 mV (`--corner tt,ff_hot --samples 5 --at voff=0.05 -j 2`), the ripple row's
   other corners:

   | corner | sample | ripple (mV) | edges | difference | step (mV) | vos (µV) | out_glitch (mV) |
   |---|---|---|---|---|---|---|---|
   | tt | 1 | 0.64 | −230 / −255 | 26 | −0.69 | 101 | 53 |
   | tt | 2 | 5.94 | 89 / 273 | 184 | 10.84 | 1563 | 52 |
   | tt | 3 | 0.86 | 9 / 29 | 19 | −0.54 | 649 | 54 |
   | tt | 4 | 1.03 | −460 / −521 | 60 | −1.04 | 279 | 59 |
   | tt | 5 | 0.91 | −344 / −390 | 47 | −0.66 | 107 | 52 |
   | ff_hot | 1 | 0.80 | −649 / −680 | 31 | −0.65 | 306 | 154 |
   | ff_hot | 2 | 0.56 | −508 / −468 | 40 | 0.81 | 703 | 155 |
   | ff_hot | 3 | 0.89 | −561 / −569 | 9 | −0.79 | 524 | 160 |
   | ff_hot | 4 | 1.60 | −854 / −943 | 89 | −1.01 | 112 | 157 |
   | ff_hot | 5 | 1.49 | −861 / −945 | 84 | −0.78 | 138 | 149 |

   Sample 2 misses at tt too (5.94 mV) in the same way: 156 mV of DC at OUT and a square wave that
   falls from 24 mV at 2.1 ms to 2.7 mV at 2.9 ms. fast_after_loops is missed in all ten runs. Every
   other edge difference is at most 89 mV·µs; at ff_hot six edges of ten are above 600 mV·µs.
10. Main before CHin's boost was merged: the RRL over temperature (commit 6f6ebc5: the RRL's tails
    from series stacks of the bias unit, the mirror preset during RST; doc/failures.md 25, 26). `signoff sim signoff/commuta.toml
    quiet --corner ss_cold --samples 5 --at voff=0.05 -j 2` and the same at voff=-0.05 (extracted
    core; sample 5 of both runs was lost with the machine that ran them):

    | sample | +50 mV: ripple (mV) | rise / fall (mV·µs) | vos (µV) | -50 mV: ripple (mV) | rise / fall (mV·µs) | vos (µV) |
    |---|---|---|---|---|---|---|
    | 1 | 1.26 | 908 / 841 | 206 | 1.32 | -672 / -743 | 97 |
    | 2 | 2.15 | 1051 / 932 | 268 | 2.24 | -690 / -600 | 231 |
    | 3 | 0.77 | 698 / 675 | 214 | 0.51 | -1078 / -1055 | 699 |
    | 4 | **8.73** | 361 / 632 | 1092 | 2.20 | -1251 / -1117 | 1162 |

    Sample 2, 16.3 mV in attempt 7, now reads 2.15 mV. Sample 4 at +50 mV misses with about 109 mV
    of DSL DC on OUT, so its RRL is compressed as in attempt 7 (doc/failures.md 31 for the cause),
    and its two edges differ by 272 mV·µs (2ΔA/T = 5.4 mV in quadrature with the square wave,
    which the RRL does not see). out_glitch_mv reads 143-171 mV and fast_margin_us 0 in every sample.
11. CHin boosted with its drive tier symmetric (attempt 9) and the RRL's sense capacitors (commit
    74d4494, doc/failures.md 31, 32) together. Every run is `signoff sim signoff/commuta.toml quiet
    ... -j 2` with the core extracted; ss_cold in a trial merge of commit 1460ef1 with the RRL's
    branch at the same RRL cell as 74d4494 (`--corner ss_cold --samples 5 --at voff=0.05,-0.05`), tt
    and ff_hot at commit 74d4494 (`--corner tt,ff_hot --samples 5 --at voff=0.05,-0.05 -j 6`), the
    second seed at commit 3a2bff1 (`--corner ss_cold --samples 5 --at voff=0.05 --seed 2`).
    ripple_mvpk in mV, samples 1-5:

    | corner | +50 mV | -50 mV |
    |---|---|---|
    | tt | 0.70, 0.17, 1.01, 0.76, 0.83 | 0.31, 0.89, 0.43, 0.41, 0.52 |
    | ss_cold | 0.40, 1.38, 0.49, 0.18, 0.42 | 1.07, 0.58, 2.36, 0.62, 0.71 |
    | ff_hot | 0.94, 0.44, 1.38, 1.38, 1.40 | 0.20, 0.75, 0.60, 0.47, 0.41 |
    | ss_cold, --seed 2 | 1.71, 1.56, 1.57, 0.31, 0.75 | not run |

    The row is met in all 35 runs, at most 2.36 mV, and at the eight crossings with two samples
    each (`make crossings` at commit 74d4494: 0.25-1.86 mV, doc/crossings.md). What is left follows
    the two edges' glitch difference (2·ΔA/T; 118 mV·µs in the 2.36 mV sample). rst_margin reads
    107-184 us. fast_after_loops is still 0 us in nearly every run (the DSL's DC, design-review R25).

    Second seed at both offsets, outside CI, at commit ea16955 (extracted core): `signoff sim
    signoff/commuta.toml quiet --corner ss_cold --samples 5 --at voff=0.05,-0.05 --seed 2 -j 8`.
    ripple_mvpk 1.67, 1.69, 1.56, 0.29 and 0.76 mV at +50 mV and 0.43, 1.00, 0.91, 0.80 and 1.54 mV
    at -50 mV (samples 1-5), so ripple and ripple_neg hold with this seed too. In the same runs
    rst_after_bias reads 110-133 us (at least 50) and bias_start 0; fast_after_loops, the glitch
    rows and offset_stretch miss as in CI.
    The .ci/run figures are in the README.
