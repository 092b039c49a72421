# Attempts at the project row dsl_drift: at most 0.5 uV of VDP-VDN drift over 6 ms at ff_hot

The bench is benches/dsl.sp (integrators at VDD/2 +- 0.25 V, slow mode, CHdsl chopping into R_hp and
Chp). It lowers ngspice's gmin to 1e-15 S in the deck.

1. First cut's integrator with the large buffers (commit 9988c50, shipped until now): 6.1 mV; the
   booster's low-Vt outputs and the splitters sit on XP/XN.
2. Redesign (commit f3e6173) with its first booster, `signoff sim signoff/commuta.toml dsl --corner
   ff_hot -j 1` on commit 4245056 with that cell: 0.727 uV (missed). Its note gave 0.395 uV from a
   `--schematic` run, before the chopper quad and chopper gate were simulated extracted.
3. Redesign with the degenerated booster of commit bbc9761, the same command: 0.417 uV (met), mode
   step 0.087 mV.
4. The booster's input divided toward VDD (it fixes the booster at ss_cold under mismatch, see
   ripple.md), the cell that ships: 0.772 uV (missed). With the divider opened in slow mode: 0.775;
   with the idle booster's nodes held at the rails as well: 0.780; with the FAST CM loop's copies cut
   to 6 nA: 0.452. None of these changes touches a device on XP/XN in slow mode. We suspect the
   measure (the chopper-edge dips of VDP-VDN, about 300 uV of area in each 0.1 ms mean) rather than
   a leakage; not checked.
