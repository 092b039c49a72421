# Attempts at the rows glitch_rise, glitch_fall, glitch_diff (and their -50 mV rows): each chopper edge's glitch area at OUT

The rows are the project's own (signoff/commuta.toml, design-review R33, R36, R38), read by
meas/glitch.py from the quiet bench: each edge's area at most 600 mV·µs, their difference at most
175 mV·µs, at +50 and -50 mV of electrode offset, five mismatch samples at tt, ss_cold and ff_hot.
Every figure here is from the quiet bench with the core extracted and the other blocks from their
schematics. A positive area at +50 mV means that Chp's charge reaches the gates after Cin's.

1. **R_hp's length swept (Chp's charge timed against Cin's).** Hand runs of `signoff sim
   signoff/commuta.toml quiet --corner C --at voff=0.05 --samples N -j 2` in a scratch clone of commit
   6f6ebc5 with XRHPP/XRHPN's length changed in cells/core.spice and in layout/core.py alike (the
   layout rebuilt by `make layout`; `signoff run signoff/core.toml` SIGNOFF PASS at l = 944). Without
   mismatch (--samples 0), rise and fall areas in mV·µs:

   | l (µm), R_hp | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | 1020, 0.95 MΩ (commit 6f6ebc5) | 1251 / 1185 | 744 / 752 | 483 / 463 |
   | 1224 | 3441 / 3367 | not run | not run |
   | 932 | 328 / 314 | not run | -265 / -267 |
   | 904 | 36 / 35 | -675 / -648 | -492 / -506 |

   The area is linear in the length, 10.2 mV·µs per µm at tt, 12 at ss_cold and 8.4 at ff_hot, and
   crosses zero at about 900 µm at tt but at about 960 µm at ss_cold and ff_hot. R_hp = 10·Rs
   (architecture) leaves out what else delays Chp's charge: the DSL buffers' output resistance,
   CHdsl's on-resistance and the plates' own capacitance on R_hp's side (not separated by a run).
   Why the tt optimum lies below the other two was not found by a run either; CHin's
   on-resistance, which adds to Rs and is largest at ss_cold, and R_hp's temperature coefficient
   are the candidates. With five samples at l = 944 (the middle of the corners):

   | corner, offset | rise / fall (mV·µs), samples 1-5 | difference | ripple (mV) |
   |---|---|---|---|
   | tt, +50 mV | 658/629, 832/807, 352/346, 251/262, 126/163 | 6-38 | 0.03-0.76 |
   | ss_cold, +50 mV | -399/-172, -67/-122, -429/-203, -533/-500, -368/-432 | 33-227 | 1.20-5.00 |
   | ss_cold, -50 mV | 529/352, 413/490, -15/-174, -263/-97, -207/57 | 77-264 | 1.80-5.88 |
   | ff_hot, +50 mV | 104/144, 186/236, -331/-344, -231/-223, -513/-520 | 8-50 | 0.16-1.18 |

   Against commit 6f6ebc5 (l = 1020) at ss_cold the same draws gave differences of 23-272 mV·µs at
   +50 mV and 23-134 at -50 mV (samples 1-4), and the ripple 0.77-8.73 and 0.51-2.24 mV. So the
   shorter R_hp brings each edge's area within the row at ff_hot and in most samples at ss_cold,
   but not at tt (832 mV·µs), where the spread over the samples is ±350 mV·µs about the nominal
   440: no single length holds 600 mV·µs at tt and at ss_cold at once (tt needs at most about 920
   µm, ss_cold at least about 950). And at ss_cold the difference between the edges grew in three
   samples of five (samples 1 and 3 at +50 mV: 67 and 23 to 226 and 227 mV·µs; sample 5 at -50 mV:
   264), which at 2ΔA/T is up to 5.3 mV of ripple that the RRL cannot remove (its demodulator is in
   phase with the square wave, the difference's tone in quadrature: 4.8 mV at -108° in sample 1).
   Likely mechanism (not confirmed by a run): at ss_cold CHin's nfets conduct below threshold (design-review R36),
   so their resistance is exponential in TIN's level, and TIN follows the gates' transient through
   Cin. With Chp's charge late the gates and TIN move the way that turns the switches on harder
   during the edge; with it early, the other way, and the two phases' resistances (and their
   mismatch) grow. R_hp cannot remove the difference, as R36 says; it only chooses the sign of
   the excursion. Not kept on its own: it waits on CHin's boosted drive (R36), with which the
   switches are linear and R_hp can be matched without this cost.

2. **CHdsl boosted like CHin (chop_in in place of chop_tg), schematic. Not kept.** The offset-dependent
   part of each edge's area, D = (A(+50 mV) − A(−50 mV))/2, was about +660 mV·µs at ss_cold, 0 at tt and
   −400 at ff_hot on the extracted core (commit 1460ef1, R_hp 885 µm). The guess was that CHdsl's
   on-resistance, 10-170 kΩ at ss_cold between 0.8 and 1.0 V (doc/blocks/chop_tg.md), made that
   spread. Unlike the rest of this file, these figures are from the schematics (`--schematic`), without
   mismatch. Each row has two runs, `signoff sim signoff/commuta.toml quiet --corner
   tt,ss_cold,ff_hot --samples 0 --at voff=0.05,-0.05 --schematic -j 2 --out DIR`:
   - chop_tg is commit 1460ef1 as it stands.
   - chop_in is the same commit with XCHDS changed to `XCHDS VDN VDP HPY HPZ P1R P1RB P2R P2RB PD VDD
     VSS chop_in` in cells/core.spice (uncommitted).

   The quiet deck stops on the schematic at the wake vectors that use the flat extraction's names
   (`v(xdut.xcore.xgm1_pb)` and four more), so signoff printed an ngspice error and skipped the post
   step. The deck had already written quiet.txt and quiet_raw.txt, and the areas are from `python3 -m
   meas.quiet DIR/spec/quiet/CASE`. Signed areas, rise / fall, in mV·µs:

   | CHdsl, corner | +50 mV | −50 mV | D | (A(+50) + A(−50))/2 | ripple (mV), +50 / −50 |
   |---|---|---|---|---|---|
   | chop_tg, tt | −632 / −654 | 705 / 680 | −669 / −667 | 37 / 13 | 0.36 / 0.43 |
   | chop_tg, ss_cold | −21 / −32 | 68 / 62 | −44 / −47 | 24 / 15 | 0.25 / 0.15 |
   | chop_tg, ff_hot | −1144 / −1183 | 1233 / 1203 | −1188 / −1193 | 45 / 10 | 0.63 / 0.46 |
   | chop_in, tt | −696 / −720 | 751 / 726 | −723 / −723 | 28 / 3 | 0.42 / 0.45 |
   | chop_in, ss_cold | −195 / −211 | 238 / 228 | −217 / −219 | 21 / 9 | 0.29 / 0.18 |
   | chop_in, ff_hot | −1349 / −1392 | 1339 / 1294 | −1344 / −1343 | −5 / −49 | 0.70 / 0.76 |

   The schematic spreads D over the corners as the extraction does (ss_cold 625 mV·µs above tt,
   ff_hot 520 below; Chp's charge is early everywhere because the schematic has no wiring on R_hp's
   side). With chop_in the spread (largest D less smallest) goes from 1144 / 1146 to 1127 / 1124 mV·µs,
   so CHdsl is not the cause. The boosted quad moves D by −55 mV·µs at tt, −172 at ss_cold and −155
   at ff_hot. Its on-resistance accounts for about 120 mV·µs of the ss_cold excess, and it moves
   ff_hot the same way for some other reason (not found by a run).

   **R_hp's own corners make the spread.** The source's 100 kΩ is fixed, but R_hp is res_high_po. It
   has 325 Ω/sq +45/−48 at the high and low resistor corners, a tc1 of +0.514e-3/K and a polycd
   shift. One resistor of w=0.35 l=885 in each corner's header (an .op on 1 V) reads 881.5 kΩ at tt,
   943.1 kΩ at ss_cold (+7.0 %) and 803.6 kΩ at ff_hot (−8.8 %). Copies of the chop_tg decks at
   ss_cold and ff_hot were made with XRHPP/XRHPN set to l = 827.09 and 970.88 µm, which give tt's
   881.5 kΩ there. They ran as `SPICE_USERINIT_DIR=<run folder>/spice ngspice -b run.sp` (schematic,
   commit 1460ef1, no mismatch):

   | corner, R_hp at tt's value | +50 mV | −50 mV | D | ripple (mV), +50 / −50 |
   |---|---|---|---|---|
   | ss_cold, l = 827.09 | −675 / −692 | 725 / 705 | −700 / −699 | 0.33 / 0.36 |
   | ff_hot, l = 970.88 | −510 / −522 | 575 / 565 | −542 / −544 | 0.17 / 0.14 |

   With tt's −669 / −667 the spread is 158 / 155 mV·µs, down from 1144 / 1146. So about 86 % of the
   corner spread is R_hp's resistance against the fixed source. D moves 10.6 mV·µs per kΩ of R_hp at
   ss_cold and 8.3 at ff_hot, which is 93 and 73 mV·µs per % of R_hp. No length of R_hp or drive of
   CHdsl can remove that. The corners' own ±7-9 % of R_hp is worth ±650 mV·µs of D at ±50 mV. The
   kit's other resistors for this range (res_xhigh_po ±15 %, the p-well ±27 %) spread as widely or more.
   Chp's charge would have to be timed by something that holds its value over the corners as the
   electrode's Rs does, or R_hp would have to be trimmed part by part.
