"""Layout check of the differential pairs, on the built GDS and the committed table.

Gate fingers are GatPoly over Activ. Each finger's side comes from the net
that its poly reaches through contacts, metal and vias: the G1 label makes it
side A, G2 side B, and the ring's net B a dummy. The sides' centroids are held
against the centre of all fingers, the rows' ends against dummies, the ring
against closure, and the fingers against the committed table, never against
the generator's intent file, which a patched generator would patch too.
"""

import sys
from pathlib import Path

import klayout.db as kdb

from misolt import kit as kitmod
from misolt.check import read_layout, run_table, table_check_main, table_rows

GRID = 0.005
PLACE_TOLERANCE = 0.003  # um, below the grid
SIDES = {"G1": "A", "G2": "B", "B": "dummy"}
COLUMNS = ("cell", "device", "finger_width_um", "length_um", "fingers", "pattern", "side", "x_um", "y_um")


class CheckError(ValueError):
    """An input that can't be read: the check fails without a verdict."""


def read_table(path):
    """{cell: {"device": ..., "gates": [(side, x, y)]}} from the committed table."""
    cells = {}
    for number, row in table_rows(path, COLUMNS, "pair", CheckError):
        try:
            if row["side"] not in SIDES.values() or row["device"] not in ("nmos", "pmos"):
                raise ValueError(f"side {row['side']!r} or device {row['device']!r} is not known")
            gate = (row["side"], float(row["x_um"]), float(row["y_um"]))
        except ValueError as error:
            raise CheckError(f"pair table {path}, line {number}: {error}") from None
        cell = cells.setdefault(row["cell"], {"device": row["device"], "gates": []})
        if cell["device"] != row["device"]:
            raise CheckError(f"pair table {path}, line {number}: cell {row['cell']} changes its device")
        cell["gates"].append(gate)
    return cells


class Traced:
    """Gate fingers of one GDS with their sides, and the tap rings."""

    def __init__(self, gds, kit):
        layout, top = read_layout(gds, CheckError)
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def drawn(name):
            return l2n.make_layer(layout.layer(*kit.layer(name)), name)

        L = {name: drawn(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1",
                                            "Metal2", "Via2", "Metal3")}
        diffusion = L["Activ"] - L["GatPoly"]
        l2n.register(diffusion, "diffusion")
        chain = ["Metal3", "Via2", "Metal2", "Via1", "Metal1", "Cont"]
        for name in chain + ["GatPoly"]:
            l2n.connect(L[name])
        l2n.connect(diffusion)
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(L[lower], L[upper])
        l2n.connect(L["Cont"], L["GatPoly"])
        l2n.connect(L["Cont"], diffusion)
        for name in ("Metal1", "Metal3"):
            l2n.connect(L[name], l2n.make_text_layer(layout.layer(*kit.layer(name, "text")), name + "_text"))
        l2n.extract_netlist()

        self.gates = []
        for polygon in (L["GatPoly"] & L["Activ"]).merged().each():
            centre = polygon.bbox().center()
            net = l2n.probe_net(L["GatPoly"], kdb.DPoint(centre.x * self.dbu, centre.y * self.dbu))
            name = net.name if net is not None else None
            self.gates.append((SIDES.get(name), round(centre.x * self.dbu, 4), round(centre.y * self.dbu, 4), name))
        if not self.gates:
            raise CheckError(f"{gds} holds no gate finger")
        self.rings = {"p": (L["Activ"] & L["pSD"]).merged(), "n": ((L["Activ"] - L["pSD"]) & L["NWell"]).merged()}
        self.diffusion = diffusion
        self.L = L

    def ring_net(self, polygon):
        point = next(polygon.each_point_hull())
        for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
            probe = kdb.Point(point.x + dx * 10, point.y + dy * 10)
            if polygon.inside(probe):
                net = self.l2n.probe_net(self.diffusion, kdb.DPoint(probe.x * self.dbu, probe.y * self.dbu))
                return net.name if net is not None else None
        return None


def centroid_failures(cell, gates):
    """FAIL lines for sides whose centroid is off the fingers' centre by more than a grid step."""
    failures = []
    xs, ys = [g[1] for g in gates], [g[2] for g in gates]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for side in ("A", "B"):
        points = [(g[1], g[2]) for g in gates if g[0] == side]
        if not points:
            failures.append(f"FAIL {cell}: centroid: side {side} has no finger")
            continue
        cx, cy = sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)
        off = max(abs(cx - centre[0]), abs(cy - centre[1]))
        if off > GRID + 1e-9:
            failures.append(f"FAIL {cell}: centroid: side {side} at ({cx:.4f}, {cy:.4f}) is {off:.4f} um off "
                            f"the centre ({centre[0]:.4f}, {centre[1]:.4f})")
    return failures


def dummy_failures(cell, gates):
    """FAIL lines for rows whose first or last finger is not a dummy."""
    rows = {}
    for gate in gates:
        rows.setdefault(round(gate[2], 3), []).append(gate)
    failures = []
    for y, row in sorted(rows.items(), reverse=True):
        row.sort(key=lambda g: g[1])
        for end, gate in (("left", row[0]), ("right", row[-1])):
            if gate[0] != "dummy":
                failures.append(f"FAIL {cell}: dummies: the row at y = {y} has no dummy at its {end} end")
    return failures


def ring_failures(cell, traced, device, bulk="B"):
    """A closed tap ring round the fingers; tap strips across it may split its hole, one row to a part."""
    kind = "p" if device == "nmos" else "n"
    points = [kdb.DPoint(g[1], g[2]).to_itype(traced.dbu) for g in traced.gates]
    for polygon in traced.rings[kind].each():
        holes = [kdb.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
        if holes and all(any(hole.inside(p) for hole in holes) for p in points):
            net = traced.ring_net(polygon)
            if net != bulk:
                return [f"FAIL {cell}: guard ring: the {kind} ring is on net {net}, not {bulk}"]
            return []
    return [f"FAIL {cell}: guard ring: no closed {kind} tap ring around the fingers"]


def table_failures(cell, drawn, table):
    if len(drawn) != len(table):
        return [f"FAIL {cell}: table: {len(drawn)} fingers drawn, {len(table)} in the table"]
    for (side, x, y, *_), (t_side, tx, ty) in zip(sorted(drawn, key=lambda g: (g[2], g[1])),
                                                  sorted(table, key=lambda g: (g[2], g[1]))):
        if side != t_side or abs(x - tx) > PLACE_TOLERANCE or abs(y - ty) > PLACE_TOLERANCE:
            return [f"FAIL {cell}: table: finger {side} at ({x}, {y}) against {t_side} at ({tx}, {ty}) in the table"]
    return []


def check_cell(cell, gds, entry, kit):
    traced = Traced(gds, kit)
    failures = []
    unknown = [g for g in traced.gates if g[0] is None]
    for side, x, y, net in unknown:
        failures.append(f"FAIL {cell}: side: the finger at ({x}, {y}) is on net {net or '(unlabelled)'}, "
                        f"not G1, G2 or B")
    gates = [g for g in traced.gates if g[0] is not None]
    if gates:
        failures += centroid_failures(cell, gates)
        failures += dummy_failures(cell, gates)
    failures += ring_failures(cell, traced, entry["device"])
    failures += table_failures(cell, traced.gates, entry["gates"])
    return failures


def run(table_path, gds_dir, cells=None):
    """Prints one line per failure and per passing cell; returns how many cells fail."""
    kit = kitmod.load()
    table = read_table(table_path)
    return run_table(table, cells, CheckError, "pair", table_path,
                     lambda name: check_cell(name, Path(gds_dir) / f"{name}.gds", table[name], kit),
                     lambda name: f"{len(table[name]['gates'])} fingers")


def main(argv=None):
    return table_check_main(argv, "layout check of the differential pairs in the committed table",
                            "views/diffpair_table.csv", run, (CheckError, kitmod.KitError, OSError, RuntimeError),
                            "pair check", "pair(s)")


if __name__ == "__main__":
    sys.exit(main())
