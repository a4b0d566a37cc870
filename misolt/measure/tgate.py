"""Post script of the tgate bench: the worst on-resistance over the input range and its spread.

The deck prints the on-resistance of the reference switch at the low end, the
middle and the high end of VCM +- 0.75 V, and the peak of its sweep over that
range. The worst of the four is the figure that the tgate_ron row holds, since
at ss the peak lies between the printed points, and the max/min ratio shows
how flat the gate is.
"""

import math
import os
import re
import sys
from pathlib import Path

FIGURES = ("ron_low_ohm", "ron_mid_ohm", "ron_high_ohm", "ron_peak_ohm")

_LINE = re.compile(r"^\s*(ron_[a-z]+_ohm)\s*=\s*(.*?)\s*$", re.I)


class MeasureError(ValueError):
    pass


def parse_log(text):
    """The on-resistances in ohm by figure name; each exactly once, finite and positive.

    meas prints the peak as 'ron_peak_ohm = VALUE at= WHERE'; only VALUE is read.
    """
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name == "ron_peak_ohm" and " at=" in value:
            value = value.split(" at=")[0].strip()
        if name not in FIGURES:
            continue
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value!r} is not a number") from None
    for name in FIGURES:
        if name not in found:
            raise MeasureError(f"no line '{name} = number' in the run log")
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise MeasureError(f"{name} = {found[name]} is not a positive resistance")
    return found


def worst(resistances):
    """The figure with the greatest on-resistance, and its value."""
    if not resistances:
        raise MeasureError("no on-resistance to judge")
    name = max(resistances, key=lambda n: resistances[n])
    return name, resistances[name]


def spread(resistances):
    values = list(resistances.values())
    if not values:
        raise MeasureError("no on-resistance to judge")
    return max(values) / min(values)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    resistances = parse_log(log.read_text())

    print(f"ron_max_ohm = {worst(resistances)[1]:.3f}")
    print(f"ron_spread = {spread(resistances):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
