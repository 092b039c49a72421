"""Loop gain from a two-injection probe (Middlebrook's general result) and its phase margin.

A probe breaks the loop at one point: a voltage source in series from the driving node a to the
loaded node b, and a current source into b. Run 1 injects the voltage (v(b) - v(a) = 1) and reads
the two node voltages; run 2 injects the current (1 A into b) and reads the current that the driver
returns through the shorted voltage source.

    T_v = -v_a / v_b                    (run 1)
    T_i = -i_x / i_y                    (run 2; i_x flows from a into b, i_y = 1 + i_x from b into
                                        the load, both formed in the simulator: near DC i_y is a
                                        small difference that printed digits would lose)
    T   = (T_v T_i - 1) / (T_v + T_i + 2)

The phase margin at a crossover (|T| falling through 1) is the angle between T and -1 there,
2 asin(|1 + T| / 2), which needs no unwrapping of the phase from a low frequency (with the choppers
standing still, the bench's low-frequency loop gain follows its operating-point aids). Every
crossover in the sweep is read and the smallest margin is kept.
"""
import numpy as np

from .io import MeasError


def loop_gain(va, vb, ix, iy):
    """T from run 1's node voltages va, vb and run 2's currents ix, iy (complex arrays)."""
    va, vb, ix, iy = (np.asarray(x, complex) for x in (va, vb, ix, iy))
    if not (va.shape == vb.shape == ix.shape == iy.shape) or va.ndim != 1 or va.size < 2:
        raise MeasError("the probe's vectors must be equal 1-D arrays of at least 2 points")
    if not all(np.all(np.isfinite(x)) for x in (va, vb, ix, iy)):
        raise MeasError("NaN or inf in the probe's vectors")
    if np.any(vb == 0) or np.any(iy == 0):
        raise MeasError("the probe's load side carries no signal (v_b or i_y is zero)")
    t_v = -va / vb
    t_i = -ix / iy
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def phase_margin(freq, t):
    """(smallest phase margin in deg, its crossover frequency in Hz) of the loop gain t on freq."""
    freq, t = np.asarray(freq, float), np.asarray(t, complex)
    if freq.shape != t.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasError("frequencies must rise and match the loop gain")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasError(f"|T| = {mag[0]:.3g} at {freq[0]:.3g} Hz: no loop gain to cross over from")
    falls = np.flatnonzero((mag[:-1] > 1) & (mag[1:] <= 1))
    if falls.size == 0:
        raise MeasError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz: no crossover in the sweep")
    worst = None
    for k in falls:
        # interpolate log |T| and T itself in log f between the points either side of 1
        lm1, lm2 = np.log(mag[k]), np.log(mag[k + 1])
        share = lm1 / (lm1 - lm2)
        lf = np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))
        tc = t[k] + share * (t[k + 1] - t[k])
        tc = tc / abs(tc)
        margin = float(np.degrees(2 * np.arcsin(min(abs(1 + tc) / 2, 1.0))))
        if worst is None or margin < worst[0]:
            worst = (margin, float(np.exp(lf)))
    return worst
