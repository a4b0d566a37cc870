#!/usr/bin/env python3
"""Dummy study: extracted capacitance of edge and inner units, with full and reduced ring dummies.

Each study array holds 24 capacitors of one unit each, all on the top net TOP
and each on its own bottom net, so that the bench deck of
misolt.measure.caparray reads every unit alone. The arrays are built at a
12 um unit and at 24 um x 12 um, once with ring dummies of a whole unit
(the unit plan's RING_DEPTH raised in this process only) and once with the product's
depth. Every unit is classed by its place in the active grid as corner, edge
or inner, and each class is held against the inner mean.
"""

import argparse
import csv
import json
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from misolt import kit as kitmod
from misolt.layout import caparray
from misolt.layout.caparray import Capacitor
from misolt.layout.caparray import units as caparray_units
from misolt.measure import caparray as measure
from misolt.measure import coupling

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/study/dummy.toml"
OUT = ROOT / "build" / "study" / "dummy"
SIGNOFF_NAME = "dummy"
CORNERS = ("tt", "ff")
UNITS = 24
TOP_NET = "TOP"
# a ring depth past any unit, so that every ring dummy is a whole unit
FULL_DEPTH = 1e6
# cell: (unit width um, unit length um, full dummies)
CELLS = {
    "dummy_full_u12": (12.0, 12.0, True),
    "dummy_reduced_u12": (12.0, 12.0, False),
    "dummy_full_u24x12": (24.0, 12.0, True),
    "dummy_reduced_u24x12": (24.0, 12.0, False),
}
# (full, reduced) of each unit size, whose extracted wiring is compared
PAIRS = (("dummy_full_u12", "dummy_reduced_u12"), ("dummy_full_u24x12", "dummy_reduced_u24x12"))
CLASSES = ("corner", "edge", "inner")
# signoff runs at once, to share the cores
WORKERS = 2


class StudyError(RuntimeError):
    pass


def study_capacitors(count=UNITS):
    return [Capacitor(f"U{i:02d}", 1, TOP_NET, f"B{i:02d}") for i in range(count)]


@contextmanager
def ring_depth(depth):
    # the unit plan reads RING_DEPTH from its own module, not from the package
    saved = caparray_units.RING_DEPTH
    caparray_units.RING_DEPTH = depth
    try:
        yield
    finally:
        caparray_units.RING_DEPTH = saved


def drawn_depth(intent):
    """(depth across a side column, depth across the bottom row) of the ring dummies as drawn."""
    side = {u["width"] for u in intent["units"] if u["ring"] and u["col"] == 0 and 0 < u["row"] <= intent["rows"]}
    bottom = {u["length"] for u in intent["units"] if u["ring"] and u["row"] == 0 and 0 < u["col"] <= intent["cols"]}
    if len(side) != 1 or len(bottom) != 1:
        raise StudyError(f"{intent['array']}: ring dummies of several depths ({sorted(side)}, {sorted(bottom)})")
    return side.pop(), bottom.pop()


def build_cell(name, unit_width, unit_length, full, out, device_dir):
    depth = FULL_DEPTH if full else caparray.RING_DEPTH
    with ring_depth(depth):
        intent = caparray.build(name, study_capacitors(), unit_width, unit_length, out_dir=out,
                                device_dir=device_dir)
    expected = (unit_width, unit_length) if full else caparray.ring_depth(unit_width, unit_length)
    if drawn_depth(intent) != expected:
        raise StudyError(f"{name}: ring dummies drawn {drawn_depth(intent)} um deep, not {expected}")
    return intent


# classification and statistics

def places(intent):
    """{capacitor: (col, row)} of the active units, on the grid where the ring is column and row 0."""
    result = {}
    for unit in intent["units"]:
        if unit["ring"] or unit["kind"] == "dummy":
            continue
        if unit["kind"] != "unit":
            raise StudyError(f"{intent['array']}: {unit['capacitor']} has a {unit['kind']} unit")
        if unit["capacitor"] in result:
            raise StudyError(f"{intent['array']}: {unit['capacitor']} has more than one unit")
        result[unit["capacitor"]] = (unit["col"], unit["row"])
    return result


def classify(unit_places, cols, rows):
    """{capacitor: 'corner', 'edge' or 'inner'} by place in an active grid of cols x rows (1-based)."""
    if cols < 3 or rows < 3:
        raise StudyError(f"an active grid of {cols} x {rows} has no inner place")
    seen = {}
    classes = {}
    for name, (col, row) in unit_places.items():
        if not (1 <= col <= cols and 1 <= row <= rows):
            raise StudyError(f"{name} at ({col}, {row}) is outside the active grid of {cols} x {rows}")
        if (col, row) in seen:
            raise StudyError(f"{name} and {seen[(col, row)]} share the place ({col}, {row})")
        seen[(col, row)] = name
        side = col in (1, cols)
        end = row in (1, rows)
        classes[name] = "corner" if side and end else "edge" if side or end else "inner"
    missing = [c for c in CLASSES if c not in classes.values()]
    if missing:
        raise StudyError(f"no {missing[0]} unit in the grid of {cols} x {rows}")
    return classes


def class_statistics(values, classes):
    """Class means, the worst edge or corner unit against the inner mean and the inner spread, in fF and %."""
    if set(values) != set(classes):
        absent = sorted(set(classes) - set(values)) or sorted(set(values) - set(classes))
        raise StudyError(f"capacitance and place disagree on unit {absent[0]}")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
            raise StudyError(f"unit {name}: {value!r} is not a positive capacitance")
    by_class = {c: [values[n] for n in classes if classes[n] == c] for c in CLASSES}
    means = {c: statistics.fmean(v) for c, v in by_class.items()}
    inner = means["inner"]
    deviations = {n: (values[n] / inner - 1) * 100 for n in classes if classes[n] != "inner"}
    worst = max(deviations, key=lambda n: (abs(deviations[n]), n))
    return {
        "corner_ff": means["corner"],
        "edge_ff": means["edge"],
        "inner_ff": inner,
        "corner_pct": (means["corner"] / inner - 1) * 100,
        "edge_pct": (means["edge"] / inner - 1) * 100,
        "worst_unit": worst,
        "worst_class": classes[worst],
        "worst_pct": deviations[worst],
        "inner_spread_pct": (max(by_class["inner"]) - min(by_class["inner"])) / inner * 100,
    }


def wiring_difference(full, reduced):
    """(net, full less reduced in fF) of the largest difference in coupling to the top net, VSS left out."""
    if set(full) != set(reduced):
        odd = sorted(set(full) ^ set(reduced))[0]
        raise StudyError(f"net {odd} touches the top net in one netlist only")
    nets = [n for n in full if n != caparray.VSS]
    if not nets:
        raise StudyError("the top net couples to no net but VSS")
    net = max(nets, key=lambda n: (abs(full[n] - reduced[n]), n))
    return net, full[net] - reduced[net]


def read_values(log_text, names):
    try:
        return measure.parse_log(log_text, names)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None


# signoff runs

def signoff(*args):
    done = subprocess.run(["signoff", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"signoff {' '.join(args)} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def simulate(cell, out):
    """Every corner's run log of the cell's bench, copied into out/logs."""
    logs = {}
    for corner in CORNERS:
        printed = signoff("sim", CONFIG, cell, "--corner", corner)
        log = ROOT / "build" / "signoff" / f"{SIGNOFF_NAME}.sim.{cell}" / "spec" / cell / corner / "run.log"
        if not log.is_file():
            raise StudyError(f"signoff sim {cell} --corner {corner} left no {log}")
        target = out / "logs" / f"{cell}.{corner}.log"
        shutil.copy(log, target)
        (out / "logs" / f"{cell}.{corner}.txt").write_text(printed)
        logs[corner] = target.read_text()
    return logs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/study/dummy")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    if out != OUT.resolve():
        raise StudyError(f"{CONFIG} reads its cells from {OUT.relative_to(ROOT)}, not {args.out}")
    for sub in ("benches", "extracted", "logs"):
        (out / sub).mkdir(parents=True, exist_ok=True)

    # study arrays and their decks
    intents = {}
    capacitors = study_capacitors()
    for name, (width, length, full) in CELLS.items():
        intents[name] = build_cell(name, width, length, full, out, out / "devices")
        (out / "benches" / f"{name}.sp").write_text(measure.deck(name, capacitors))

    # extraction and the AC runs
    signoff("extract", CONFIG, *CELLS)
    for name in CELLS:
        shutil.copy(ROOT / "build" / "extracted" / f"{name}.spice", out / "extracted" / f"{name}.spice")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = dict(zip(CELLS, pool.map(lambda cell: simulate(cell, out), CELLS)))

    names = [c.name for c in capacitors]
    unit_rows, summary = [], []
    for name, (width, length, full) in CELLS.items():
        intent = intents[name]
        unit_places = places(intent)
        classes = classify(unit_places, intent["cols"], intent["rows"])
        depth_x, depth_y = drawn_depth(intent)
        for corner in CORNERS:
            values = read_values(logs[name][corner], names)
            figures = class_statistics(values, classes)
            summary.append({"cell": name, "unit_um": f"{width:g} x {length:g}",
                            "ring_depth_um": f"{depth_x:g} x {depth_y:g}",
                            "grid": f"{intent['cols']} x {intent['rows']}", "corner": corner,
                            **{k: round(v, 4) if isinstance(v, float) else v for k, v in figures.items()}})
            for unit in names:
                col, row = unit_places[unit]
                unit_rows.append({"cell": name, "corner": corner, "unit": unit, "col": col, "row": row,
                                  "class": classes[unit], "c_ff": round(values[unit], 4)})

    # wiring to the top net, full against reduced dummies
    wiring_rows, wiring = [], []
    for full, reduced in PAIRS:
        tops = {name: coupling.coupling_ff((out / "extracted" / f"{name}.spice").read_text(), name, TOP_NET)
                for name in (full, reduced)}
        net, difference = wiring_difference(tops[full], tops[reduced])
        wiring.append(f"{full} less {reduced}: largest difference {difference:.6f} fF ({net} to {TOP_NET}); "
                      f"{TOP_NET} to {caparray.VSS} {tops[full][caparray.VSS]:.2f} fF and "
                      f"{tops[reduced][caparray.VSS]:.2f} fF")
        for name in (full, reduced):
            wiring_rows += [{"cell": name, "net": n, "to_top_ff": round(v, 6)} for n, v in tops[name].items()]

    for file_name, rows in (("units.csv", unit_rows), ("summary.csv", summary), ("wiring.csv", wiring_rows)):
        with open(out / file_name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    (out / "intents.json").write_text(json.dumps({n: {k: intents[n][k] for k in ("cols", "rows", "width_um",
                                                                                  "height_um", "mim_area_um2")}
                                                  for n in intents}, indent=1) + "\n")

    print(f"{'cell':22} {'corner':6} {'corner fF':>10} {'edge fF':>10} {'inner fF':>10} "
          f"{'worst':>6} {'worst %':>8} {'spread %':>9}")
    for row in summary:
        print(f"{row['cell']:22} {row['corner']:6} {row['corner_ff']:10.3f} {row['edge_ff']:10.3f} "
              f"{row['inner_ff']:10.3f} {row['worst_unit']:>6} {row['worst_pct']:8.3f} "
              f"{row['inner_spread_pct']:9.3f}")
    print("\n".join(wiring))
    print(f"wrote {out / 'summary.csv'}, {out / 'units.csv'} and {out / 'wiring.csv'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, caparray.CapArrayError, coupling.CouplingError, kitmod.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
