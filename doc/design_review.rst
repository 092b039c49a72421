Design review table
===================

Each finding of the reviews of Commuta (the design review of the plan, R1–R8; the second review
of the plan, cases 1–5; the review of the first circuit, R9–R19; the review of its revision,
R20–R22; the review of the corners, the drawn core and the model, R23–R35; the review of the
revised plan, R36–R40) and each finding met since, with the failing case, its severity, the fix or the reason
for none, the test or run that covers it, and its state. Runs are ``signoff sim`` or ``signoff run``
of the configurations in ``signoff/``; the commit and the figures of the run that closes a finding
are in the README's table of results. Figures are from the schematic unless they say extracted.

States: **closed** (the fix is in and its run or test shows it at every corner the row names),
**partly** (the fix is in, part of it is shown, the rest stands in ``signoff/pending``), **open**
(stands in ``signoff/pending``), **withdrawn** (a change that must not be built).

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 27 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R1
     - ±50 mV offset: the chopped Chp loads the DSL's gm-C node like 50 MΩ carrying about 10 nA;
       the servo leaks away after FAST and OUT rails
     - high
     - a buffer on each side of the DSL integrator drives CHdsl, R_hp and Chp
     - chain at ±50 mV, every corner; the dsl bench
     - closed at tt in hand runs; corners in the run of the README
   * - R2
     - a gain fit with no offset term gives −46 dB with ±50 mV of electrode offset
     - high
     - the gain is fitted on the tone alone (vs), with a constant and a ramp
     - tests/test_meas_chain.py (gain ±100 with ±50 mV of DC in both orders, 0° and 90°)
     - closed
   * - R3
     - FAST follows part of the 200 Hz tone and freezes it as DC (up to 49 mV at OUT)
     - high
     - none reaches 1 %: the term stays in track_err, chain runs 0° and 90°, track_ac_pct and
       out_dc_mv are printed; attempts in doc/attempts/settle.md
     - chain at both phases
     - open (settle)
   * - R4
     - Chp's charge reaches the gates 50 times sooner than Cin's: a 77 mV spike at ±50 mV
     - high
     - R_hp ≈ 1 MΩ a side, now between CHdsl and the Chp plates; R_fb does the same for Cfb
     - project row gate_spike (at most 20 mV) at every corner
     - partly: gate_spike 2.3-4.6 mV in hand runs at tt and ff_hot; rows in the run of the README
   * - R5
     - no source divider in the gain; the input impedance is the tightest row
     - medium
     - Cin = 100 units; the top plates face the input; the drawn array's top-plate parasitic is
       printed (tin_par_ff)
     - zin at every corner (extracted array); capbank bench
     - closed: top-plate parasitic 63 fF (doc/attempts/zin.md, attempt 3); zin 4.05 MOhm at ss_cold with the whole core
       extracted (hand run, commit 7d8e24e)
   * - R6
     - reset opens the main loop while the integrators run fast; OUT rails and the DSL slews
     - high
     - RST holds both integrators; FAST slew ≥ 2 V/ms; n_fast chosen from the ss_cold run
     - chain at ss_cold
     - partly: n_rst = 3 from the reset levels' settling at ss_cold (row rst_after_bias, doc/seq.md); no n_fast
       meets fast_after_loops (pending)
   * - R7
     - leakage drives the slow DSL at ff_hot: 0.5 mV of OUT drift over the window
     - high
     - common-mode leakage on the integrating nodes (T-switches, mirrored diffusions), C ≈ 135 pF
     - dsl bench, project row dsl_drift
     - closed at ff_hot in hand runs: the redesigned DSL drifts 0.23 uV (commit 7d8e24e); 2.9-6.1 uV at the
       crossings (pending crossings_dsl_drift)
   * - R8
     - the DSL's kT/C noise is 0.33 µVrms at 30 pF; folding the whole .noise result folds baseband
       sources
     - high
     - C ≈ 135 pF a side; frames device by device (R10)
     - noise at every corner (vn_dsl)
     - closed in hand runs: 0.81 / 0.74 / 0.91 uVrms at tt / ss_cold / ff_hot with the core extracted and the
       redesigned DSL (commit 7d8e24e)
   * - Case 1
     - the gate reset traps the electrode offset as a differential charge
     - high
     - chopgate closes every switch of CHin and CHfb during RST; the gate reset opens first
     - project row gate_dc (at most 2 mV)
     - closed at tt (gate_dc 1-20 uV in hand runs)
   * - Case 2
     - the DSL's allowed leakage drives OUT 26 mV off over 100 ms
     - high
     - as R7
     - dsl bench, project row dsl_drift
     - closed at ff_hot in hand runs (as R7)
   * - Case 3
     - ripple and impedance can pass without the extracted core
     - medium
     - the whole core (capacitor array, choppers, chopper gate, gate bias, Gm1, R_fb, R_hp) is
       drawn, and every whole-circuit bench simulates its extraction
     - signoff/core.toml (DRC, LVS, cap_ratio); quiet and zin
     - closed: every whole-circuit bench simulates the extracted core (its misses are their own rows)
   * - Case 4
     - the source resistance reduces the gain (39.60 dB without R_fb)
     - high
     - R_fb (11 MΩ) in series with CHfb: the feedback charge arrives with the input's time
       constant
     - gain rows at every corner
     - closed in hand runs: R_fb re-sized to 5.6 MOhm for its distributed capacitance (doc/failures.md 12); 39.86-40.09 dB at three corners
   * - Case 5
     - the DSL buffer was budgeted for the average current, not the edge charge
     - medium
     - buffer tails ≥ 2 µA (R22)
     - gate_spike at every corner
     - closed in hand runs (buffer tails 2 uA)
   * - R9
     - Gm1's noise is the fold sinks' flicker noise (1.57 µVrms at tt)
     - high
     - long fold sinks degenerated by kit poly, FP ≥ 0.40 V, longer top sources
     - noise at every corner, the largest shares in its log
     - closed: vn_gm1 0.29 / 0.23 / 0.34 uVrms at tt / ss_cold / ff_hot
   * - R10
     - the noise bench folds the cascodes and CMFB1, which sit after CHout, and folds a fit
     - high
     - frames device by device by their place against CHout; each device's own spectrum to
       500 kHz is folded
     - tests/test_model_fold.py (the 1000 µm² pair of the chopper chapter, section 9.1),
       tests/test_noise_bench.py; noise at every corner
     - closed at tt in hand runs; corners in the run of the README
   * - R11
     - the DSL buffers' flicker noise reaches the input unshaped (0.95 µVrms)
     - high
     - large PMOS input devices in the buffers
     - noise (vn_dsl) at every corner; buffer .noise block bench at 85 C
     - closed at tt in hand runs; corners in the run of the README
   * - R12
     - the RRL's own offset leaves 13 mV of ripple at 3σ and the loop is slow
     - high
     - integrator sized for σVos ≤ 0.4 mV with a gain ≥ 100; Gm3's tail on its own source
     - quiet, five samples at every corner; rrl block benches
     - closed at tt in hand runs; corners in the run of the README
   * - R13
     - at ff_hot the RRL is released on an unsettled reference: 555 mV of ripple at 0.6 ms
     - high
     - a reference settled before RST falls
     - chain and quiet at ff_hot; rrl release bench
     - closed at tt in hand runs; corners in the run of the README
   * - R14
     - the DSL leaks (5.8 mV over 6 ms), steps at the mode switch (−210 mV) and follows the higher
       output in its CM sense
     - high
     - T-switches, make-before-break of the FAST branches, a resistive CM average into a
       two-input pair
     - dsl bench (dsl_drift, dsl_mode_step); quiet
     - closed at tt in hand runs; corners in the run of the README
   * - R15
     - gate_spike read on a 0.5 µs grid (5.4 against 17.8 mV); the gain fit had no ramp term
     - medium
     - gate_spike and gate_dc on the simulator's own points; the gain fitted with a constant and a
       ramp, drift_mv_per_ms printed; R_hp on the Chp plates
     - tests/test_meas_chain.py (a 50 ns spike, a ramp under the tone, repeated raw times)
     - closed
   * - R16
     - OUT jumps +213/−68 mV at every chopper edge and no figure reports it
     - medium
     - out_glitch_mv printed from chain (largest excursion of OUT from its period mean)
     - tests/test_meas_chain.py (a known glitch in both orders); chain
     - closed at tt in hand runs; corners in the run of the README
   * - R17
     - CMFB1's and CMFB2's tails in triode at every corner
     - medium
     - lower Vgs in the CMFB pairs, VCP re-centred, every device checked at the crossings
     - gm1 margin block bench; stab_cm
     - closed at tt in hand runs; corners in the run of the README
   * - R18
     - settle cannot reach 1 % (the R3 bound, 44 % of the peak at the worst phase)
     - high
     - none; attempts recorded, the row printed as unmet with its best figure
     - chain; doc/attempts/settle.md
     - open (settle)
   * - R19
     - CI pinned a patch version that apt does not serve
     - low
     - scripts/setup.sh installs what the tests need at apt's and pip's own versions; the README's
       set-up command and .ci/run both call it
     - .ci/run on a clean clone
     - closed
   * - R20
     - chopping the DSL integrator's output breaks the servo
     - critical
     - withdrawn change: the buffers drive CHdsl; nothing that the integrator drives is chopped
     - chain at ±50 mV
     - withdrawn
   * - R21
     - a sense capacitor does not remove the RRL integrator's offset
     - high
     - withdrawn claim: the integrator's offset is met by area and gain
     - quiet under mismatch
     - withdrawn
   * - R22
     - slow DSL buffers would set Chp's timing instead of R_hp (19 mV more at the gates)
     - medium
     - buffer tails ≥ 2 µA
     - gate_spike at every corner
     - closed in hand runs
   * - R23
     - quiet at ss_cold, +50 mV, samples 1 and 2: ripple 6.15 and 52.3 mV; O1's common mode −118 and
       +64 mV from VREF1, Gm2 starved (0.36 µA) or in triode (8.2 µA)
     - critical
     - the sinks fed from the tail's own fingers, the top sources' feed lengthened, Gm2's current set
       by its own loads and one common-mode loop from OUT to Gm1's NCM, CMFB1 and VREF1 removed
       (doc/failures.md 24, with the per-sample table before and after)
     - quiet at every corner, five samples; loop (stab_cm); scripts/sample_levels.py
     - closed: quiet at ss_cold ±50 mV, five samples (hand runs of commit 74d4494's cells), ripple 0.18-2.36 mV; stab_cm in the .ci/run named in the README
   * - R24
     - settle cannot reach 1 % for any untuned servo (the R18 bound confirmed by a linear program)
     - high
     - none for the row: the lock's out_of_reach records copied into signoff/ unchanged (commit
       8141c14); doc/attempts/settle.md
     - chain (settle printed at every corner)
     - open (settle, out of reach)
   * - R25
     - the DSL's FAST path holds OUT 59 mV per sigma off, mostly from the slew booster
     - high
     - none in this issue: it is issue 15's (the booster's dead zone, shared CM devices, FAST
       auto-zeroed)
     - quiet (vos), fast_after_loops
     - open (dsl_sigma_vos)
   * - R26
     - the DSL's slow path has 19 mV per sigma at OUT and nothing measures it
     - high
     - none in this issue: issue 15 (the slow path chopped or auto-zeroed) and issue 13 (the model's
       σVos_dsl from a mismatch run)
     - quiet (vos) once the slow mode is settled
     - open (dsl_sigma_vos)
   * - R27
     - the model's wake-up agreement cannot fail (3.08 % = 50 µs / 1.625 ms on both sides)
     - high
     - none in this issue: issue 13
     - model (model_wake)
     - open (model_wake)
   * - R28
     - the DSL drifts 6.1 µV in 6 ms at ss_cold, twelve times its row
     - medium
     - none in this issue: issue 15 (the row judged at every corner)
     - dsl bench; doc/crossings.md
     - open (crossings_dsl_drift)
   * - R29
     - the capacitor array is not common centroid (Cin± 3.4 µm, Chp± 17 µm, Cfb± 43 µm apart)
     - medium
     - none in this issue: issue 14 (each row split at the axis, centroids asserted)
     - layout/core.py (to come)
     - open (core_common_centroid)
   * - R30
     - the core's channel couples one side of each pair (FP–O1N 31.0 fF against FN–O1P 0.6 fF)
     - medium
     - none in this issue: issue 14 (mirrored halves, a test of C(xP, yN) = C(xN, yP) within 1 fF)
     - the extraction (to come)
     - open (core_common_centroid)
   * - R31
     - layout/core.py has grown into a placer and router
     - low
     - none in this issue: issue 14 (one short script drawing each half once and mirroring it)
     - make layout; signoff run signoff/core.toml
     - open (core_common_centroid)
   * - R32
     - small records out of date (antenna and density rules not listed, the README's pair area, the
       layout picture's commit, the array fault's offset, the model's gain term, the model fault's
       two fields)
     - low
     - none in this issue: issue 13 takes the model's records
     - —
     - open (small_records)
   * - R33
     - quiet at ss_cold, +50 mV, a draw outside CI's five: ripple 6.32 mV, edges 1106 and 728 mV·µs;
       −50 mV never run for the row
     - high
     - each edge's glitch area and their difference printed by quiet and chain (meas/glitch.py);
       project rows ripple_neg (−50 mV, five samples, every corner) and glitch_diff, glitch_rise and glitch_fall at
       ±50 mV; CHin boosted and its drive tier drawn symmetric (R36), the RRL's sense capacitors (doc/failures.md 31, 32); the two edges' difference left at 6-118 mV·µs
     - quiet at ±50 mV, five samples, every corner; tests/test_meas_glitch.py
     - partly closed: ripple met at ±50 mV at every corner and at the eight crossings in hand runs (0.17-2.36 mV); glitch_diff misses its 25 mV·µs (pending glitch_*)
   * - R34
     - at ss, 1.98 V, 85 C the RRL is 2.3 times slower (τ 490 µs) and a sample reads 6.48 mV
     - high
     - the RRL's tails from series stacks of the bias unit, so gm_int/gm1 holds over temperature;
       the mirror preset by a replica during RST (doc/failures.md 25, 26; doc/blocks/rrl.md); the
       crossings run extended to ss at 85 C and ff at −40 C (benches/crossings.toml, doc/crossings.md)
     - make crossings (not in CI); quiet; fast_after_loops
     - closed for the ripple: `make crossings` at commit 74d4494, ripple 0.25-1.86 mV at the eight crossings with two samples (doc/crossings.md); fast_after_loops still open (the DSL's DC)
   * - R35
     - a copy of a run deck draws another mismatch sample
     - low
     - scripts/rerun.sh reruns a run folder with its own start-up file (named in doc/failures.md)
     - used for the scratch reruns of doc/failures.md 24 and 30
     - closed
   * - R36
     - CHin's on-resistance mismatch sets the edges' glitch difference: CHin's nfets pass 0.81 V
       0.1 V below threshold at ss_cold, σ(ΔRon) 3.45 kΩ
     - critical
     - CHin's gates bootstrapped (chop_in, doc/blocks/chop_in.md): σ(ΔRon) 14.7 Ω at ss_cold in benches/blocks/chop_in_mc.sp (schematic); the drive tier drawn symmetric so the extracted edges match (doc/failures.md 27-30)
     - benches/blocks/chop_in_mc.sp (σ(ΔRon)); quiet at ±50 mV
     - closed: edge differences at most 118 mV·µs where they were 272; the rest is R38 and R_hp's corner (doc/failures.md 33)
   * - R37
     - a FAST transconductor chopped at a sub-multiple of fch freezes part of its offset
     - high
     - none in this issue: issue 15 (FAST auto-zeroed during RST, only the slow path chopped)
     - —
     - open (dsl_sigma_vos)
   * - R38
     - a chopped slow path turns OUT's glitches and ripple into DC through its own lag
     - high
     - each edge's glitch area bounded (glitch_rise and glitch_fall rows) as well as their difference; the chopped
       slow path itself is issue 15's
     - quiet at ±50 mV
     - open: each edge's area reads up to 1280 mV·µs at ss_cold, −50 mV, and follows R_hp's process corner against the fixed source (pending glitch_*; doc/attempts/glitch_edge.md 1-2)
   * - R39
     - the current budget is stale (Gm1 counted 12 + 1 µA, 21.2 µA in the netlist, 36.6 µA drawn)
     - medium
     - recounted from the measured current with CMFB1 and VREF1 removed (doc/blocks/gm1.md)
     - chain (idd_active) at every corner
     - closed: idd_active in the .ci/run named in the README
   * - R40
     - two common-mode loops in series fight for one node (CMFB1 as strong as CMFB2)
     - medium
     - one common-mode loop: CMFB2 senses OUT and acts on Gm1's NCM at most 5 µS from OUT to FP/FN;
       CMFB1 removed; loop.py breaks that loop
     - loop (stab_cm) at every corner
     - closed: stab_cm at every corner in the .ci/run named in the README
   * - F1
     - the gain read 2.8 % high (schematic) and 5 % high (drawn cells extracted)
     - high
     - R_fb's distributed capacitance delayed the feedback charge; R_fb 11 to 5.6 MOhm
       (doc/failures.md 12)
     - gain rows; hand runs at three corners
     - closed in hand runs
   * - F2
     - the redesigned DSL left hundreds of mV at OUT after FAST in the whole circuit
     - high
     - not found; the first cut's integrator is shipped with the new buffers (doc/failures.md 13)
     - chain
     - closed: the FAST loop oscillated through the booster and its 50 us filter; a degenerated booster
       with its own 10 us filter (doc/failures.md 13); chain 39.94-40.20 dB at three corners
   * - F3
     - Cin/Cfb of the drawn array read 102.5 differentially; 0.4 mV of gate DC from the drawn gate
       bias
     - medium
     - shielded top plates under the Chp and Cfb lines; the gate bias drawn as two mirrored halves
       (doc/failures.md 9-11)
     - cap_ratio (99.7); chain gate_dc
     - closed
   * - F4
     - 0.75 mV of DC on the gates with the whole core extracted
     - high
     - the gate bias's GP drop ran beside RST's (9.8 against 3.0 fF); GP and GN now drop at its outer
       ends and the shared nets at the axis (doc/failures.md 17)
     - chain gate_dc (0.001 mV at tt, hand run, commit b3332f9)
     - closed in hand runs
   * - F5
     - CMFB1's margin 43.0 deg at ff_hot with the whole core extracted
     - high
     - about 180 kOhm of poly in each CMFB1 pair source (doc/failures.md 17)
     - stab_cm (61.5 / 77.6 / 62.4 deg at tt / ss_cold / ff_hot, hand run)
     - closed in hand runs
   * - F6
     - with the whole core extracted, the chopper-edge glitch at OUT (289 mV at tt) puts 6.2 mV of
       10 kHz into the wake-up runs and 9.7 mV into quiet at ss_cold
     - high
     - P1 and P1R coupled 6.5-21 fF into the N side's HPZ, O1N, TINN and TFBN and under 1 fF into the
       P side's; the core's channel and each part's drops were reordered (doc/failures.md 21)
     - settle_ripple (0.10-1.47 mV at every corner and condition, ``.ci/run`` of commit 3102e0c); ripple
       with no mismatch (0.58 mV at ss_cold, hand run of commit 3543761)
     - closed; the ripple row stays open on F8
   * - F8
     - ripple 52.2 mV at ss_cold in one mismatch sample: CMFB1 holds Gm1's output common mode 58 mV
       above VREF1, Gm2's loads cannot follow and OUT's common mode falls to 0.12 V
     - high
     - none yet; a four times larger feed of the sink replica brought the sample to 13.1 mV and was
       not kept (doc/failures.md 22, doc/attempts/ripple.md attempt 6)
     - ripple (quiet, five samples at ss_cold)
     - open (ripple, rrl_ss_cold)
   * - F7
     - power-down current 0.24 uA at tt and 0.20 uA at ss_cold, above the 0.015 uA at ff_hot where
       the row is judged
     - low
     - the DSL booster's input dividers had no power-down switch; a PMOS switch that PD opens
       (doc/failures.md 20)
     - pd at tt, ss_cold and ff_hot (0.0010 / 0.0008 / 0.0144 uA, hand run)
     - closed in hand runs
   * - FL1
     - planted logic fault tests/faults/seq_counter_wraps.patch: the cycle counter wraps at its 64th
       edge, so RST and FAST rise again
     - test
     - a [[fault]] of signoff/commuta.toml that seq_bench must fail
     - seq_bench (1460 failures with the patch, scratch copy, ``bash benches/seq.sh``); the fault
       check of ``signoff run signoff/commuta.toml`` in the ``.ci/run`` of commit 3102e0c
     - caught
   * - FM1
     - planted circuit fault tests/faults/rrl_gm3_tail_tenth.patch: Gm3's tail in the RRL drawn at a
       tenth of its width, so its range is about a tenth
     - test
     - a [[fault]] of signoff/commuta.toml that the model's row model_ripple must fail
     - model_ripple (44.0 and 39.9 mV at tt and ff_hot with the patch, against 1.4 mV; hand runs of
       model_blocks on a patched copy); the fault check of the ``.ci/run`` of commit 3102e0c
     - caught
   * - F9
     - the model bench's transient ran without its sequencer in CI: ngspice lowercased the absolute
       path of the sequencer's image, which had capitals in the CI folder's name
     - medium
     - the image is linked into the run folder under a lower-case name (doc/failures.md 23)
     - tests/test_model_params.py (a run folder with capitals); the model bench ran at every corner in
       the ``.ci/run`` of commit 2af9cce (model_wake 3.08 % at tt; not decided at ss_cold and ff_hot)
     - closed (model_wake stays open)
   * - F10
     - the loop and noise benches hold the clock still, so CHin's boost capacitors never see an edge:
       every boosted gate line sat near 0 V and CHin was open (pm_dm 38.6 deg at 70 kHz and noise
       3.96 uVrms at ss_cold, both the bench's)
     - high
     - the benches hold the two high lines of the held phase 0.85 VDD above their input
       (meas.netlist.chin_hold; doc/failures.md 35)
     - tests/test_chin_hold.py (an ngspice case of known answer); stab_main 64.96-68.27 deg and noise
       0.723-0.906 uVrms at tt, ss_cold and ff_hot in the ``.ci/run`` of commit 9593a21; pm_dm
       64.5-68.6 deg at the eight crossings (doc/crossings.md); the fault gm2_miller_tenth caught
     - closed
   * - F11
     - benches/quiet.sp named Gm1's wake-up nodes by the extracted core's flat names, so
       ``quiet --schematic`` ended in an ngspice error
     - low
     - the nodes are read under both names, and the deck stops with an error when neither exists
     - hand runs of quiet at tt (nominal, +50 mV), extracted and schematic, at commit f6b69a5
     - closed
   * - F12
     - zin at ss_cold, 3.9457 MOhm against 4: the 4.0952 before the RRL's sense capacitors was
       flattered by the RRL integrating the signal; the input network's own figure is set by Cin at
       the MIM's high corner and 288 fF of TIN wiring (C_eff 12.0 pF a node, at most 11.9 needed)
     - medium
     - none yet: Cin stays at the specification's 10 pF; the TIN wiring is to be cut in the core's
       redraw (issue 14); doc/attempts/zin.md 6, doc/failures.md 34
     - zin in the ``.ci/run`` of commit 9593a21
     - open
   * - F13
     - ngspice's default gmin hides about 50 mV of OUT's DC through FAST: with gmin = 1e-15, quiet at
       tt (nominal, +50 mV) read vos 500.6 uV against 3.16
     - medium
     - none yet: the DSL's offset work (issue 15); the benches keep the default gmin until then
     - one hand run of quiet in a scratch copy at commit f6b69a5 (signoff/pending gmin)
     - open
   * - F14
     - README and datasheet called Commuta settled 2 ms after wake-up, while the settle row reads up
       to 117.1 %
     - low
     - both now state the miss and its figure
     - settle in the ``.ci/run`` of commit 9593a21
     - closed
