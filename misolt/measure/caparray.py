"""Post script of the caparray bench: ratio error and the hand check of one capacitor.

The deck prints the extracted capacitance of each capacitor of the reference
array as NAME_ff. The ratio error is taken against the capacitor of ratio 1,
measured in the same run, so the capacitor corner cancels. The largest
capacitor is also held against the cap_cmim formula at the run's corner.
"""

import os
import sys

from misolt import kit as kitmod
from misolt import sweeps
from misolt.layout import caparray
from misolt.measure import read_figures, run_log

# cmim_core temperature coefficients (capacitors_mod.lib)
TC1, TC2, TNOM = 3.6e-6, 2e-9, 27.0


class MeasureError(ValueError):
    pass


def parse_log(text, names):
    """Capacitances in fF by capacitor name; every name exactly once, finite and positive."""
    values = read_figures(text, [f"{name}_ff" for name in names], MeasureError)
    result = {}
    for name in names:
        value = values[f"{name}_ff"]
        if value <= 0:
            raise MeasureError(f"{name.lower()}_ff = {value} is not a positive capacitance")
        result[name] = value
    return result


def unit_name(capacitors):
    units = [c.name for c in capacitors if c.ratio == 1]
    if len(units) != 1:
        raise MeasureError("the reference array needs exactly one capacitor of ratio 1")
    return units[0]


def ratio_errors_pct(measured, capacitors):
    """|C/Cunit - ratio| / ratio in percent, by capacitor."""
    unit = measured[unit_name(capacitors)]
    return {c.name: abs(measured[c.name] / unit - c.ratio) / c.ratio * 100 for c in capacitors}


def worst(errors):
    if not errors:
        raise MeasureError("no capacitor to judge")
    name = max(errors, key=lambda n: errors[n])
    return name, errors[name]


def hand_capacitance_ff(pieces, area_factor, temp):
    """cap_cmim formula: CJ times area plus CJSW times perimeter, with the model's temperature terms."""
    dt = temp - TNOM
    thermal = 1 + TC1 * dt + TC2 * dt * dt
    total = 0.0
    for piece in pieces:
        area = piece.width * piece.length
        perimeter = 2 * (piece.width + piece.length)
        total += kitmod.CMIM_CJ_FF_PER_UM2 * area_factor * area + kitmod.CMIM_CJSW_FF_PER_UM * perimeter
    return total * thermal


def main():
    capacitors, width, length = sweeps.CAPARRAYS[sweeps.REFERENCE]
    measured = parse_log(run_log(MeasureError), [c.name for c in capacitors])

    errors = ratio_errors_pct(measured, capacitors)
    for name, value in errors.items():
        print(f"{name.lower()}_ratio_error_pct = {value:.4f}")
    print(f"ratio_error_pct = {worst(errors)[1]:.4f}")

    kit = kitmod.load()
    corner = os.environ.get("SIGNOFF_CAP", "")
    temp = os.environ.get("SIGNOFF_TEMP", "")
    if not corner or not temp:
        raise MeasureError("SIGNOFF_CAP or SIGNOFF_TEMP is not set")
    factor = kitmod.cap_corner_factor(corner, kit)
    largest = max(capacitors, key=lambda c: c.ratio)
    pieces = caparray.plan_capacitor(largest, width, length, kit)
    hand = hand_capacitance_ff(pieces, factor, float(temp))
    print(f"{largest.name.lower()}_hand_ff = {hand:.3f}")
    print(f"hand_dev_pct = {(measured[largest.name] / hand - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, kitmod.KitError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
