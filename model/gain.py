"""Closed-loop gain of the chopped amplifier.

The charge of Cin is cancelled by Cfb's, so the ideal gain is Cin/Cfb. A finite loop gain T leaves
T/(1 + T) of it, and each chopper edge leaves an area at OUT when the feedback charge arrives through
R_fb later or earlier than the input's through the source: with the input settling as
exp(-t/tau_in) and Cfb's charge as exp(-t/tau_fb), OUT's mean over a half period is short by
2 (tau_in - tau_fb) / (T/2) of the step, so

    G = (Cin/Cfb) |T/(1 + T)| (1 - 4 fch (tau_in - tau_fb)),  tau_in = (Rs + R_on) Cin,  tau_fb = R_fb Cfb

T is complex: below the crossover of a Miller-compensated loop it lags by about 90 degrees, and
then |T/(1 + T)| = 1 - 1/(2 |T|^2) rather than 1 - 1/|T|.
"""
import numpy as np

from meas.io import MeasError

FCH = 10e3


def gain(cin, cfb, loop_gain, tau_in=0.0, tau_fb=0.0, fch=FCH):
    """Closed-loop gain (V/V); loop_gain is T (complex, or real for no phase) at the signal's frequency."""
    if cin <= 0 or cfb <= 0 or not abs(loop_gain) > 0:
        raise MeasError(f"gain: Cin {cin:.4g}, Cfb {cfb:.4g} and the loop gain {abs(loop_gain):.4g} must be positive")
    return (cin / cfb) * abs(loop_gain / (1.0 + loop_gain)) * (1.0 - 4.0 * fch * (tau_in - tau_fb))


def gain_db(*args, **kwargs):
    return 20.0 * np.log10(gain(*args, **kwargs))


def loop_gain_at(freq, t_mag, f, slope=-1.0):
    """|T| at f from a sweep that starts above it: the first points extended with |T| ~ f**slope
    (an integrator below the crossover)."""
    freq, t_mag = np.asarray(freq, float), np.asarray(t_mag, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(t_mag <= 0):
        raise MeasError("loop gain: need a rising sweep of positive magnitudes")
    if f >= freq[0]:
        return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(t_mag))))
    return float(t_mag[0] * (f / freq[0]) ** slope)
