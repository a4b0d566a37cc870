"""Post script of the diffpair bench: input offset, its magnitude, gm and gm/Id of one side.

The deck prints the differential gate voltage at which the two drain currents
are equal (offset_v), the slope of their difference there (gm_s) and the
current through the D1 source at zero input (id1_a, negative because the
drain draws it out of the source's positive node).
"""

from misolt.measure import print_figures, read_figures, run_log, run_main

FIGURES = ("offset_v", "gm_s", "id1_a")

# the deck's sweep of the differential input, +-20 mV
SWEEP_V = 0.020


class MeasureError(ValueError):
    pass


def parse_log(text):
    found = read_figures(text, FIGURES, MeasureError)
    if abs(found["offset_v"]) >= SWEEP_V:
        raise MeasureError(f"offset_v = {found['offset_v']} V lies at or beyond the sweep's +-{SWEEP_V} V")
    if found["gm_s"] <= 0:
        raise MeasureError(f"gm_s = {found['gm_s']} is not a positive transconductance")
    if found["id1_a"] >= 0:
        raise MeasureError(f"id1_a = {found['id1_a']} does not flow into the drain")
    return found


def figures(found):
    drain_current = -found["id1_a"]
    return {
        "offset_mv": found["offset_v"] * 1e3,
        "offset_abs_mv": abs(found["offset_v"]) * 1e3,
        "gm_ms": found["gm_s"] * 1e3,
        "id_ua": drain_current * 1e6,
        "gm_per_id": found["gm_s"] / drain_current,
    }


def main():
    print_figures(figures(parse_log(run_log(MeasureError))))


if __name__ == "__main__":
    run_main(main, MeasureError, OSError)
