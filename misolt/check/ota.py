"""Layout check of the OTA cells, on the built GDS and the committed device table.

Every gate finger (GatPoly over Activ) is traced to its gate net and to the
nets of the diffusion on either side. The port labels name some nets, and the
devices of ota_folded's NETS name the rest: a device whose gate and one side
are known gives the other side its name, and two devices that share an unknown
net give it the net that their fingers have in common. Each finger then
belongs to the device whose three nets it has, or is a dummy with all three on
one rail. The check holds the matched groups' centroids together, a dummy at
both ends of every row, every finger inside a tap ring of its rail, and each
device's finger count against the committed table, because LVS merges parallel
fingers and accepts sizes within 1 %.
"""

import sys
from pathlib import Path

import klayout.db as kdb

from misolt import kit as kitmod
from misolt.blocks import ota_folded
from misolt.check import read_layout, run_table, table_check_main, table_rows

GRID = 0.005
RAILS = {"nmos": "VSS", "pmos": "VDD"}
RING_KINDS = {"nmos": "p", "pmos": "n"}
COLUMNS = ("cell", "device", "model", "group", "fingers", "finger_um", "length_um")
# how far beside a gate the diffusion is probed, in um
SIDE_PROBE = 0.05


class CheckError(ValueError):
    """An input that can't be read: the check fails without a verdict."""


def read_table(path):
    """{cell: {device: {"model", "group", "fingers"}}} from the committed table."""
    cells = {}
    for number, row in table_rows(path, COLUMNS, "OTA", CheckError):
        try:
            if row["model"] not in RAILS:
                raise ValueError(f"model {row['model']!r} is not nmos or pmos")
            fingers = int(row["fingers"])
            if fingers < 1:
                raise ValueError(f"fingers {fingers} is not positive")
            float(row["finger_um"]), float(row["length_um"])
        except ValueError as error:
            raise CheckError(f"OTA table {path}, line {number}: {error}") from None
        devices = cells.setdefault(row["cell"], {})
        if row["device"] in devices:
            raise CheckError(f"OTA table {path}, line {number}: {row['device']} of {row['cell']} is listed twice")
        devices[row["device"]] = {"model": row["model"], "group": row["group"], "fingers": fingers}
    return cells


class Traced:
    """Gate fingers of one GDS with their gate and diffusion nets, and the tap rings."""

    def __init__(self, gds, kit):
        layout, top = read_layout(gds, CheckError)
        dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n, self.dbu = l2n, dbu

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
        for name in ("Metal1", "Metal2", "Metal3"):
            l2n.connect(L[name], l2n.make_text_layer(layout.layer(*kit.layer(name, "text")), name + "_text"))
        l2n.extract_netlist()

        def net(layer, x, y):
            found = l2n.probe_net(layer, kdb.DPoint(x, y))
            if found is None:
                return None
            return found.name or f"${found.cluster_id}"

        wells = L["NWell"].merged()
        self.fingers = []
        for polygon in (L["GatPoly"] & L["Activ"]).merged().each():
            box = polygon.bbox()
            x0, y0, x1, y1 = (v * dbu for v in (box.left, box.bottom, box.right, box.top))
            xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
            model = "pmos" if wells.interacting(kdb.Region(polygon)).count() else "nmos"
            sides = (net(diffusion, x0 - SIDE_PROBE, yc), net(diffusion, x1 + SIDE_PROBE, yc))
            self.fingers.append({"x": round(xc, 4), "y": round(yc, 4), "model": model,
                                 "gate": net(L["GatPoly"], xc, yc), "sides": sides})
        if not self.fingers:
            raise CheckError(f"{gds} holds no gate finger")
        self.rings = {"p": (L["Activ"] & L["pSD"]).merged(), "n": ((L["Activ"] - L["pSD"]) & L["NWell"]).merged()}
        self.diffusion = diffusion
        self.net = net


def resolve(fingers, nets, ports):
    """{schematic net: layout net} from the port labels and the devices' nets."""
    known = {port: port for port in ports}
    values = set(known.values())
    changed = True
    while changed:
        changed = False
        for instance, (d, g, s) in nets.items():
            if g not in known:
                continue
            candidates = [f for f in fingers if f["gate"] == known[g]]
            for this, other in ((d, s), (s, d)):
                if this in known and other not in known:
                    found = {n for f in candidates if known[this] in f["sides"] for n in f["sides"]
                             if n != known[this]}
                    found -= values
                    if len(found) == 1:
                        known[other] = found.pop()
                        values.add(known[other])
                        changed = True
        # two devices that share an unknown net
        for a, (da, ga, sa) in nets.items():
            for b, (db, gb, sb) in nets.items():
                if a >= b or ga not in known or gb not in known:
                    continue
                for shared in {da, sa} & {db, sb}:
                    if shared in known:
                        continue
                    nets_a = {n for f in fingers if f["gate"] == known[ga] for n in f["sides"]}
                    nets_b = {n for f in fingers if f["gate"] == known[gb] for n in f["sides"]}
                    common = (nets_a & nets_b) - values
                    if len(common) == 1:
                        known[shared] = common.pop()
                        values.add(known[shared])
                        changed = True
    return known


def classify(fingers, nets, known):
    """Each finger's device, "dummy", or None where its nets fit no device."""
    signatures = {}
    for instance, (d, g, s) in nets.items():
        if all(n in known for n in (d, g, s)):
            signatures[(known[g], frozenset((known[d], known[s])))] = instance
    for finger in fingers:
        gate, sides = finger["gate"], finger["sides"]
        if gate is not None and sides == (gate, gate) and gate == RAILS[finger["model"]]:
            finger["device"] = "dummy"
        else:
            finger["device"] = signatures.get((gate, frozenset(sides)))
    return fingers


def centroid_failures(cell, group, fingers):
    """FAIL lines for the devices of a group whose centroid is more than a grid step off the group's centre."""
    members = [f for f in fingers if f["device"] in group]
    failures = []
    if not members:
        return [f"FAIL {cell}: centroid: {'+'.join(group)} has no finger"]
    xs, ys = [f["x"] for f in members], [f["y"] for f in members]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for device in group:
        points = [(f["x"], f["y"]) for f in members if f["device"] == device]
        if not points:
            failures.append(f"FAIL {cell}: centroid: {device} has no finger")
            continue
        cx, cy = sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)
        off = max(abs(cx - centre[0]), abs(cy - centre[1]))
        if off > GRID + 1e-9:
            failures.append(f"FAIL {cell}: centroid: {device} at ({cx:.4f}, {cy:.4f}) is {off:.4f} um off the "
                            f"centre ({centre[0]:.4f}, {centre[1]:.4f}) of {'+'.join(group)}")
    return failures


def dummy_failures(cell, fingers):
    """FAIL lines for rows whose first or last finger is not a dummy."""
    rows = {}
    for finger in fingers:
        rows.setdefault(round(finger["y"], 3), []).append(finger)
    failures = []
    for y, row in sorted(rows.items(), reverse=True):
        row.sort(key=lambda f: f["x"])
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if finger["device"] != "dummy":
                failures.append(f"FAIL {cell}: dummies: the row at y = {y} has no dummy at its {end} end")
    return failures


def ring_failures(cell, traced):
    """FAIL lines for fingers that no tap ring of their rail surrounds."""
    dbu = traced.dbu
    holes = {"p": [], "n": []}
    for kind, region in traced.rings.items():
        for polygon in region.each():
            point = next(polygon.each_point_hull())
            net = None
            for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
                probe = kdb.Point(point.x + dx * 10, point.y + dy * 10)
                if polygon.inside(probe):
                    net = traced.net(traced.diffusion, probe.x * dbu, probe.y * dbu)
                    break
            for hole in range(polygon.holes()):
                holes[kind].append((kdb.Polygon(list(polygon.each_point_hole(hole))), net))
    failures = []
    for model, kind in RING_KINDS.items():
        outside = 0
        wrong = set()
        for finger in (f for f in traced.fingers if f["model"] == model):
            point = kdb.DPoint(finger["x"], finger["y"]).to_itype(dbu)
            inside = [net for hole, net in holes[kind] if hole.inside(point)]
            if not inside:
                outside += 1
            elif RAILS[model] not in inside:
                wrong.update(n or "(unlabelled)" for n in inside)
        if outside:
            failures.append(f"FAIL {cell}: guard ring: {outside} {model} fingers lie in no closed {kind} tap ring")
        if wrong:
            failures.append(f"FAIL {cell}: guard ring: a {kind} ring round {model} fingers is on "
                            f"{', '.join(sorted(wrong))}, not {RAILS[model]}")
    return failures


def count_failures(cell, fingers, entry):
    failures = []
    for device, expected in entry.items():
        found = [f for f in fingers if f["device"] == device]
        if len(found) != expected["fingers"]:
            failures.append(f"FAIL {cell}: count: {device} has {len(found)} fingers, {expected['fingers']} in the table")
        elif any(f["model"] != expected["model"] for f in found):
            failures.append(f"FAIL {cell}: count: {device} is not {expected['model']} in every finger")
    return failures


def cell_nets(cell):
    if cell == ota_folded.BIAS_CELL:
        return ota_folded.BIAS_NETS, ota_folded.BIAS_PORTS
    return ota_folded.NETS, ota_folded.OTA_PORTS


def groups_of(entry):
    groups = []
    for expected in entry.values():
        group = tuple(expected["group"].split("+"))
        if len(group) > 1 and group not in groups:
            groups.append(group)
    return groups


def check_cell(cell, gds, entry, kit):
    traced = Traced(gds, kit)
    nets, ports = cell_nets(cell)
    unknown_devices = set(entry) - set(nets)
    if unknown_devices:
        raise CheckError(f"{cell}: the table lists {sorted(unknown_devices)[0]}, which is no device of the cell")
    known = resolve(traced.fingers, {i: nets[i] for i in entry}, ports)
    fingers = classify(traced.fingers, {i: nets[i] for i in entry}, known)
    failures = []
    strays = [f for f in fingers if f["device"] is None]
    if strays:
        f = strays[0]
        failures.append(f"FAIL {cell}: device: {len(strays)} fingers fit no device, the first at ({f['x']}, {f['y']}) "
                        f"with gate {f['gate']} and sides {f['sides'][0]}, {f['sides'][1]}")
    failures += count_failures(cell, fingers, entry)
    for group in groups_of(entry):
        failures += centroid_failures(cell, group, fingers)
    failures += dummy_failures(cell, fingers)
    failures += ring_failures(cell, traced)
    return failures


def run(table_path, gds_dir, cells=None):
    """Prints one line per failure and per passing cell; returns how many cells fail."""
    kit = kitmod.load()
    table = read_table(table_path)

    def passed(name):
        groups = ", ".join("+".join(g) for g in groups_of(table[name]))
        return (f"{sum(d['fingers'] for d in table[name].values())} fingers as in the table, "
                f"centroids of {groups} within {GRID} um, dummies at every row end, every finger in its ring")

    return run_table(table, cells, CheckError, "OTA", table_path,
                     lambda name: check_cell(name, Path(gds_dir) / f"{name}.gds", table[name], kit), passed)


def main(argv=None):
    return table_check_main(argv, "layout check of the OTA cells in the committed table", "views/ota_table.csv",
                            run, (CheckError, kitmod.KitError, OSError, RuntimeError), "OTA check", "cell(s)")


if __name__ == "__main__":
    sys.exit(main())
