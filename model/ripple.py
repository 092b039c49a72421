"""Chopper ripple at OUT and the residual input offset.

Gm1's offset Vos1 (its offset current ios = gm1 Vos1) reaches OUT as a square wave of amplitude
Vos1 Ctot/Cfb = rx ios, whose 10 kHz component is 4/pi of it. The RRL's loop gain A_rrl divides it,
and the RRL integrator's own offset leaves a square wave of Vos_rrl (CHsns demodulates OUT onto it):

    ripple = (4/pi) Vos1 (Ctot/Cfb) / (1 + A_rrl) + (4/pi) Vos_rrl,   A_rrl = rx gm3 A_i

When |ios| exceeds Gm3's range i3_max, the RRL holds i3_max and the rest is left:
(4/pi) rx (|ios| - i3_max). The DSL nulls OUT's DC to its integrator's offset, so the residual
input offset is Vos_dsl / G.
"""
import numpy as np

from meas.io import MeasError


def rrl_loop_gain(rx, gm3, a_int):
    return rx * gm3 * a_int


def ripple(ios, rx, gm3, a_int, i3_max, vos_rrl):
    """10 kHz component of OUT (V, peak) for Gm1's offset current ios (A)."""
    if rx <= 0 or gm3 <= 0 or a_int <= 0 or i3_max <= 0:
        raise MeasError("ripple: rx, gm3, A_i and Gm3's range must be positive")
    if abs(ios) > i3_max:
        left = rx * (abs(ios) - i3_max)
    else:
        left = rx * abs(ios) / (1.0 + rrl_loop_gain(rx, gm3, a_int))
    return 4.0 / np.pi * (left + abs(vos_rrl))


def residual_offset(vos_dsl, gain):
    """Input-referred offset (V) that the DSL leaves."""
    if gain <= 0:
        raise MeasError("residual offset: the gain must be positive")
    return abs(vos_dsl) / gain


def pair_sigma(sigma_vt_um, devices):
    """sigma (V) of a differential pair's input offset from the kit's Avt (V um) and the pair's
    device areas [(W, L) um each side, repeated for devices in series or in parallel]: area adds."""
    area = sum(w * l for w, l in devices)
    if area <= 0:
        raise MeasError("pair_sigma: no device area")
    return np.sqrt(2.0) * sigma_vt_um / np.sqrt(area)
