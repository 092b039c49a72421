# Attempts at the row zin: at least 4 MOhm at 100 Hz, from the input current

1. First cut, schematic (commit 3bf4730, `.ci/run`): 4.77 MOhm at tt, 4.23 at ss_cold, 5.39 at ff_hot.
2. Drawn capacitor array, chopper quad, chopper gate and gate bias extracted (`.ci/run` on a clean
   clone of commit 476fdd1): 3.99 MOhm at ss_cold, 5.41 at ff_hot. The
   array's Cin top plate carries 111 fF besides Cin (budget 100 fF); its met5 buses over the other
   side's rows and the chopper quad's rails add to it. Not yet attempted: shorter TIN buses (one side
   each), a narrower band under the buses. The row stays pending.
3. The array's top-plate wiring redrawn (doc/failures.md 15): each side's TIN bus outside the
   array (P left, N right) with a met5 stub from every row and one jumper a side for the rows split
   by Chp and Cfb; 0.5 um met4 bands moved towards the neighbour of the same side; met4 shields only
   under the Chp and Cfb lines; the Cfb unit drawn as a Cin unit under a line. Capbank bench,
   extracted (`signoff sim signoff/core.toml capbank --corner tt,ss_cold,ff_hot`): tin_par_ff 62.8 fF
   (111 before), met4 over the bottom plates 180 fF a side (289), Cin/Cfb 99.9. Whole circuit with
   the drawn array, chopper quad, chopper gate and gate bias extracted
   (`signoff sim signoff/commuta.toml zin --corner C -j 1`): 4.10 MOhm at ss_cold (commit 9726293),
   4.77 at tt (commit 9195e5d) and 5.60 at ff_hot (commit 954fb00); the four simulated cells
   extract to the same netlists at all three commits. A trial merge of commit 954fb00 with main at
   6e99c86 (n_rst = 3) read 4.10 at ss_cold. Met at the three corners; Gm1 and the core's wiring
   are still simulated from the schematic.
4. CHin boosted (chop_in, doc/blocks/chop_in.md). Its W=2 nfets, W=1 dummies and W=1 pfets carry
   about 28 fF less junction and overlap capacitance on each Cin top plate than chop_tg's, and the
   drawn wiring on TINP and TINN is 288 and 277 fF (292 and 279 fF at commit 8141c14, drawn in two
   tiers; 332 and 321 fF with the first drawing on one set of rails, which was not run for zin).
   `signoff sim signoff/commuta.toml zin --corner ss_cold -j 1` (extracted core): 4.0426 MOhm at
   commit eb94cb7 (100 fF boost capacitors) and 4.0393 MOhm at commit c4e5c89 (400 fF), against
   4.0485 at commit 8141c14. Met, with 1 % of margin left. Where the 0.2 % went was not found.
5. The RRL's sense capacitors (commit 74d4494, doc/failures.md 31, 32) took zin below the row at
   ss_cold. `signoff sim signoff/commuta.toml zin --corner ss_cold -j 1` (extracted core): 4.1066 MOhm
   at commit 6f6ebc5, 4.0952 at commit 1460ef1 (CHin boosted, its drive tier symmetric), 3.9457 with
   the sense capacitors (a trial merge of 1460ef1 with the RRL branch, the cell of 74d4494). Copies
   of 74d4494 with one change each, same command: C_s 4.4 pF a side (w = l = 47) 3.9475 MOhm; C_s
   1.1 pF (w = l = 23) 3.9445; Gm3's drains on VSS instead of FP/FN (the RRL acting on nothing)
   3.9425; CHsns back on OUTP/OUTN with the sense capacitors and their common-mode devices left on
   XP/XN 4.0947. So the loss comes with CHsns being fed through the capacitors, not with C_s's size
   and not with the RRL's correction; the mechanism was not found in the time. The input current's
   100 Hz part is 3.6 % larger (also with a linear trend removed: 4.248 against 4.096 MOhm), and its
   phase is the same (-1.0 against -1.1 degrees). Not mended: the sense capacitors stay, because
   without them the ripple row misses by up to 105 mV at ss_cold (doc/attempts/ripple.md 9).
   Next: the input current's packets at each edge with and without the capacitors, and OUT's load
   at the edges (CHsns's swap through C_s draws its charge from OUT within the edge).
6. Mechanism of attempt 5 (diagnostic runs, no fix tried). The run folder came from `signoff sim
   signoff/commuta.toml zin --corner ss_cold -j 1 --out build/zin_base` at commit 202a151 (extracted
   core; stopped once signoff had written its netlists). Scratch copies of its deck, each with one
   edit in the copied cells.spice and the raw vectors written before `linearize`, were run with
   `SPICE_USERINIT_DIR=build/zin_base/spice ngspice -b run.sp` and read with `python3 -m meas.zin`.
   The 100 Hz part of each quantity was taken at every chopper edge (P1R or P2R falling) over the
   last 10 ms, from the simulator's own points.

   | copy | edit | zin | charge per edge | gate residual before the edge | OUT before the edge |
   |---|---|---|---|---|---|
   | A | none (sense capacitors) | 3.9457 MOhm | 12.04 fC | 0.7 uV | 99.6 mV |
   | B | CHsns on OUTP/OUTN | 4.0947 MOhm | 11.63 fC | 37 uV | 93.6 mV |
   | B2 | as B, Gm3's drains on VSS | 3.9414 MOhm | 12.06 fC | 0.1 uV | 99.7 mV |
   | N | CHsns held in P1, Gm3's drains on VSS | 3.9430 MOhm | 12.05 fC | -0.1 uV | 99.7 mV |

   Figures are the 100 Hz parts in phase with the source (1 mV). The gate residual is GP-GN in
   Gm1's frame. In A and B the charge is the same up to 15 us after the edge (12.27 and 12.30 fC).
   In B, OUT then falls from 100 mV at 25 us to 94 mV at the next edge, the gates follow with the
   input's sign, and Cin gives back 0.67 fC (0.23 fC in A). The DC-coupled sense let the RRL
   integrate the signal: CHsns turned OUT's baseband into a 10 kHz square wave at the integrator,
   and Gm3 fed the ramp into FP/FN. With Gm3 off (B2), B reads as A does. With the RRL taking
   nothing from OUT and giving nothing to FP/FN (N), the figure is A's again. Therefore 4.0952 MOhm
   was flattered by the RRL acting on the signal, and 3.946 MOhm is the input network's own figure
   at ss_cold (doc/failures.md 34). No change to CHsns, C_s or the edge timing can raise it without
   letting the loop follow the input again, so none of the three tries was spent there.
   What-if, not a design change: copy A with every 6.92 um unit of the array (Cin, Cfb, Chp and the
   dummies; not the chopper gate's delay capacitor) set to 6.84 um in the extracted netlist, wiring
   unchanged (2.2 % less area per unit), read 4.0359 MOhm (11.79 fC per edge).

   Decision after attempt 6: the array's units stay at 100 fF, since the specification sets Cin at
   10 pF. The lever left is the TIN wiring (288 fF a node, of which about 150 fF must go), which
   belongs to the core's redraw (issue 14).
