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
