"""Figures as the committed views print them, the same on every machine.

numpy takes other vector code paths on other CPUs, so a computed figure can
differ in its last binary places from one machine to the next. Every figure is
therefore first rounded to a multiple of ZERO times the power of ten of its
scale (the 13th significant digit), which such differences do not reach, and
only then to the digits that its view prints, with ties to even. A figure below
ZERO of its scale prints as 0, never -0.
"""

import math
from decimal import ROUND_HALF_EVEN, Context, Decimal

ZERO = 1e-12
# significant digits of the scale that the first rounding keeps
CARRIED = 13
# significant digits of a capacitor ratio, at its source and in every view
RATIO_DIGITS = 9
# room for every digit of a double at the places that a view prints
WIDE = Context(prec=400, rounding=ROUND_HALF_EVEN)


class FigureError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise FigureError(f"{what} {value!r} is not finite")
    return value


def _carried(value, scale):
    """value as a Decimal on the grid of the CARRIED-th significant digit of scale (value by default)."""
    value = _number(value, "figure")
    scale = abs(value if scale is None else _number(scale, "scale"))
    if value == 0 or abs(value) < ZERO * scale:
        return Decimal(0)
    if scale == 0:
        raise FigureError(f"figure {value!r} has a scale of 0")
    quantum = Decimal(1).scaleb(Decimal(scale).adjusted() - (CARRIED - 1))
    return Decimal(value).quantize(quantum, context=WIDE)


def _count(digits, least, what):
    if isinstance(digits, bool) or not isinstance(digits, int) or not least <= digits < CARRIED:
        raise FigureError(f"{digits!r} {what}: {least} to {CARRIED - 1} are carried")
    return digits


def _significant(value, digits, scale):
    digits = _count(digits, 1, "significant digits")
    carried = _carried(value, scale)
    if carried == 0:
        return carried
    return Context(prec=digits, rounding=ROUND_HALF_EVEN).plus(carried)


def significant(value, digits, scale=None):
    """value to digits significant digits, in the %g form ('2.13013', '1.486e-05', '0')."""
    rounded = _significant(value, digits, scale)
    if rounded == 0:
        return "0"
    # A decimal of at most 12 digits survives the trip through a double exactly.
    return f"{float(rounded):.{digits}g}"


def fixed(value, places, scale=None):
    """value to places decimal places ('12.000', '0.0000' rather than '-0.0000')."""
    places = _count(places, 0, "decimal places")
    rounded = _carried(value, scale).quantize(Decimal(1).scaleb(-places), context=WIDE)
    if rounded == 0:
        rounded = rounded.copy_abs()
    return f"{rounded:f}"


def rounded(value, digits=RATIO_DIGITS):
    """value rounded to digits significant digits, as the float nearest to that decimal."""
    return float(_significant(value, digits, None))
