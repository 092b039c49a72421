# Attempts at the row settle: tracking within 1 % of peak from 2 ms, DC included

## Bound (design-review R18)
The servo must learn the electrode offset from the same input that carries the 200 Hz tone. What it
holds when FAST ends is a weighted average of the input over the time L that it has listened. For
any weighting that is never negative and sums to one, the average of A sin(wt + p) over a span L,
at the worst phase p, is at least A cos(wL/2) when wL < pi: the weight that the average gives the
tone cannot be cancelled by a non-negative weighting shorter than half a tone period. From the
release of RST to the window (L = 1.675 ms at n_rst = 3; 1.775 ms at n_rst = 2) that is
cos(pi 200 Hz 1.675 ms) = 50 % of the tone's peak (44 % at n_rst = 2), and 31 % from the release of power-down (L = 2 ms). The row asks for 1 %, so no
causal servo of this kind meets it; the DC it leaves then decays with the 0.5 Hz corner (0.32 s),
far slower than the window. The design aims at the least DC (no step at the mode switch, FAST ended
after the loops have settled) and the row stays printed as unmet with its best figure.

## Attempts
All figures from `signoff sim signoff/commuta.toml chain --corner C` or `signoff run` at the commit
named, schematic unless marked extracted.

1. First cut with the DSL's FAST booster (`signoff sim signoff/commuta.toml chain --corner tt`):
   track_err 31-150 %, track_ac 2.3-3.4 %, out_dc 14-76 mV at tt; the DSL's FAST-to-slow switch also
   moved OUT by about 35 mV (quiet at tt).
2. FAST re-timed, n_rst = 3 (hand runs, schematic, `signoff sim signoff/commuta.toml chain --corner tt
   --at voff=0.05 --at sig_deg=0` on copies of commit 6e99c86, the straps changed in
   benches/bench_fixture.inc of the copy): n_fast = 15 (FAST falls 475 us before the window)
   track_err 24.5 %, out_dc 10.8 mV, track_ac 3.8 %, ripple 0.15 mV; n_fast = 19 (FAST falls 75 us
   before the window) track_err 49.2 %, out_dc 22.0 mV, track_ac 5.8 %, ripple 0.32 mV. A later end
   of FAST leaves more of the tone frozen and gives the RRL less time after the mode switch, so
   n_fast stays 15.
3. No mode step: the redesigned DSL with its degenerated booster (dsl bench: mode step 0.078 mV at
   ff_hot), with the whole core extracted (`signoff sim signoff/commuta.toml chain --corner tt
   --at voff=0.05 --at sig_deg=0`, commit 7d8e24e): track_err 91.6 %, out_dc 45.2 mV, track_ac
   2.4 %. The step at the switch is gone, but the new FAST loop freezes more of the tone (R3) than
   the first cut did, and that DC is what the row sees. The row stays pending with its best
   figure, 10.8 % (`.ci/run` of commit 0759de2, ff_hot).
