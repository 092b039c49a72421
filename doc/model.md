# The behavioural model

The model (`model/`, Python with numpy and scipy) predicts the noise folding, the gain, the ripple,
the residual offset and the wake-up of Commuta from parameters that short block simulations give at
the bench's corner. Two command benches run it: `model` compares its wake-up time with the whole
circuit's transient, and `model_blocks` runs the block simulations and the predictions alone.
Every figure on this page comes from the model unless it is marked as the transistors'. The
transistor figures simulate the core from its extraction and the other blocks from their schematics.

| file | what it computes |
|---|---|
| `model/fold.py` | chopper noise folding over the odd harmonics, the tail in closed form (the noise bench calls it) |
| `model/gain.py` | G = (Cin/Cfb) abs(T/(1 + T)) (1 - 4 fch (tau_in - tau_fb)) |
| `model/ripple.py` | (4/pi) Vos1 (Ctot/Cfb)/(1 + A_rrl) + (4/pi) Vos_rrl, clipped at Gm3's range; residual offset Vos_dsl/G |
| `model/wake.py` | the wake-up, one chopper half period (50 us) a step |
| `model/track.py` | the wake-up criterion, the same for the model and the transistors |
| `model/params.py` | the block simulations and the parameters |
| `model/records.py` | records too long for CI (`make model-records`) |

## Equations in brief

**Gain.** The ideal gain is Cin/Cfb. A finite loop gain T leaves abs(T/(1 + T)) of it. T is taken
complex, since below its crossover the Miller-compensated loop lags by about 90 degrees and the loss
is then 1/(2 |T|^2) rather than 1/|T|. The timing term counts the area that each chopper edge leaves
at OUT when Cfb's charge through R_fb arrives later or earlier than Cin's through the source. The
benches leave it at zero, because tau_in and tau_fb are not extracted.

**Ripple.** Gm1's offset current ios reaches OUT as a square wave of amplitude rx ios, where rx is
OUT per ampere into FP and out of FN. The RRL divides it by 1 + A_rrl, with A_rrl = rx gm3 A_i, and
its integrator's own offset leaves (4/pi) Vos_rrl. When |ios| exceeds Gm3's range, the RRL holds its
range and (4/pi) rx (|ios| - i3_max) is left. `model_blocks.ripple_mvpk` takes Gm1's and the RRL
integrator's offsets at 3 sigma of the kit's mismatch. The sigmas come from the kit's Avt
(3.36 mV um for nfet_01v8, 5.86 mV um for pfet_01v8) and the drawn areas: Gm1's pair alone (0.247 mV),
and the RRL's input pair with its mirror (0.354 mV). The fold sinks and top sources of Gm1 are left
out of sigma_vos1.

**Wake-up.** Differential quantities: vin at the electrodes, OUT, x = VDP - VDN, v = INT - IR. In
half period n, with chopper sign s_n:

    I3  = clip(gm3 v, +-i3_max)            r = rx (ios - I3)
    o_n = clip(G vin_n + G_hp x + s_n r, +-out_max)
    x  <- clip(x - T/2 [slow(o_n) + FAST (fast(f) + boost(o_n))], +-x_max)
    f  <- o_n + (f - o_n) exp(-T/(2 tau_f))
    v  <- clip(v + T/2 [rrl(u_+) + rrl(u_-)], +-v_max)    once a clock period
    u_+ = u_- = [clip(b + r, +-out_max) - clip(b - r, +-out_max)] / 2,   b = G vin + G_hp x

slow, fast and rrl are weak-inversion pairs, s tanh(k u / s). boost is the FAST booster beyond its
dead zone. OUT reaches CHsns through the RRL's sense capacitors, whose DC is removed within a few
chopper edges (taken as at once), so the RRL integrator sees the ripple as a DC and the baseband not
at all, except where OUT clips and shortens the ripple's swing. Before the sense capacitors the
baseband reached the integrator as a square wave that compressed its pair (doc/failures.md 31). The
baseband is held through each clock period, so that the tone's slope between two half periods does
not pass as a DC, and Gm3's correction moves once a clock period (INT's 10 kHz swing is left out).
While PD is high, and while RST holds the gates and both integrators, everything is zero. The
sequencer's timing is doc/seq.md's: E0 is the first rising clock edge after PD falls (0.125 ms), RST
falls at E3 (0.425 ms) and FAST at E15 (1.625 ms). The tone that FAST holds when it falls is the
difference of G_hp x at that edge between runs with and without the tone (`frozen_mv`).

**Wake-up time.** OUT and the tone are reduced to means over the chopper's half periods, between the
clock edges (for the transistors, differences of OUT's integral on the simulator's own points).
vout_f and vs_f are the means over one chopper period, stamped at its end. For a window start t_s,
track_ac is chain's track_ac over [t_s, t_s + 1 ms]: G and c fitted on [vs_f, 1], and
100 max |vout_f - G vs_f - c| / (|G| 0.5 mV). wake_*_ms is the first window start, from PD release,
after which every window start reads at most 1 %. It is decided only when the last window passes
and at least 1 ms of passing window starts follows; otherwise the bench fails.

The window is a fifth of a tone period. With 2.5 ms windows the transistors at tt read 1.13 % in the
last window from OUT's drift alone (0.68 mV/ms: the DC that FAST leaves decays with the 0.5 Hz
corner, and ngspice's default gmin leaks the DSL's integrating nodes). The wake-up time itself was
1.625 ms with both window lengths that decided it.

## Where each parameter comes from

Each simulation includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and is an .op, .dc, .ac or a .tran of
1 ms at most. The bench prints every parameter as a figure `p_NAME` and writes `params.txt` (name,
value, unit, simulation) in its run folder. Values at tt, from `signoff sim signoff/commuta.toml
model_blocks --corner tt -j 1` at commit 1076a07.

| parameter | tt | simulation |
|---|---|---|
| c_unit | 99.97 fF | `unitcap`: one cap_mim_m3_1 of the array's size, .ac at 1 kHz |
| cin, cfb, chp | 10.174 pF, 101.8 fF, 1.0248 pF | the core in the netlist: unit counts times c_unit, plus wiring between each plate and GP/GN, less the cross wiring |
| v_fold, v_ocm | 0.425 V, 0.912 V | `static`: the whole circuit, choppers held in phase 1, the noise bench's aids, .op |
| g_ac | 99.97 | `static`, .ac at 200 Hz |
| rx, gm1 | 2.76 MOhm, 108.6 uS | `static`, .ac at 1 kHz with a current into FP and out of FN; gm1 is one device's |
| out_max | 1.714 V | `gm2`: Gm2 alone, .dc of its input about the static level |
| loop_gain, loop_phase | 184.8 | `loop`: the loop bench's .ac of the differential loop, phase 1, at 300 Hz carried to 200 Hz as 1/f |
| k_fast, tau_f | 1318 /s, 0 | `dsl`: the DSL alone on the bias block, .tran of FAST with OUT at -20 mV |
| s_fast, k_boost, v_dead | 357 V/s, 922 /s, 0.31 V | `dsl`, FAST with OUT at -0.2, -0.8 and -1.4 V |
| x_max | 1.348 V | `dsl`, after 0.97 ms at -1.4 V (still creeping) |
| k_slow, s_slow | 0.315 /s, 23 mV/s | `dsl`, slow with OUT at -20 mV and -0.5 V |
| vos_rrl, a_int, gm3, v_max, i3_max | 27 uV, 2987, 1.343 uS, 0.547 V, 157 nA | `rrl`: the RRL alone on the bias block, choppers held, FP/FN at v_fold, .dc of the demodulated input |
| k_rrl | 3099 /s | `rrl`, .ac at 100 Hz at INT = IR |
| s_rrl | 86.7 V/s | `rrl`, .tran with the input 0.3 V past balance |
| sigma_vos1, sigma_vos_rrl, sigma_vos_dsl | 0.247, 0.354, 0.751 mV | kit Avt and the drawn areas (cells/gm1.spice, rrl.spice, dsl.spice) |

The RRL's parameters on commit 70b726c (the sense capacitors, `signoff sim signoff/commuta.toml
model --corner tt -j 1`): vos_rrl 33 uV, a_int 2869, gm3 1.247 uS, v_max 0.391 V, i3_max 144 nA,
k_rrl 3775 /s, s_rrl 204 V/s, rx 2.76 MOhm. The `rrl` simulation drives XP/XN directly, so C_s is
not in these figures.

The FAST rate line's delay (tau_f) reads zero at every corner, although the FAST pair sees OUT
through about 50 us of filter. The fit of s_fast, k_boost and v_dead from three points is rough: at
ss_cold it gave v_dead = 1.24 V against 0.20-0.31 V at the other corners. Neither moves the wake-up
time, which FAST's fall sets.

## Agreement with the transistors

`signoff sim signoff/commuta.toml model --corner C -j 1 --out build/model_C`. The transient is the
chain bench's circuit with voff = 50 mV and the tone at 0 degrees, core extracted.

| corner | wake_model_ms | wake_tran_ms | wake_err_pct | commit |
|---|---|---|---|---|
| tt | 1.575 | 1.625 | 3.08 (met) | 510cf0d |
| ss_cold | 1.575 | not decided | no figure (bench fails) | 510cf0d |
| ff_hot | 1.575 | 1.625 | 3.08 (met) | 1076a07 |
| tt | 1.575 | 1.625 | 3.08 (met) | 70b726c (sense capacitors; model_ripple 1.407 mV) |

At ss_cold the transistors' track_ac stays at 0.49-0.95 % from 1.725 ms to 5.5 ms after PD
release, then rises to 1.2-1.42 % in the last windows. OUT's ripple swings from -7.2 mV to +4.2 mV
over the last 2 ms there (the RRL has not converged at ss_cold, pending rrl_ss_cold), and the
one-period mean of a ripple whose amplitude moves leaves about 0.4 mV, 0.8 % of the output peak.
The model's ripple stays below 0.3 % there. The attempts are in doc/attempts/model_wake.md.

## Model figures of the short bench

`signoff sim signoff/commuta.toml model_blocks --corner C -j 1` (row model_ripple, at most 5 mV).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ripple_mvpk (3 sigma) | 1.399 | 1.466 | 1.367 |
| ripple_nom_mvpk | 0.035 | 0.098 | 0.005 |
| gain_db | 39.995 | 39.951 | 39.950 |
| frozen_mv | 47.9 | 48.5 | 47.3 |
| wake_model_ms | 1.575 | 1.575 | 1.575 |

gain_db is at commit 1076a07 at tt; the ss_cold and ff_hot columns are from commit 510cf0d, whose
gain took T as real (39.948 dB at tt then). The chain bench reads 40.065 dB at tt on transistors;
the model does not count the R_fb and source timing. The planted fault
`tests/faults/rrl_gm3_tail_tenth.patch` (Gm3's tail a tenth) reads ripple_mvpk = 44.0 mV at tt
(`signoff sim ... model_blocks --corner tt` on a patched copy of commit 510cf0d) and 39.9 mV at
ff_hot (the same on a patched copy of commit 1076a07), so row model_ripple catches it.

## Long records

`make model-records` (`MODEL_CORNER=tt` by default) runs model_blocks and `python3 -m model.records`
on its parameters. Run at commit 1076a07, tt:

| f (Hz) | 0.1 | 0.5 | 1 | 5 | 10 | 100 | 200 | 1000 |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | 25.774 | 36.947 | 39.011 | 39.951 | 39.984 | 39.995 | 39.994 | 39.990 |

The DSL's high-pass corner from the model is f_hp = G_hp k_slow / 2 pi = 0.504 Hz.

Ripple over 100 draws of Gm1's and the RRL integrator's offsets (seed 1): at most 1.333 mV, median
0.309 mV, none over 5 mV. The transistor ripple row, with the kit's mismatch in all devices, reads
up to 56 mV at ss_cold, where the RRL has not converged in the window. The model does not see that,
because it takes the RRL as settled.

The long noise record (model) is not built.
