"""Layout check of the cascode mirrors, on the built GDS and the committed gate table.

Every gate finger (GatPoly over Activ) is found in the GDS and given its role
from the nets traced to the port labels: a gate on VCASC is a cascode, whose
drain on IREF or IOUT names its branch; a gate on IREF is a mirror device,
whose drain net leads to a cascode of that branch; a gate on the rail is a
dummy. The fingers are held against the committed table, never against the
generator's intent file, because a patched generator writes a patched intent.
"""

import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from misolt import kit as kitmod
from misolt.check import read_layout, table_check_main

GRID = 0.005
# a finger of the table and one found in the GDS are the same below this distance, in um
PLACE_TOLERANCE = 0.003
ROLES = ("ref", "out", "dummy")
ROWS = ("mirror", "cascode")
DEVICES = {"nmos": "p", "pmos": "n"}
GATES = {"VCASC": "cascode", "IREF": "mirror"}
DRAINS = {"IREF": "ref", "IOUT": "out"}
COLUMNS = ("cell", "device", "rail", "ratio", "row", "role", "x_um", "y_um")


class CheckError(ValueError):
    """An input that can't be read: the check fails without a verdict."""


@dataclass
class Finger:
    row: str
    role: str
    x: float
    y: float
    area: float = 1.0


@dataclass
class TableCell:
    name: str
    device: str
    rail: str
    ratio: str
    fingers: list = field(default_factory=list)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"gate table {path} is missing")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise CheckError(f"gate table {path} is empty")
    reader = csv.DictReader(line for _, line in numbered)
    missing = set(COLUMNS) - set(reader.fieldnames or [])
    if missing:
        raise CheckError(f"gate table {path} lacks the columns {', '.join(sorted(missing))}")
    cells = {}
    for (number, _), row in zip(numbered[1:], reader):
        try:
            if None in row or any(row[key] is None for key in COLUMNS):
                raise ValueError("wrong number of fields")
            if row["device"] not in DEVICES or row["row"] not in ROWS or row["role"] not in ROLES \
                    or not row["cell"] or not row["rail"]:
                raise ValueError("a device, row, role, cell or rail that is not known")
            x, y = float(row["x_um"]), float(row["y_um"])
            if not (math.isfinite(x) and math.isfinite(y)):
                raise ValueError("a place that is not a finite number")
        except ValueError as error:
            raise CheckError(f"gate table {path}, line {number}: {error}") from None
        cell = cells.setdefault(row["cell"], TableCell(row["cell"], row["device"], row["rail"], row["ratio"]))
        if (cell.device, cell.rail, cell.ratio) != (row["device"], row["rail"], row["ratio"]):
            raise CheckError(f"gate table {path}, line {number}: cell {cell.name} changes its device, rail or ratio")
        cell.fingers.append(Finger(row["row"], row["role"], x, y))
    return cells


class Traced:
    """The gate fingers of one GDS with the nets of their gates and source/drain sides."""

    def __init__(self, gds, kit):
        layout, top = read_layout(gds, CheckError)
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def drawn(name):
            return l2n.make_layer(layout.layer(*kit.layer(name)), name)

        names = ["GatPoly", "Activ", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
                 "Metal4"]
        L = {name: drawn(name) for name in names}
        self.layers = L
        sd = L["Activ"] - L["GatPoly"]
        l2n.register(sd, "sd")
        L["sd"] = sd
        chain = ["Metal4", "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1", "Cont"]
        for name in chain + ["GatPoly", "sd"]:
            l2n.connect(L[name])
        for upper, lower in zip(chain, chain[1:]):
            l2n.connect(L[upper], L[lower])
        l2n.connect(L["Cont"], L["GatPoly"])
        l2n.connect(L["Cont"], sd)
        for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
            l2n.connect(L[name], l2n.make_text_layer(layout.layer(*kit.layer(name, "text")), name + "_text"))
        l2n.extract_netlist()

        self.fingers = []
        step = 0.02
        for polygon in (L["Activ"] & L["GatPoly"]).merged().each():
            box = polygon.bbox()
            x0, y0, x1, y1 = (v * self.dbu for v in (box.left, box.bottom, box.right, box.top))
            yc = (y0 + y1) / 2
            self.fingers.append({
                "x": round((x0 + x1) / 2, 4), "y": round(yc, 4), "area": (x1 - x0) * (y1 - y0),
                "box": box,
                "gate": self.net("GatPoly", (x0 + x1) / 2, yc),
                "sides": (self.net("sd", x0 - step, yc), self.net("sd", x1 + step, yc)),
            })
        if not self.fingers:
            raise CheckError(f"{gds} holds no gate finger")

    def net(self, layer, x, y):
        """(name or None, cluster id) of the net under a point, or (None, None) where there is none."""
        net = self.l2n.probe_net(self.layers[layer], kdb.DPoint(x, y))
        if net is None:
            return (None, None)
        return (net.name or None, net.cluster_id)

    def tap_rings(self, kit):
        """(kind, net name, hole polygons) of each closed Activ ring: p under pSD, n in NWell without pSD."""
        L = self.layers
        rings = []
        for polygon in L["Activ"].merged().each():
            if polygon.holes() == 0:
                continue
            region = kdb.Region(polygon)
            if (region - L["pSD"]).is_empty():
                kind = "p"
            elif (region & L["pSD"]).is_empty() and (region - L["NWell"]).is_empty():
                kind = "n"
            else:
                continue
            box = polygon.bbox()
            name, _ = self.net("sd", (box.left + 10) * self.dbu, box.center().y * self.dbu)
            holes = [kdb.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
            rings.append((kind, name, holes))
        return rings


def classify(traced, rail):
    """Fingers with their row and role; and failures for fingers that have none."""
    failures = []
    cascodes, mirrors, dummies = [], [], []
    for f in traced.fingers:
        gate = f["gate"][0]
        if gate == rail:
            dummies.append(f)
        elif GATES.get(gate) == "cascode":
            cascodes.append(f)
        elif GATES.get(gate) == "mirror":
            mirrors.append(f)
        else:
            failures.append(f"roles: the finger at ({f['x']:.3f}, {f['y']:.3f}) has its gate on "
                            f"{gate or 'an unlabelled net'}, which is no gate of the mirror")
    found = []
    branch = {}
    for f in cascodes:
        names = [name for name, _ in f["sides"]]
        roles = {DRAINS[name] for name in names if name in DRAINS}
        inner = [side for side in f["sides"] if side[0] not in DRAINS]
        if len(roles) != 1 or len(inner) != 1:
            failures.append(f"roles: the cascode finger at ({f['x']:.3f}, {f['y']:.3f}) has its sides on "
                            f"{names}, not one of IREF or IOUT and an inner net")
            continue
        role = roles.pop()
        branch[inner[0][1]] = role
        found.append(Finger("cascode", role, f["x"], f["y"], f["area"]))
    for f in mirrors:
        names = [name for name, _ in f["sides"]]
        inner = [side for side in f["sides"] if side[0] != rail]
        if len(inner) != 1 or inner[0][1] not in branch:
            failures.append(f"roles: the mirror finger at ({f['x']:.3f}, {f['y']:.3f}) has its sides on "
                            f"{names}, not the rail and the source of a cascode")
            continue
        found.append(Finger("mirror", branch[inner[0][1]], f["x"], f["y"], f["area"]))
    rows_y = {}
    for finger in found:
        rows_y.setdefault(finger.row, []).append(finger.y)
    centres = {row: sum(ys) / len(ys) for row, ys in rows_y.items()}
    for f in dummies:
        if not centres:
            failures.append("roles: no finger of a mirror or cascode device found")
            break
        row = min(centres, key=lambda r: abs(centres[r] - f["y"]))
        sides = [name for name, _ in f["sides"]]
        if any(name != rail for name in sides):
            failures.append(f"dummies: the dummy at ({f['x']:.3f}, {f['y']:.3f}) has its sides on {sides}, "
                            f"not on {rail}")
        found.append(Finger(row, "dummy", f["x"], f["y"], f["area"]))
    return found, failures


def centroid_failures(fingers):
    """A row whose ref and out centroids, weighted by gate area, differ by more than one grid step."""
    failures = []
    for row in ROWS:
        centroids = {}
        for role in ("ref", "out"):
            members = [f for f in fingers if f.row == row and f.role == role]
            if not members:
                failures.append(f"centroid: row {row} has no {role} finger")
                continue
            area = sum(f.area for f in members)
            centroids[role] = (sum(f.x * f.area for f in members) / area, sum(f.y * f.area for f in members) / area)
        if len(centroids) == 2:
            dx = abs(centroids["ref"][0] - centroids["out"][0])
            dy = abs(centroids["ref"][1] - centroids["out"][1])
            if dx > GRID + 1e-6 or dy > GRID + 1e-6:
                failures.append(f"centroid: row {row} has ref at ({centroids['ref'][0]:.4f}, "
                                f"{centroids['ref'][1]:.4f}) and out at ({centroids['out'][0]:.4f}, "
                                f"{centroids['out'][1]:.4f}), ({dx:.4f}, {dy:.4f}) um apart, more than the "
                                f"{GRID} um grid")
    return failures


def dummy_failures(fingers):
    """A row without a dummy at each end."""
    failures = []
    for row in ROWS:
        members = sorted((f for f in fingers if f.row == row), key=lambda f: f.x)
        if not members:
            continue
        for end, finger in (("left", members[0]), ("right", members[-1])):
            if finger.role != "dummy":
                failures.append(f"dummies: row {row} ends on the {end} with a {finger.role} finger at "
                                f"({finger.x:.3f}, {finger.y:.3f})")
    return failures


def ring_failures(traced, device, rail, kit):
    kind = DEVICES[device]
    boxes = kdb.Region()
    for f in traced.fingers:
        boxes.insert(f["box"])
    around = [(k, net) for k, net, holes in traced.tap_rings(kit)
              if any((boxes - kdb.Region(hole)).is_empty() for hole in holes)]
    if not around:
        return ["guard ring: no closed tap ring surrounds the gate fingers"]
    if not any(k == kind and net == rail for k, net in around):
        k, net = around[0]
        return [f"guard ring: the ring around the fingers is a {k} tap on {net or 'no labelled net'}, "
                f"not a {kind} tap on {rail}"]
    return []


def table_failures(found, expected):
    """Fingers of the GDS and of the table that have no partner of the same row and role at the same place."""
    left = list(expected)
    extra = []
    for f in found:
        match = next((e for e in left if e.row == f.row and e.role == f.role
                      and abs(e.x - f.x) <= PLACE_TOLERANCE and abs(e.y - f.y) <= PLACE_TOLERANCE), None)
        if match is None:
            extra.append(f)
        else:
            left.remove(match)
    failures = []
    if extra:
        f = extra[0]
        failures.append(f"table: {len(extra)} finger(s) of the GDS are not in the table, first a {f.row} "
                        f"{f.role} at ({f.x:.4f}, {f.y:.4f})")
    if left:
        e = left[0]
        failures.append(f"table: {len(left)} finger(s) of the table are not in the GDS, first a {e.row} "
                        f"{e.role} at ({e.x:.4f}, {e.y:.4f})")
    return failures


def check_cell(cell, gds, kit):
    """Returns a list of failures (empty when the cell passes) and a summary."""
    traced = Traced(gds, kit)
    found, failures = classify(traced, cell.rail)
    failures += centroid_failures(found)
    failures += dummy_failures(found)
    failures += ring_failures(traced, cell.device, cell.rail, kit)
    failures += table_failures(found, cell.fingers)
    counts = {role: sum(f.role == role for f in found) for role in ROLES}
    summary = (f"{counts['ref']} ref, {counts['out']} out and {counts['dummy']} dummy fingers as in the table, "
               f"centroids within {GRID} um, {DEVICES[cell.device]} ring on {cell.rail}")
    return failures, summary


def run(table_path, gds_dir, names=None, out=print):
    """Checks every cell of the table; returns the number of failing cells."""
    kit = kitmod.load()
    cells = read_table(table_path)
    if names:
        unknown = sorted(set(names) - set(cells))
        if unknown:
            raise CheckError(f"cells {', '.join(unknown)} are not in the gate table")
        cells = {n: c for n, c in cells.items() if n in names}
    failed = 0
    for name, cell in cells.items():
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.is_file():
            out(f"FAIL {name}: {gds} is missing")
            failed += 1
            continue
        try:
            failures, summary = check_cell(cell, gds, kit)
        except CheckError as error:
            out(f"FAIL {name}: {error}")
            failed += 1
            continue
        for failure in failures:
            out(f"FAIL {name}: {failure}")
        if failures:
            failed += 1
        else:
            out(f"PASS {name}: {summary}")
    return failed


def main(argv=None):
    return table_check_main(argv, "layout check of every mirror in the committed gate table",
                            "views/mirror_table.csv", run, (CheckError, kitmod.KitError, OSError, RuntimeError),
                            "mirror layout check", "cell(s)")


if __name__ == "__main__":
    sys.exit(main())
