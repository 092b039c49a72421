"""Wake-up of Commuta, one chopper half period (50 us) a step.

Differential quantities throughout: vin at the electrodes, OUT = OUTP - OUTN, x = VDP - VDN (the DSL
integrator, copied by its buffers), v = INT - IR (the RRL integrator). In half period n, between the
clock's edges, with chopper sign s_n = +-1 and vin_n the mean of the input over it:

    I3   = clip(gm3 v, +-i3_max)                       Gm3's correction at FP/FN
    r    = rx (ios - I3)                               Gm1's uncorrected offset, a square wave at OUT
    o_n  = clip(G vin_n + G_hp x + s_n r, +-out_max)   OUT's mean over the half period

    x   <- clip(x - T/2 [slow(o_n) + FAST (fast(f) + boost(o_n))], +-x_max)
    f   <- o_n + (f - o_n) exp(-T/(2 tau_f))           the FAST pair's input filter
    v   <- clip(v + T/2 [rrl(u_+) + rrl(u_-)], +-v_max)   once a clock period, after its second half
           u_+ = u_- = [clip(b_k + r, +-out_max) - clip(b_k - r, +-out_max)] / 2

slow(u) = s_slow tanh(k_slow u / s_slow), fast(u) and rrl(u) alike, are weak-inversion pairs; boost(u) = k_boost sign(u) max(|u| - v_dead, 0) is the FAST booster beyond its dead zone. The
FAST term uses f's mean over the step. OUT reaches CHsns through the RRL's sense capacitors, whose
DC the chopper's swap of the gate capacitance removes within a few edges (taken as at once here):
the ripple r becomes a DC at the RRL integrator, and the baseband b = G vin + G_hp x does not reach
it, except where OUT clips and shortens the ripple's swing. b_k is b of the clock period's first
half, held through the second, so that the tone's slope between two half periods does not pass as
a DC (it lies at fch +- 200 Hz, where the integrator averages it out). For the same reason Gm3's
correction moves once a clock period: INT's swing within a period (its 10 kHz part) is left out. While PD is high and while RST holds the gates and both
integrators, OUT, x, f and v are 0.

The sequencer (doc/seq.md): E0 is the first rising clock edge after PD falls; RST falls at E(n_rst)
and FAST at E(n_fast). The part of the 200 Hz tone that the FAST servo holds when FAST falls is the
difference of G_hp x at that edge between runs with and without the tone.
"""
from dataclasses import dataclass

import numpy as np

from meas.io import MeasError

from .track import FCH, TONE_AMP, period_means, wake_time

T_PD = 0.1e-3          # s, PD released
CLK_FIRST = 25e-6      # s, the bench clock's first rising edge
F_TONE = 200.0         # Hz
N_RST, N_FAST = 3, 15  # sequencer straps


@dataclass
class WakeParams:
    gain: float          # G, OUT per volt at the electrodes
    gain_hp: float       # G_hp, OUT per volt of VDP - VDN
    out_max: float       # V, |OUT| at the rails
    x_max: float         # V, |VDP - VDN| limit
    k_slow: float        # 1/s, slow DSL rate per volt of OUT
    s_slow: float        # V/s, its largest rate
    k_fast: float        # 1/s, FAST DSL rate per volt of filtered OUT
    s_fast: float        # V/s, its largest rate
    tau_f: float         # s, the FAST pair's input filter
    k_boost: float       # 1/s, booster rate per volt beyond the dead zone
    v_dead: float        # V, booster dead zone
    k_rrl: float         # 1/s, RRL integrator rate per volt of demodulated OUT
    s_rrl: float         # V/s, its largest rate
    v_max: float         # V, |INT - IR| range
    gm3: float           # A/V
    i3_max: float        # A, Gm3's range
    rx: float            # V/A, OUT per ampere of offset current at FP/FN
    ios: float = 0.0     # A, Gm1's offset current at FP/FN

    def check(self):
        for name, value in vars(self).items():
            if not np.isfinite(value):
                raise MeasError(f"wake parameter {name} is not a finite number ({value})")
            if value <= 0 and name not in ("ios", "v_dead", "tau_f"):
                raise MeasError(f"wake parameter {name} must be positive (got {value:.4g})")
            if value < 0 and name in ("v_dead", "tau_f"):
                raise MeasError(f"wake parameter {name} must not be negative (got {value:.4g})")


@dataclass
class Timing:
    t_pd: float = T_PD
    fch: float = FCH
    clk_first: float = CLK_FIRST
    n_rst: int = N_RST
    n_fast: int = N_FAST

    def edge0(self):
        period = 1.0 / self.fch
        k = np.floor((self.t_pd - self.clk_first) / period + 1e-9) + 1
        return self.clk_first + k * period

    def t_rst(self):
        return self.edge0() + self.n_rst / self.fch

    def t_fast(self):
        return self.edge0() + self.n_fast / self.fch


def tone_half_means(starts, half, voff, amp, f_tone, t_pd, phase_deg):
    """Means of voff + amp sin(2 pi f (t - t_pd) + phase) over [start, start + half), the tone
    starting at t_pd (0 before)."""
    w = 2 * np.pi * f_tone
    ph = np.deg2rad(phase_deg)
    a = np.maximum(starts, t_pd)
    b = np.maximum(starts + half, t_pd)
    area = amp * (np.cos(w * (a - t_pd) + ph) - np.cos(w * (b - t_pd) + ph)) / w
    return voff + area / half


def slow_rate(p, u):
    return p.s_slow * np.tanh(p.k_slow * u / p.s_slow)


def fast_rate(p, u):
    return p.s_fast * np.tanh(p.k_fast * u / p.s_fast)


def rrl_rate(p, u):
    return p.s_rrl * np.tanh(p.k_rrl * u / p.s_rrl)


def boost(p, u):
    return p.k_boost * np.sign(u) * max(abs(u) - p.v_dead, 0.0)


def simulate(p, t_end, voff=0.05, amp=TONE_AMP, f_tone=F_TONE, phase_deg=0.0, timing=None):
    """Half-period starts and the model's waveforms {out, vin, x, v, i3, ripple}, one value a
    half period, from t = 0 (the clock's first edge before PD release) to t_end."""
    p.check()
    timing = timing or Timing()
    half = 0.5 / timing.fch
    first = timing.clk_first - half * np.ceil(timing.clk_first / half - 1e-9)
    starts = first + half * np.arange(int(np.floor((t_end - first) / half + 1e-9)))
    sign = np.where(np.round((starts - timing.clk_first) / half).astype(int) % 2 == 0, 1.0, -1.0)
    vin = tone_half_means(starts, half, voff, amp, f_tone, timing.t_pd, phase_deg)
    t_rst, t_fast = timing.t_rst(), timing.t_fast()
    decay = np.exp(-half / p.tau_f) if p.tau_f > 0 else 0.0
    f_mean_weight = (p.tau_f / half) * (1 - decay)
    x = f = v = held = pending = 0.0
    out = np.zeros_like(starts)
    keep = {name: np.zeros_like(starts) for name in ("x", "v", "i3", "ripple")}
    for n, t in enumerate(starts):
        if t < t_rst - 1e-12:
            x = f = v = pending = 0.0
            continue
        i3 = float(np.clip(p.gm3 * v, -p.i3_max, p.i3_max))
        ripple = p.rx * (p.ios - i3)
        base = p.gain * vin[n] + p.gain_hp * x
        if sign[n] > 0 or n == 0:
            held = base
        o = float(np.clip(base + sign[n] * ripple, -p.out_max, p.out_max))
        u = 0.5 * float(np.clip(held + ripple, -p.out_max, p.out_max)
                        - np.clip(held - ripple, -p.out_max, p.out_max))
        fast = t < t_fast - 1e-12
        f_mean = o + (f - o) * f_mean_weight
        rate = slow_rate(p, o) + (fast_rate(p, f_mean) + boost(p, o) if fast else 0.0)
        x = float(np.clip(x - half * rate, -p.x_max, p.x_max))
        f = o + (f - o) * decay if fast else o
        pending += half * rrl_rate(p, u)
        if sign[n] < 0:
            v = float(np.clip(v + pending, -p.v_max, p.v_max))
            pending = 0.0
        out[n] = o
        keep["x"][n], keep["v"][n], keep["i3"][n], keep["ripple"][n] = x, v, i3, ripple
    return starts, {"out": out, "vin": vin, **keep}


def frozen_tone(p, voff=0.05, amp=TONE_AMP, phase_deg=0.0, timing=None):
    """OUT's DC (V) that the FAST servo keeps of the tone when FAST falls."""
    timing = timing or Timing()
    t_fast = timing.t_fast()
    starts, with_tone = simulate(p, t_fast + 1e-4, voff, amp, phase_deg=phase_deg, timing=timing)
    _, without = simulate(p, t_fast + 1e-4, voff, 0.0, phase_deg=phase_deg, timing=timing)
    n = int(np.searchsorted(starts, t_fast - 1e-9)) - 1
    return p.gain_hp * (with_tone["x"][n] - without["x"][n])


def wake_model(p, t_end, voff=0.05, amp=TONE_AMP, phase_deg=0.0, timing=None):
    """(wake_model_ms, starts, waveforms): the model's wake-up time by model.track's criterion."""
    timing = timing or Timing()
    starts, waves = simulate(p, t_end, voff, amp, phase_deg=phase_deg, timing=timing)
    vs = waves["vin"] - voff
    stamps, vout_f = period_means(starts, waves["out"])
    _, vs_f = period_means(starts, vs)
    return 1e3 * wake_time(stamps, vout_f, vs_f, timing.t_pd, amp), starts, waves
