"""Post script of the tgate bench: the worst on-resistance over the input range and its spread.

The deck prints the on-resistance of the reference switch at the low end, the
middle and the high end of VCM +- 0.75 V, and the peak of its sweep over that
range. The worst of the four is the figure that the tgate_ron row holds, since
at ss the peak lies between the printed points, and the max/min ratio shows
how flat the gate is.
"""

from misolt.measure import read_figures, run_log, run_main

FIGURES = ("ron_low_ohm", "ron_mid_ohm", "ron_high_ohm", "ron_peak_ohm")


class MeasureError(ValueError):
    pass


def parse_log(text):
    """The on-resistances in ohm by figure name; each exactly once, finite and positive."""
    found = read_figures(text, FIGURES, MeasureError)
    for name, value in found.items():
        if value <= 0:
            raise MeasureError(f"{name} = {value} is not a positive resistance")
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
    resistances = parse_log(run_log(MeasureError))

    print(f"ron_max_ohm = {worst(resistances)[1]:.3f}")
    print(f"ron_spread = {spread(resistances):.5f}")


if __name__ == "__main__":
    run_main(main, MeasureError, OSError)
