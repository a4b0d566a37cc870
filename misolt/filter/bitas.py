"""BITAS sizing of the low-pass ladder: Table I with eq. 47, and eq. 7.

The code keeps the BITAS paper's half-period z (z = exp(s tau), tau = 1/2fs),
so t = tan(wc tau) = tan(pi fc / fs), and every ratio is in units of the
normalisation capacitor Cr.
"""

import math
from dataclasses import dataclass

from misolt.filter.prototype import Prototype


class SizingError(ValueError):
    pass


def warp(fc, fs):
    """t = tan(wc tau) for a cutoff fc and a clock fs (tau = 1/2fs)."""
    for name, value in (("fc", fc), ("fs", fs)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name} = {value!r} is not a positive frequency")
    if fs <= 2 * fc:
        raise SizingError(f"fs = {fs!r} is not above 2 fc = {2 * fc!r}; the bilinear map has no tangent there")
    return math.tan(math.pi * fc / fs)


def ratio_from_warp(t):
    """fc/fs for a given t."""
    check_warp(t)
    return math.atan(t) / math.pi


def check_warp(t):
    if isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t) or t <= 0:
        raise SizingError(f"t = tan(wc tau) = {t!r} is not a positive number")


# Table I with eq. 47

def conductance_ratio():
    """C_G/Cr of a unit termination."""
    return 1.0


def capacitor_ratio(c, t):
    """C_C/Cr = c / t."""
    check_warp(t)
    return c / t


def inductor_ratio(l, t):
    """C_L/Cr = 4 t / l."""
    check_warp(t)
    return 4 * t / l


def inductor_unswitched_ratio(l, t):
    """C_CL/Cr = t / l."""
    check_warp(t)
    return t / l


@dataclass(frozen=True)
class Alphas:
    """alpha1 to alpha9 of eq. 7, in units of Cr."""
    a1: float
    a2: float
    a3: float
    a4: float
    a5: float
    a6: float
    a7: float
    a8: float
    a9: float

    def as_dict(self):
        return {f"alpha{k}": getattr(self, f"a{k}") for k in range(1, 10)}


def alphas(proto, t):
    """Eq. 7 with the ratios of eq. 47.

    alpha1 and alpha9 are the source and load terminations C_G/Cr, scaled by
    rs and rl as C_G = tau G.
    """
    if not isinstance(proto, Prototype):
        raise SizingError(f"{proto!r} is not a Prototype")
    check_warp(t)
    g_source = conductance_ratio() / proto.rs
    g_load = conductance_ratio() / proto.rl
    c1 = capacitor_ratio(proto.c1, t)
    c2 = capacitor_ratio(proto.c2, t)
    c3 = capacitor_ratio(proto.c3, t)
    c4 = capacitor_ratio(proto.c4, t)
    c5 = capacitor_ratio(proto.c5, t)
    cl2 = inductor_ratio(proto.l2, t)
    cl4 = inductor_ratio(proto.l4, t)
    ccl2 = inductor_unswitched_ratio(proto.l2, t)
    ccl4 = inductor_unswitched_ratio(proto.l4, t)
    return Alphas(
        a1=g_source,
        a2=c2 + ccl2,
        a3=c1 + c2 + ccl2 - g_source,
        a4=c4 + ccl4,
        a5=cl2,
        a6=c2 + ccl2 + c3 + c4 + ccl4,
        a7=cl4,
        a8=c4 + ccl4 + c5 - g_load,
        a9=g_load,
    )
