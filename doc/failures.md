# Design failures met, with cause and fix

Each entry: what was seen, in which run, the cause, the fix. Runs named "hand run" are ngspice runs
of a bench deck with the kit's models included by hand (scratch decks, not committed), at tt.

## 1. Gm1's output common mode collapsed (first operating point)
Seen: hand run of bias + gm1 + gm2 at tt, static choppers: O1P/O1N at 0.13 V, the NMOS cascodes in
triode. Cause: the CMFB1 loop steered the PMOS top sources, whose range could not absorb the ratio
error between the PMOS tail (at 0.35 V of Vsd against its reference's 1.07 V) and the NMOS fold
sinks. Fix: the top sources and the tail come from one PMOS reference; CMFB1 steers a part of the
NMOS fold sinks (XMS3/XMS4 on NCM) instead; VCN and VCP references re-sized for 0.3 V margins.

## 2. Gm2's output common mode at 0.04 V
Seen: same bench, after raising Gm1's tail: OUT at 0.04 V. Cause: Gm2's NMOS (W=5) took 4 µA at
CMFB1's level while the PMOS loads could give only 4.7 x CMFB2's diode current. Fix: Gm2 NMOS back
to W=3, loads W=18 (range about 7 µA against 3 µA).

## 3. The RRL servoed the signal away (gain 33-37.6 dB)
Seen: hand runs of the chain deck at tt, voff = 0: gain 36-37.6 dB, and 40 dB with the RRL removed.
Causes, two: (a) the RRL's integrating MOS capacitor XCI had its drain, not its gate, on INT (gate on
VSS), so INT had about 0.3 pF instead of 40 pF and the integrator was about 100 times too fast: an
.ac of the rrl block showed an integrator gain of 95 at 100 Hz against 0.7 designed; the loop then
tracked the 200 Hz signal through CHsns and CHout. (b) the RRL's reference IR (a 0.6 nA diode) was
dragged 0.24 V by INT during RST, so at the release Gm3 sat at its limit and put 2.4 mV of offset on
the gates (370 mV of ripple decaying over 2 ms). Fix: XCI's gate on INT; IR made 100 times stiffer
(W=200 L=4 at 60 nA, the same current density as the mirror's diode). After both: 40.18 dB,
track_err 0.30%, ripple 0.12 mV (voff = 0).

## 4. Gain 0.4 dB low from the source resistance, spikes at every chopper edge
Seen: hand run without a feedback resistor: gain 39.60 dB, track_err 0.72%, and OUT spikes of about
twice the signal after each chopper edge. Cause: the input's charge reaches the gates through
(Rs + R_on) Cin = 1.1 us while Cfb's came at once (review case 4 of the second review, and the same
mechanism as design-review R4 for Chp). Fix: R_fb = 11 MOhm (high_po) in series with CHfb, so
R_fb Cfb matches (Rs + R_on) Cin: gain 40.18 dB, track_err 0.30% in the same bench. The main loop's
Miller capacitors went from 1 pF to 3 pF to keep the loop's crossover below R_fb Cfb's pole.

## 5. The sequencer's image did not load in a hand-built run
Seen: a hand run with a .vvp built without the wrapper as the only top: ngspice printed
"mismatched XSPICE/co-simulator input counts: 12/0" and the outputs sat at out_undef (VDD/2),
half-enabling RST and FAST. Cause: the image must have commuta_seq_cosim as its only top module
(rtl/rtl.mk builds it with -s). Fix: the benches load only build/rtl/commuta_seq_cosim.vvp from
`make rtl`. A missing image makes ngspice hang rather than fail (found by the sequencer's helper run):
the sign-off's time-out ends such a run, as a failure.

## 6. The input impedance read 13.7 MOhm (a flattering measurement error)
Seen: `signoff sim signoff/commuta.toml zin --corner tt`: zin_mohm = 13.66 against about 4.8 MOhm
expected from 1/(2 fch Cin) - Rs. Cause: the input current flows in packets of about 1 us at each
chopper edge; the deck sampled it on ngspice's 1 us linearized grid, which kept only part of each
packet's charge. Fix: the decks integrate on the simulator's own time points (integ), linearize the
integral and differentiate it (deriv), so every packet's charge stays on the grid (zin, chain and
quiet). Hand run of the fixed zin deck at tt: 4.82 MOhm.

## 7. Power-down current 0.65 uA at ff_hot
Seen: `signoff run` (pd at ff_hot): 0.648 uA against 0.5. Cause: an off pfet_01v8 at L=0.15 with its
gate at its source leaks about 50 nA per um at ff_hot (the clock generator's helper run found it
first); the logic inverters (PD, RST, FAST complements), the reset override's gates and the
power-down pull-ups used L=0.15. Hand run with the blocks on separate supply sources: bias 56 nA,
core 254 nA (chopgate), gm2 56 nA, rrl 105 nA. Fix: every such pfet at L=0.25 (the choppers'
switches are not between the supplies and keep L=0.15). Same hand run after the fix: 21.5 nA.

## 8. No operating point, then no transient, at ss_cold
Seen: `signoff run`: every ss_cold transient failed ("Transient op failed", then after a first fix
"Timestep too small" right after power-down release). Causes: (a) the operating point was singular
at the internal source node of gm1's VCN diode (nfet_01v8 W=0.42 L=20, all terminals at 0 V in
power-down); (b) with that mended, the transient still stopped at 0.1 ms; a hand run with both the
RRL and the DSL replaced by empty stand-ins ran, with either one in place it stopped. Both used
nfet devices of L = 20 um (the models' 8-20 um bin). Fix: every such device is now a series stack
of L <= 8 um devices of the same total L (gm1 XMB3, rrl XMR1, dsl XMNB) or an L=8 device of the same
area (rrl XCI, dsl MOS capacitors). Which of the replaced devices caused (b) was not isolated.
The hand run of the chain deck at ss_cold (0.8 ms) then ran through.

## 9. The drawn array's Cin/Cfb read 99.2, then 97.4, then 102.5
Seen: `signoff run signoff/core.toml` (bench capbank, extracted array). With full-height top-plate
bands Cin/Cfb read 99.2 single-ended; with narrow bands 97.4-98.0; measured differentially, as the
amplifier sees it, 102.1-102.9. Causes: Magic counts met4 over the bottom plate as a capacitance in
parallel with each MIM even where the top plate lies between them (about 2 fF a unit with a narrow
band, 4.5 fF with a full one); the lone Cfb unit lacked the same share, and the Cfb lines, which
cross rows of both sides on met5, coupled 3.1 fF onto the other side's gate node. Fix: full-height
met4 over every unit under the Chp and Cfb lines (the lines face top plates, not gate nodes) and
over the Cfb unit; the bench drives each pair of plates differentially and reads I(GP) - I(GN).
Same run after the fix: 99.67-99.75 at the three corners.

## 10. The extracted chopper quad coupled its outputs unequally to the inputs
Seen: `signoff extract signoff/core.toml chop_tg`: B-Y 9.2 fF against B-Z 3.6 fF. Cause: the rails
ran A, B, Y, Z in both bands, so Y lay beside B and Z beside the supply. Fix: Y and Z each beside
one input rail and one supply rail, mirrored between the bands, and the met3 joins in the same
order: A-Y 9.5 against B-Z 8.9 fF, B-Y 3.3 against A-Z 3.7 fF.

## 11. 0.4 mV of DC on Gm1's gates once the gate bias was drawn
Seen: `signoff sim signoff/commuta.toml chain --corner tt` with the drawn cells extracted: gate_dc_mv
0.40 (0.02 on the schematic) and ripple 10.6-11.6 mV; with only the array and the chopper quad
extracted, 0.021 mV and 2.4 mV. Cause: the gate bias's rails ran GP and GN beside different neighbours,
so RST and RSTB coupled unequal charges into the two gates at the reset's release. Fix: the gate bias
drawn as two mirrored halves, each with its own RSTB inverter (the schematic has the second
inverter too): RST couples 2.68 fF into each gate. Same chain run after the fix: gate_dc_mv 0.021,
ripple 2.47 mV.

## 12. Gain 2.8 % high on the schematic and 5 % high with the drawn cells extracted
Seen: `signoff sim signoff/commuta.toml chain --corner tt --at voff=0 --at sig_deg=0` at commit
f50c945 (hand-edited copies for the variations): 40.24 dB on the schematic (`--schematic`), 40.43 dB with the drawn cells extracted;
the same with the RRL's and the DSL's integrators held (40.43 dB), and with Gm2's Miller capacitors
halved (40.42 dB), so neither a servo nor the main loop's speed sets it. Halving R_fb gave 39.96 dB.
Cause: the gain is read from OUT averaged over each chopper period, which includes the transient
after each edge. The input charge arrives through (Rs + R_on) Cin and the feedback charge through
R_fb; R_fb's own distributed capacitance adds R_fb C_dist/2 to its delay, so the feedback charge
comes late and each edge leaves an area of about 2 vout (t_fb - t_in) at OUT, a gain error of
4 (t_fb - t_in)/T (+2.8 % for 0.7 us at T = 100 us). The two runs put the equal-delay point near
6.3 MOhm on the schematic. Fix: R_fb sized for equal delays with the blocks and the extraction of
the final circuit (doc/attempts/function.md).

## 13. The redesigned DSL left hundreds of mV at OUT in the whole circuit
Seen: `signoff sim signoff/commuta.toml chain --corner C --at voff=0.05 --at sig_deg=0` in copies of
commit 8d6f945 with the redesigned DSL (commit f3e6173): out_dc -349 mV at tt and +56 mV at ff_hot
with the first-cut RRL; +353 mV at tt and -440 mV at ff_hot with the new RRL; with a common-mode preset
of the integrators during RST added, -465 mV at tt and -1066 mV at ff_hot. Its block benches had met
drift, mode step, noise and slew. The shipped DSL then went back to the first cut's integrator.

Cause (found later, chain at tt, +50 mV, on commit 4245056 with the redesign's cell and the DSL's
nodes written out): the FAST loop oscillated. The slew booster (a plain pair, a slope of some uS
beyond its dead zone) saw OUT through the 10 MOhm / 5 pF filter, a 55 us lag, so with the booster
the loop was a relay with delay. Through the whole FAST phase OUT swung +-1.7 V at about 8 kHz and
XP-XN between -0.34 and -0.74 V. At each swing the booster sank more from one node than it sourced
into the other, so the integrators' common mode fell from 0.87 V to 0.41 V, beyond what the 25 nA
FAST CM loop could hold. When FAST fell, XP sat at 0.155 V, below the buffer's input range (VDP stayed
at 0.19 V). The buffer was clipped, the slow loop could not move VDP, and OUT kept +353 mV.

Fix: the booster is degenerated (6 MOhm between its sources, tails of about 250 nA, its input divided
toward VDD so that its low side stays saturated with OUT railed) with a 20 nA dead zone and its own
10 us filter. Its slope is bounded at 83 nS a node, 2.3 times the FAST pair's, and it gives up to
113 nA a node. The FAST loop then leaves the rail and settles with an undershoot of about 15 mV, the
common mode stays at VDD/2, and out_dc is the tone term of design-review R3 (chain at +50 mV: -45.2 mV
at tt, -46.4 mV at ss_cold, -45.4 mV at ff_hot). The cell ships as the redesign with this booster.

## 14. RRL redesign, block benches (rrl_dc_*, rrl_loop_*)
- Integrator gain 124 with a plain nfet pair (weak-inversion gm/gds 150-240 at any length): self-cascoded pair and mirror, gain about 3000.
- IR from a PMOS diode sat outside the input range at ss_cold (0.3 V spread between ss and ff): IR = VDD - 0.7 V from a resistor drop.
- A 12 nA correction step when FAST fell (the tail switch moved the mirror's 5 pF gate): one speed in every mode; FAST is not used by the RRL.
- The RST gate too weak at ss_cold (INT 45 mV above IR at release): pfet W=4, nfet W=1; at ff_hot IA started at VDD after power-down: RST ties IA to IR too.
- The RRL raised the gain to 40.66 dB at tt (lags at 10 kHz beyond the integrator's -90 deg return the signal in phase): R_z = 0.68 MOhm in series with C_i, 40.455 dB.
- Step undershoot 23 % at tau 0.16 ms: tail W=4.8, tau 0.2 ms, 8 %.
- Block decks run by hand must use ngspice's hsa mode (`-D ngbehavior=hsa`), as signoff does; the default mode gave 11 % more current in single-finger devices and stopped on BSIM4 "Pclm is not positive".

## 15. Input impedance 3.99 MOhm at ss_cold with the drawn array extracted
Seen: `.ci/run` at commit 476fdd1: zin 3.99 MOhm at ss_cold (4.23 on the schematic); the capbank
bench printed tin_par_ff 111 fF against the 100 fF budget. The extraction put 44 fF between TINP and
TINN, 25 fF to the substrate and 11 fF onto the other side's gate node, and 289 fF of met4 over the
bottom plates in parallel with Cin. Causes: the TIN buses ran on met5 at columns 0 and 15 over
every row of both sides, beside the other side's bus; the met4 bands sat at the units' centres,
1.6 um high, so the two sides' bands faced each other across every P/N row boundary; full-height
met4 covered whole columns, also where no line ran. Fix: each side's bus outside the array (P at the
left, N at the right), reached by a met5 stub from each row, with one jumper a side for the rows
that Chp and Cfb split; 0.5 um bands moved towards the neighbour of the same side; met4 shields only
under the lines and only under the line's width; the Cfb unit drawn as a Cin unit under a line.
tin_par_ff 62.8 fF, Cin/Cfb 99.93-99.95, zin 4.10 MOhm at ss_cold (doc/attempts/zin.md).

## 16. The TIN buses' via4 at the core's tracks lacked met5 enclosure
Seen: `signoff run signoff/core.toml --only drc,lvs`: m5.3 (KLayout) and met5.3-via4.4 (Magic) at
both tracks. Cause: the buses ended at the track's edge, 0.3 um past the via4 (0.31 needed). Fix:
the buses run 0.1 um past the track, as the Chp and Cfb lines do.

## 17. The extracted core moved noise, offset, ripple and CMFB1's margin
Seen: `signoff sim signoff/commuta.toml BENCH --corner tt -j 1` with the whole core extracted (commit
3744337 plus the configuration of the next commit), against the same runs with only capbank,
chop_tg, chopgate and inbias extracted (commit 4245056). These runs have no mismatch.

| figure | drawn cells extracted | whole core extracted |
|---|---|---|
| noise.vn_uvrms | 0.809 uVrms | 1.868 uVrms |
| loop.pm_cmfb1_deg | 56.4 deg | 38.5 deg |
| loop.pm_cmfb2_deg | 66.0 deg | 54.6 deg |
| chain.gate_dc_mv | 0.00076 mV | 0.750 mV |
| chain.out_dc_signed_mv | -18.9 mV | +38.8 mV |
| quiet.vos_uv | 261 uV | 862 uV |
| quiet.ripple_mvpk, ss_cold | 0.43 mV | 9.20 mV |
| zin.zin_mohm, ss_cold | 3.99 MOhm | 3.73 MOhm |

Causes found:
- Noise. In Gm1's gate band the rail beside GP is PB and the rail beside GN is VCP (87 fF each, from
  layout/core.py's GM1_ORDER). The noise of NBIAS (xbias.xmn0), of the VCP reference (xgm1.xmb6)
  and of PB therefore reaches the gates differentially. The bench still counts these devices in
  baseband, so in the chopped circuit the figure overstates them. A hand run of the noise bench on
  the same netlist with those two capacitors set to 1 aF read 0.820 uVrms.
- CMFB1 and CMFB2. O1P and O1N carry 700 and 645 fF of wiring in the one-row Gm1, with 219 fF
  between them.

Not found: the cause of the DC and offset shift. GP couples 3.3 fF to P2B and GN 0.5 fF. A hand
chain run with the GP side set to 0.52 fF read gate_dc 0.80 mV and out_dc +40.7 mV, so that
coupling is not the cause.

Fixes, after the folded Gm1 of entries 15-16 (which alone brought noise back to 0.81 uVrms at tt):
- Gate DC. The gate bias's GP drop ran beside the RST drop, so GP took 9.8 fF from RST against GN's
  3.0 fF, and RST's fall left 0.75 mV on the gates. The core now drops GP and GN at the gate bias's
  outer ends and its shared nets at the axis (2.9 against 3.0 fF): gate_dc 0.001 mV at tt
  (`signoff sim signoff/commuta.toml chain --corner tt --at voff=0.05 --at sig_deg=0`, commit b3332f9,
  extracted core). The quiet offset (844 uV) and ripple (3.3 mV at tt, no mismatch) did not move with
  it; OUT's chopper-edge glitch rose from 164 to 275 mV with the extraction, and its 10 kHz content is
  most of that ripple.
- CMFB1. With the folded Gm1 the margin was 45.1 deg at tt and 43.0 deg at ff_hot (the wiring adds
  230-360 fF at PCM and NCM, 640 fF at FP/FN). About 180 kOhm of poly in each CMFB1 pair source cuts
  the loop's gain about 3.7 times: 61.5 / 77.6 / 62.4 deg at tt / ss_cold / ff_hot (`signoff sim
  signoff/commuta.toml loop --corner tt,ff_hot,ss_cold`, extracted core).

## 18. The sequencer's flow stopped in its final report (STA-0562)
Seen: `bash flow/seq_flow.sh`, first run (before commit 88e681a): every step through fill passed, then
6_report stopped with STA-0562 in flow/corner_slack.tcl. Cause: this OpenROAD's report_worst_slack takes
no -corner, so the worst slack can't be read one corner at a time with it. Fix: corner_slack.tcl runs
report_checks -corner C -path_delay max and min for each corner, and flow/figures.py takes the worst
slack line of each section.

## 19. The stock power grid sets the sequencer's least core
Seen: `SIGNOFF_DIR=build/flow_u70 bash flow/seq_flow.sh` with CORE_UTILIZATION = 70 (core 776 um²):
floorplan stopped with PDN-0185, "Insufficient width (28.52 um) to add straps on layer met4". Cause:
the platform's pdn.tcl puts met4 straps at a 27.14 um pitch and a 13.57 um offset, which a core under
about 29 um wide can't hold. Fix: CORE_UTILIZATION = 55 (core 963 um², 31 um wide), with the stock grid
kept.

## 20. 0.24 uA in power-down at tt from the DSL booster's dividers
Seen: `signoff sim signoff/commuta.toml pd --corner tt,ss_cold,ff_hot -j 2` (commit 6c38ecc, core
extracted): 0.240 / 0.199 / 0.015 uA, the largest at tt, where leakage is smallest. The same bench in a
scratch copy with a 0 V source in each block's supply put 0.2398 uA in the DSL and under 0.3 nA in
every other block. Cause: the booster's input dividers (two 7 MOhm poly strings from VDD to OUTP and
OUTN) have no power-down switch, and in power-down OUT sits near ground at tt and ss_cold (at ff_hot
leakage pulls it up, so the row, judged there, did not see it). Fix: the dividers' upper ends return
to VDD through a PMOS switch (XPDOB) that PD opens. Same bench after the fix: 0.0010 / 0.0008 / 0.0144
uA. The dsl bench (0.226 uV drift and 0.078 mV mode step at ff_hot, 0.086 mV at tt) and quiet at
ss_cold with no mismatch (ripple 9.71 mV, rst_margin 101 us) read as before.

## 21. The core's channel coupled the chopper drive into one side of the array and of Gm1's output
Seen: `signoff sim signoff/commuta.toml chain --corner tt --at voff=0.05 --at sig_deg=0 -j 1` at
commit 6c38ecc (whole core extracted): out_glitch 289 mV, with the two edges of a period unequal
(230 and 280 mV), gate_spike 11.0 mV, ripple 6.2 mV. `signoff extract signoff/core.toml core` gave
these couplings from the chopper drive, none of them matched on the other side:

| from | to N side | to P side | where |
|---|---|---|---|
| P1 | HPZ 21.2 fF | HPY 0.8 fF | P1's track beside HPZ's |
| P1 | O1N 11.3 fF | O1P 0.7 fF | Gm1's P1 drop beside its O1N drop, up through the pair's tiers |
| P1R | TINN 6.5 fF | TINP 0.5 fF | CHin's P1R drop beside its Z drop |
| P1R | TFBN 6.8 fF | TFBP 0.5 fF | CHfb's P1R drop beside its Z drop |

Cause: each edge of P1 or P1R put a charge into one side only. The falling edge comes while that
side's switches open and the rising edge while they close, so unequal parts of the two charges
reach the gates. The two edges of a period then leave unequal glitches at OUT, and their difference
is the 10 kHz component. A copy of the run
with the extracted netlist edited (the four capacitances set to the P side's values, scratch run,
same command otherwise) read ripple 0.92 mV, gate_spike 5.5 mV and out_glitch 214 mV.
Fix: layout/core.py orders each part's drops as signals, then supplies and biases, then clocks, and
the channel's clock tracks lie between PD and VCMI (OUTP also got 2 um more from INN, 7.8 to 2.9 fF).
The four couplings are now 1.25 / 0.48 / 0.37 / 0.51 fF against 0.57 / 0.48 / 0.28 / 0.29 fF.
Same chain run at commit 3543761 (extracted): ripple 0.32 mV, gate_spike 5.5 mV, out_glitch 224 mV.

What remains of the glitch has the same sign at both edges (20 kHz, not read by the ripple rows).
At voff = 0 it was 101 mV in the scratch run of the old netlist, so most of it follows the electrode
offset. That points to the Cin and Chp charges reaching the gates at slightly different times.
R_hp has not been retuned for the extracted wiring.

## 22. OUT's common mode at 0.12 V at ss_cold in one mismatch sample
Seen: `signoff sim signoff/commuta.toml quiet --corner ss_cold --at voff=0.05 --samples 2 -j 1` at
commit 3543761 (extracted core) gave ripple 6.08 and 52.2 mV. The 10 kHz component in the second
sample decays with a time constant of about 2.5 ms. A scratch copy of that sample's run, with more
nodes written out, gave these levels from 1.2 ms to the end:

| node | sample 2 | no mismatch |
|---|---|---|
| O1P, O1N | 0.817, 0.779 V | 0.718, 0.718 V |
| VREF1 | 0.740 V | 0.732 V |
| OUTP, OUTN | 0.16-0.19, 0.077 V | 0.818, 0.823 V |
| Gm2's PCM2 | 0.438 V | 0.488 V |

Cause, as far as found: in this draw CMFB1 holds Gm1's output common mode 58 mV above VREF1 (14 mV
below it with no mismatch). At -40 C that gate rise makes Gm2's NMOS (W=3 L=1) take far more than
its PMOS loads can give with PCM2 at its lowest, so OUT's common mode collapses as in entry 2. Gm2
then has little gain, and the RRL and the main loop remove the ripple slowly. Which mismatch sets the
58 mV was not isolated (CMFB1's pairs, the fold sinks against the tail, VREF1 against Gm2's NMOS).
CMFB1's source degeneration (entry 17) cuts its loop gain about 3.7 times, so it may raise such an
error by about that factor (not checked).
Fix: none yet.

## 23. The model bench's transient ran without its sequencer in CI
Seen: `.ci/run` on a clean clone of commit 3102e0c (in a folder named /work/ci.QJpT): the model bench
stopped at every corner with "rst_v falls at 7.025 ms, the model's sequencer at 0.425 ms". RST and FAST
toggled every few microseconds, and the transient's log said "commuta_seq_cosim.vvp: Unable to open
input file" with the path in lower case. Cause: ngspice lowercases d_cosim's sim_args, so an absolute
path with capitals names no file, and d_cosim then runs with no inputs or outputs. The hand runs passed
because their folders had lower-case names; chain and quiet are not hit, since signoff writes their
decks. Fix: the bench links the image into its run folder under a lower-case name and names it
relative to that folder (commit 09c546b), with a test of a run folder that has capitals.

## 24. Gm2's current hung on Gm1's output common mode (design-review R23, R40)
Seen: `signoff sim signoff/commuta.toml quiet --corner ss_cold --samples 5 --at voff=0.05 -j 2` at
commit 8141c14 (extracted core): ripple 6.15, 52.3, 33.7, 1.79 and 2.76 mV. Sample 2 is the draw of
entry 22. The levels below come from `scripts/sample_levels.py` on each sample's run folder. It reruns
the folder's deck with the folder's own start-up file, so the mismatch sample is the same, and takes
the median of the last millisecond of the transient. A static .op was not used, because with the
choppers standing still the main loop has no DC path through Cin and Cfb, and OUT's difference goes
to a rail in every mismatch sample. The least margin is the smallest |Vds| − |Vdsat| among the
devices of gm1 and gm2 that are meant to be saturated (switches, power-down devices and shorted
dummies left out). Gm2's current is the mean of XM1 and XM2.

| sample | O1 CM (V) | OUT CM (V) | Gm2 (µA a side) | least margin, gm1 (mV) | least margin, gm2 (mV) | ripple (mV) |
|---|---|---|---|---|---|---|
| 1 | 0.610 | 0.941 | 0.29 | 32 (MF6, CMFB1 tail) | −9 (MF1, CMFB2 pair) | 6.15 |
| 2 | 0.796 | 0.127 | 8.12 | 103 (MF6) | −63 (M1, triode) | 52.3 |
| 3 | 0.756 | 0.704 | 6.48 | 86 (MF5) | 139 (MF4) | 33.7 |
| 4 | 0.718 | 0.817 | 3.42 | 69 (MF6) | 148 (MF1) | 1.79 |
| 5 | 0.727 | 0.788 | 4.13 | 78 (MF5) | 144 (MF4) | 2.76 |

Cause: CMFB1 held O1's common mode only to about 47 mV per σ (R23). The fold sinks were fed by one
odd PMOS finger that did not match the tail, and XMB9 (W=1 L=4) set the top sources. Gm2's NMOS then
carried exp(ΔV·gm/I) of their current, which its loads could follow only from about −60 to +40 mV of
O1 error. Sample 1 starved Gm2 and sample 2 pushed it into triode, and OUT's common mode collapsed.
CMFB2 on Gm2's loads was a second common-mode loop in series with CMFB1 (R40).

Fix (commits d2de10b to 9d49e87): one common-mode loop. Gm2's loads sit on a fixed diode, so Gm2
carries about 3 µA a side, and O1 settles wherever XM1/XM2 carry that current. gm2 senses OUT against
VDD/2 and acts on Gm1's NCM, a new port of gm1, gm2 and the core. A fast path keeps the loop near 4 µS
from OUT to FP/FN (R40), and an integrator on 16 pF removes the mismatch of the common-mode currents
at FP/FN, which the fast path alone left at σ = 120 mV at OUT (doc/blocks/gm1.md). The fold sinks'
replica is fed by four of the tail's own fingers, XMB9 has five times the area, and CMFB1, VREF1 and
CMFB2's diode feed are gone. The same quiet command at commit 9d49e87 (extracted core), each draw
another sample because the netlist order changed:

| sample | O1 CM (V) | OUT CM (V) | Gm2 (µA a side) | least margin, gm1 (mV) | least margin, gm2 (mV) | ripple (mV) |
|---|---|---|---|---|---|---|
| 1 | 0.707 | 0.824 | 2.72 | 106 (MB9) | 107 (MF5, sense tail) | 1.92 |
| 2 | 0.710 | 0.793 | 2.88 | 111 (MB9) | 62 (MF6) | 16.3 |
| 3 | 0.708 | 0.814 | 2.88 | 103 (MB9) | 103 (MF5) | 0.87 |
| 4 | 0.712 | 0.787 | 2.99 | 105 (MB9) | 75 (MF6) | 4.85 |
| 5 | 0.712 | 0.809 | 3.19 | 104 (MB9) | 109 (MF6) | 1.50 |

OUT's common mode stays within 23 mV of VDD/2 (0.81 V) in every sample, Gm2 carries 2.7–3.2 µA a
side, and every device keeps at least 62 mV. The ripple row still misses in sample 2, and the
common-mode chain does not set it. Its 10 kHz component falls from 92 mV at 1.5 ms to 34, 16 and
7.4 mV at 2, 2.5 and 3 ms (a time constant of about 0.7 ms), with 150 mV of DC left at OUT by the
DSL. Sample 4 (4.85 mV, 114 mV of DC) decays the same way, and the three samples with less DC are
below 2 mV by 2 ms. So the RRL's convergence after FAST falls sets them (design-review R34); which
part of the RRL limits its rate was not isolated here.
## 25. The RRL's speed spread 1.6 times over the corners, by process and not by temperature
Seen: the RRL loop decks (`benches/blocks/rrl_loop_C.sp`, schematic, commit 8141c14 with the decks of
commit 9d20e68) gave a 25 nA step's 1/e time of 0.27-0.28 ms at ss (-40 C and 85 C alike) and
0.17-0.18 ms at ff; the model's loop time 1/(k_rrl rx gm3) from `signoff sim benches/crossings.toml
model_blocks` read 117-118 us at ss_cold, ss 1.62 V 85 C and ss 1.98 V 85 C, and 63-72 us at ff.
Cause: the integrator's 42 nA reference came from NBIAS through a W/L = 0.42/20 stack against the
bias diode's 2/4, and that ratio moves with process: the tail read 2.9-3.7 nA at ss and 4.5-5.3 nA
at ff (`rrl_dc_C.sp`). Temperature does not move the loop's rate, because Gm1's gm falls with
temperature as the integrator's does (rx = (Ctot/Cfb)/gm1 went from 2.40 to 2.74 MOhm between
ss_cold and ss 1.98 V 85 C). A PTAT tail (I = Ut ln 8 / R) made it worse (attempt 2 in
doc/attempts/fast_after_loops.md). Fix: both NBIAS copies in the RRL (the integrator's reference and
Gm3's tail feed) are series stacks of the bias diode's own unit, W=2 L=4 (commit 80357f8).

## 26. The RRL's mirror gate started up to 0.3 V from its level when RST fell
Seen: `rrl_dc_C.sp` at commit 80357f8: the mirror's gate IA sits 200 mV below IR at ss_cold, 310-320
mV below at ff -40 C and 110-118 mV above at ss 85 C. RST tied IA to IR, so at release the mirror was
shut (cold) or gave about 15 times its current (ss 85 C). At ss 85 C that excess ran through the RST
gate into IR, which fell back 17-20 mV after RST fell (`rrl_loop_ss_hot_*.sp`), and INT stepped 10-11
mV from IR at the release. Cause: IR is a fixed resistor drop from VDD, while IA is the mirror's Vsg
at 2.4 nA, which follows the PMOS threshold over process and temperature. Fix: during RST a PMOS
diode at 51 times the mirror's W/L, carrying 25 times the tail, presets IA (commit 2a8be9a). IA now
starts 18-27 mV below its balance level at every corner, IR moves 3 mV after RST and INT steps 3-6 mV.
## 27. CHin's near-threshold on-resistance split the two edges' glitch areas
Seen: design-review R33 and R36 (quiet at ss_cold, +50 mV, a mismatch draw outside CI's five: ripple
6.32 mV, the two edges' areas 1106 and 728 mV·µs). `benches/blocks/chop_in_mc.sp` with chop_tg's
quads at ss_cold (40 quads, kit mismatch): R_on 13.5 kΩ, σ 1.6 kΩ, σ(ΔRon) 3.45 kΩ for
ΔRon = Ron1 + Ron2 − Ron3 − Ron4. Cause: at ss_cold CHin's nfets pass 0.81 V about 0.1 V below
threshold, so R_on moves 2.4 % per mV of Vt, and the P1→P2 and P2→P1 edges move Cin's charge through
different gate pairs. Fix: CHin is its own cell, chop_in, whose nfet gates are boosted to about VDD
above the inputs (doc/blocks/chop_in.md): σ(ΔRon) 16 Ω in the same bench.

## 28. The first boosted CHin pushed 4.6 fC into one side at each edge
Seen: `benches/blocks/chop_in_q.sp` at tt, dq = q_y − q_z of 4.6 fC (9.5 fC at ss_cold) against the
1 fC budget, always on the side of the B-side main nfet. Cause: the main and dummy lines of a phase
were driven by two plain NORs from P1 and P1B, and P1 leads P1B, so both lines were high for a few ns.
The rising dummy line's restore nfet, still gated on by the main line, clamped it to B and pushed its
boost charge into B and on through the main nfet that was still closed. Fix: the two NORs of a phase
are cross-coupled (each takes the other's output as a third input), so a line rises only after its
partner has fallen: 0.64 fC at tt and 0.45 fC at ss_cold (0.73 and 0.53 fC with the 400 fF boost
capacitors).

## 29. The drawn boost lines rose too little and coupled into one side
Seen: `signoff sim signoff/commuta.toml quiet --corner tt --samples 0 --at voff=0.05 -j 1` on the
extracted core, with CHin drawn on one set of rails (uncommitted; the areas from
scripts/edge_areas.py): edges 1367 and 1190 mV·µs, ripple 3.2 mV (1255 and 1199 mV·µs, 0.68 mV at
commit 8141c14). The extraction gave G1's rail 12.3 fF to TINN and 0.3 fF to TINP (an 18 fC kick
into one Cin at each rise of G1), and with the rails reordered the start stack's mid node S1 11.7 fF
to INN only, B's join column 5.5 fF to G1. The lines carried 60-70 fF of rails and rose only 1.0 V
(G2) and 1.1 V (G1) at tt with 100 fF boost capacitors. Cause: rail_cell runs every rail over the
whole cell, and the drive and the capacitors made it 120 um wide. Fix: CHin is drawn in two tiers
(the quad alone on short rails, the drive below it), the inputs' rails and join columns sit between
supply rails, and the boost capacitors are 400 fF (lines 1.45-1.50 V above the inputs at tt).

## 30. With CHin boosted, the extracted core's two edges differ by 400 mV·µs at any offset
Seen: `signoff sim signoff/commuta.toml quiet --corner tt --samples 0 --at voff=0.05 -j 1` at commit
c4e5c89 (extracted core): edge areas 22 and −402 mV·µs (scripts/edge_areas.py), a square wave of
−7.8 mV between the halves, ripple 9.8 mV (0.68 mV at commit 8141c14). The same with `--schematic`
(commit f9f9fce): −639 and −660 mV·µs, ripple 0.4 mV. Copies of the run deck of commit f9f9fce with
voff set to 0 and to −0.05 gave 89 and −376, 73 and −372 mV·µs, so the difference does not follow the
electrode offset. It grew with the boost (347 mV·µs with the lines 1.0-1.1 V above the inputs, 481 at
1.45-1.50 V), and at ss_cold it is 364 mV·µs (659 and 295).
Cause, as far as found: coupling capacitance in the extraction, but no one group of it. In copies of
the extracted netlists of commits f9f9fce and c4e5c89 (scratch runs at tt, +50 mV): with every
coupling between two signal nets set to zero (those to VDD and VSS kept) the edges were −256 and −260 mV·µs. With only the couplings that touch CHin's own nets
(boost lines, plates, restore and start nodes) set to zero, or only those of O1P/O1N, FP/FN, OUT,
OUTPR/OUTNR and TFBP/TFBN, or of Gm1's inner nodes, or of THPP/THPN, HPY/HPZ and VDP/VDN, or of NBIAS,
VCMI and PD, or of the clock lines, the difference stayed at 380-500 mV·µs. With every coupling that
touches INN, INP, TINP, TINN, GP or GN set to zero it was 382, and with all the others set to zero 151.
The difference comes with a square wave between the halves (the step printed by
scripts/edge_areas.py: −7.8 mV at tt, −0.4 mV on the schematic), and in the one sample of
`quiet --corner ss_cold --samples 5 --at voff=0.05` (commit c4e5c89) whose square wave stayed large
(+58.8 mV, ripple 37 mV) the two edges were equal (793 and 798 mV·µs). So the difference looks like
the RRL's own correction turning over at each edge, against a gate-side offset that the extracted
CHin brings, rather than a mismatch of the signal charges' timing. This was not confirmed.
Cause, found afterwards: the drive tier's rails were ordered by first use, so several lines of one
phase ran beside a line of the other phase whose partner had no such neighbour. The extraction of
commit c90892a (CHin drawn as at c4e5c89; `signoff run signoff/core.toml --only pex,lvs` in a
worktree) gives, against the same coupling with the phases exchanged: G2 to G1D 35.6 fF (G1 to G2D
0.5 fF), K2 to K1D 16.4 fF (0.7), K1 to P2RB 13.1 fF (K2 to P1RB 0.3), K1D to NK2, K1 to S2D, G2D to
S1, S2 to S1D and K2D to P1R 12.6-12.8 fF each (0.1-0.4 fF), G2D to P2R 6.5 fF (0.3). The square
wave was the RRL's answer to the edge difference and not its source: CHsns's demodulated mean is
zero when the step between the halves is −2(A_rise − A_fall)/T, −8.5 mV for the areas above against
−7.8 mV seen. The same quiet command at commit c90892a (the worktree, extracted core) reads 24 and
−382 mV·µs, step −7.5 mV (−8.1 mV by the formula), ripple_mvpk 9.41 mV, out_glitch_mv 91 mV.
Fix: the drive tier is drawn symmetric between the phases (commit cb49d21, layout/core.py): every
band and the joins read the same backwards with G1 and G2, G1D and G2D, K1 and K2, S1 and S2 and the
clock rails exchanged. In its extraction no coupling between two signal nets differs from its phase
partner by more than 2.1 fF (K1 to S1D); the rails that still differ by 11-13 fF run against VDD,
VSS and PD, which do not move while the chopper runs. Core LVS passes (`signoff run
signoff/core.toml`). After, `signoff sim signoff/commuta.toml quiet --corner tt --samples 0 --at
voff=0.05 -j 1` at commit cb49d21 (extracted core): edges −288 and −325 mV·µs, step −0.75 mV
(scripts/edge_areas.py; −0.75 mV by the formula), ripple_mvpk 0.83 mV, out_glitch_mv 56 mV. The edge
difference of 37 mV·µs is within the 175 mV·µs of glitch_diff. With --at voff=-0.05 (the same
commit) the edges are −290 and −305 mV·µs, ripple_mvpk 0.65 mV, so they no longer depend on the
offset at tt. Other corners and mismatch samples are in doc/attempts/ripple.md, attempt 9.

## 31. OUT's DC compressed the RRL integrator, and the ripple decayed with 0.7-1.3 ms
Seen: quiet at ss_cold, +50 mV (`signoff sim signoff/commuta.toml quiet --corner ss_cold --samples 5
--at voff=0.05 -j 2`, extracted core, commit 9d49e87): samples 2 and 4 carried 150 and 114 mV of DSL
DC at OUT, and their 10 kHz component decayed with about 0.7 ms through the window (16.3 and 4.85
mV). The crossings showed the same with 151 and 240 mV of DC (doc/crossings.md). The RRL loop deck
at ss_cold (`cd benches/blocks && ngspice -b rrl_loop_ss_cold.sp`, schematic, the cell of commit
6f6ebc5 with the decks of commit 35b8795) gave a release 1/e time of 0.152 ms and 0.09 % of the
offset current left at 2.1-2.2 ms without DC at OUT. With 200 mV of DC from the start these read
0.956 ms and 30 %, and the 25 nA step that follows never crossed its 1/e level (38 % of the offset
current left at 3.2 ms). With 200 mV arriving at 0.6 ms, 7.9 % was left at 2.1-2.2 ms.
Cause: CHsns was DC-coupled to OUT, so it turned OUT's DC into a square wave of the same size at the
integrator's gates. The weak-inversion pair is linear over about ±2nUt (±55 mV at -40 C), and driven
past that every half period its mean gm falls as sech²(V_dc/(2nUt)).
Fix: sense capacitors between OUT and CHsns (2.2 pF a side), their far plates held on a local common
mode CMS during RST (commits 35b8795, 0d3bbc7). The chopper's swap of the gates' own capacitance
removes the DC that reaches XP/XN after the release (doc/blocks/rrl.md). The same deck on commit
0d3bbc7 gives 0.150 ms and 0.08 % in all three cases at ss_cold (0.168 ms and 0.04 % at tt, 0.171 ms
and at most 0.02 % at ff_hot). The common mode CMS of that commit was too weak (32).

## 32. The sense capacitors' common mode stood 0.5 V high after RST at ss_cold
Seen: quiet at ss_cold on commit 0d3bbc7 (`signoff sim signoff/commuta.toml quiet --corner ss_cold
--samples 5 --at voff=0.05 -j 2 --out build/q_ssc_p50`, extracted core): rst_after_bias read
21.75-35.75 us against 50 in every sample, with the RRL's IR the slowest reset level, and the ripple
read 4.51, 1.85, 12.7, 1.87 and 3.74 mV (11.4 mV in sample 3 at -50 mV). In sample 3 at +50 mV
(rerun with the RRL's nodes saved) OUT's common mode rose from 0 V to about 1.3 V within 140 us of
PD's fall, and XP, XN and CMS went with it to 1.59 V. The 5.5 nA of CMS's sink brought them back
only to 1.19 V by RST's fall (0.78 V is its level). After the release XP/XN kept that common mode
(1.21 V at 3 ms), and the integrator left INT 8 mV from IR while about 10 mV of demodulated ripple
(π/4 of 12.7 mV) stood at its input. During RST IR sagged 100 mV and was still moving when RST fell.
We read this as the pair, its gates near VDD and its tail off, tying INT to IA's preset. The loop
deck at ss_cold with OUT's common-mode wake-up added (commit 98e0cac's deck on commit 0d3bbc7's
cell) shows the same: CMS 1.26 V at the release, XP/XN at 1.26 V at 2.1 ms, 47 % of the offset
current left, IR moving 14.5 mV in the last 50 us of RST.
Cause: CMS is a PMOS diode, which restores CMS at once when OUT pulls it down, but only its 5.5 nA
sink brings it back when OUT pushes it up through 2 C_s (4.4 pF), about 0.07 V per 100 us at
ss_cold. After RST the back-to-back diodes hold nothing, so the common mode at the release stays.
Fix: during RST CMS sinks 20 more units (W=100 L=2, about 110 nA; commit 98e0cac). The loop deck at
ss_cold then gives CMS 0.62 V at the release, XP/XN at 0.60 V, 0.08 % left and IR within 0.25 mV
over the last 50 us of RST. Quiet at ss_cold, +50 mV, on commit 98e0cac: ripple 0.88, 2.49, 0.14,
1.81 and 2.64 mV, rst_after_bias 117.75-142.75 us.

## 33. The edges' offset-dependent area follows R_hp's process corner
Seen: on the extracted core (commit 1460ef1, R_hp 885 µm) D = (A(+50 mV) − A(−50 mV))/2 of each
chopper edge's area at OUT is about +660 mV·µs at ss_cold, 0 at tt and −400 at ff_hot. Attempt 1 in
doc/attempts/glitch_edge.md showed that no single length of R_hp keeps every corner within the 600
mV·µs rows. On the schematic (`signoff sim signoff/commuta.toml quiet --corner tt,ss_cold,ff_hot
--samples 0 --at voff=0.05,-0.05 --schematic -j 2`, commit 1460ef1) D is −669, −44 and −1188
mV·µs (rise edge) at tt, ss_cold and ff_hot.
Cause: R_hp (res_high_po) reads 881.5, 943.1 and 803.6 kΩ at tt, ss_cold and ff_hot, but the 100 kΩ
source that times Cin's charge stays fixed. With R_hp's length set at ss_cold and ff_hot to give tt's
881.5 kΩ (scratch copies of the same decks), D is −700 and −542 mV·µs, a spread of 158 against 1144
mV·µs. CHdsl's plain transmission gates are not the cause. With CHdsl a chop_in the spread was 1127
mV·µs (attempt 2).
Fix: none yet. CHdsl stays chop_tg. The options are a per-part trim of R_hp, which moves D by 73-93
mV·µs per %, or a Chp path whose timing does not rest on a kit resistor.

## 34. With the RRL's sense capacitors, zin fell below its row at ss_cold
Seen: `signoff sim signoff/commuta.toml zin --corner ss_cold -j 1` (extracted core): 3.9457 MOhm
against 4 on the cell of commit 74d4494, 4.0952 MOhm one commit before the sense capacitors
(1460ef1).
Cause: before the sense capacitors the RRL integrated the signal. CHsns, DC-coupled to OUT, turned
OUT's 100 Hz baseband into a 10 kHz square wave at the integrator, INT ramped within each half
period, and Gm3 fed the ramp into FP/FN. The main loop cancelled it with a gate residual of the
input's sign (37 uV per mV of input at the edges) while OUT sagged 6 % towards each edge, so Cin
gave back 3.5 % of each edge's charge before the next one. The 4.0952 MOhm was flattered by that
error. With Gm3 off, the DC-coupled sense reads 3.9414 MOhm, and with the RRL taking nothing from
OUT 3.9430 (doc/attempts/zin.md 6). With the sense capacitors the gates are within 1 uV of their
mark at every edge, and 3.946 MOhm is the input network's own figure. Each edge takes 12.04 fC for
1 mV, so C_eff = 12.0 pF against Cin = 11.45 pF at ss (cap_mim at its high corner, 114.5 fF a unit
against 100 fF at tt) and 288 fF of TIN wiring. On this bench zin is about 1/(2 f_ch C_eff) - 2 R_s,
and the row at ss_cold needs C_eff of at most 11.9 pF.
Fix: none in the RRL, whose sense capacitors stay. The row needs about 0.15 pF less on each TIN
node at ss_cold (0.4 pF for 2 % of margin). Units of 6.84 um instead of 6.92 (2.2 % less area), set
in a scratch copy of the extracted netlist with the wiring unchanged, read 4.0359 MOhm, but the
specification sets Cin at 10 pF, so the units stay at 100 fF. What is left is the TIN wiring, and
with none at all the same formula gives about 4.05 MOhm at ss_cold, so the row is tight by
construction at 10 kHz with the kit's MIM corner. The wiring is to be cut in the core's redraw
(issue 14). zin stays in signoff/pending.

## 35. The still-chopper benches left CHin open
Seen: the loop bench read pm_dm 38.6 deg at 70 kHz at ss_cold (43.8 at ss_passlow) and the noise
bench 3.96 uVrms at ss_cold, while the chopped circuit showed nothing of either. The .op of the
ss_cold loop deck had CHin's gate lines G1 and G2 at about 35 uV.
Cause: the loop and noise benches hold the clock still. CHin's nfet gates are boost capacitors'
top plates that rise only on a clock edge, so with no edge every line stays near 0 V and CHin's
nfets are off. At the slow, cold corners its pfets are off as well, the input side floats, the
feedback factor rises and the crossover moves up. The noise run loses the path from the source.
Fix: both benches hold the two high lines of the held phase 0.85 VDD above their input, by a
controlled source in the bench (meas.netlist.chin_hold, tests/test_chin_hold.py). The low lines
are led to their input by their own restore nfets. Commit 762b605, extracted core,
`signoff sim signoff/commuta.toml loop --corner ss_cold -j 1` and `... loop noise --corner tt,ff_hot -j 4`:
pm_dm 65.0, 67.1 and 68.3 deg at ss_cold, tt and ff_hot (crossover 33.0, 32.9 and 35.6 kHz); noise
`... noise --corner ss_cold -j 1`: 0.723 uVrms at ss_cold, 0.811 at tt and 0.906 at ff_hot.
