"""Differential pair of sg13_hv_nmos or sg13_hv_pmos in common centroid, in a guard ring.

The two sides A (G1, D1) and B (G2, D2) share the source S. In the abba
pattern their single-finger units stand in one row in an ABBA order; in the
cross pattern row one holds A then B and row two B then A, and Metal2 straps
beyond the rows' ends join the two rows' tracks. Every row has a dummy at
each end, tied with its gate to the ring, a p-tap ring on B for NMOS and an
n-tap ring in the n-well on B for PMOS. The rows pattern stacks any number of
ABBA rows, every other one with A and B swapped, for pairs too large for two.
"""

from pathlib import Path

import gdstk

from misolt import kit as kitmod
from misolt.circuit import NAME_PATTERN, Subcircuit, format_um
from misolt.kit import snap, snap_up
from misolt.layout import guardring, mos, mosrow, shapes

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
DEVICES = {"nmos": ("nmosHV", "sg13_hv_nmos", "p"), "pmos": ("pmosHV", "sg13_hv_pmos", "n")}
PATTERNS = ("abba", "cross", "rows")
ABOVE = ("D1", "G1", "G2")
BELOW = ("D2", "S")
# cross straps by the row end they stand at, nearest the units first
LEFT_STRAPS = ("D1", "G1", "S")
RIGHT_STRAPS = ("D2", "G2")


class DiffPairError(ValueError):
    pass


def validate(name, device, finger_width, length, fingers, pattern, nets, kit, rows=None):
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise DiffPairError(f"cell name {name!r} is not a plain cell name")
    if device not in DEVICES:
        raise DiffPairError(f"{name}: device {device!r} is not nmos or pmos")
    pcell = DEVICES[device][0]
    if pattern not in PATTERNS:
        raise DiffPairError(f"{name}: pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DiffPairError(f"{name}: fingers {fingers!r} is not a positive whole number")
    if fingers % 2:
        raise DiffPairError(f"{name}: fingers {fingers} is odd; the {pattern} pattern needs an even count a side")
    if pattern == "rows":
        if not isinstance(rows, int) or isinstance(rows, bool) or rows < 2:
            raise DiffPairError(f"{name}: rows {rows!r} is not a whole number of 2 or more")
        if fingers % (2 * rows):
            raise DiffPairError(f"{name}: fingers {fingers} a side do not split into an even count in each "
                                f"of {rows} rows")
    elif rows is not None:
        raise DiffPairError(f"{name}: rows {rows!r} is given, but the {pattern} pattern sets its own rows")
    for label, value, least in (("finger_width", finger_width, kit.pcell_limit(f"{pcell}_minW")),
                                ("length", length, kit.pcell_limit(f"{pcell}_minL"))):
        if not shapes.is_number(value) or value <= 0:
            raise DiffPairError(f"{name}: {label} {value!r} is not a positive number")
        if value < least - 1e-9:
            raise DiffPairError(f"{name}: {label} {value} um is below {pcell}'s minimum of {least} um")
        if abs(snap(value, kit.grid) - value) > 1e-9:
            raise DiffPairError(f"{name}: {label} {value} um is off the {kit.grid} um grid")
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise DiffPairError(f"{name}: {sorted(unknown)[0]} is not a port of the pair")
    for port in PORTS:
        net = nets.get(port)
        if not isinstance(net, str) or not NAME_PATTERN.match(net):
            raise DiffPairError(f"{name}: net {net!r} of port {port} is not a plain SPICE name")
    if len(set(nets.values())) != len(PORTS):
        raise DiffPairError(f"{name}: two ports share one net")


def orders(fingers, pattern, rows=None):
    """Side labels of each row's active units, top row first."""
    if pattern == "abba":
        return [mosrow.common_centroid_order(fingers, fingers)]
    if pattern == "rows":
        order = mosrow.common_centroid_order(fingers // rows, fingers // rows)
        swapped = ["B" if side == "A" else "A" for side in order]
        return [order if i % 2 == 0 else swapped for i in range(rows)]
    half = fingers // 2
    return [["A"] * half + ["B"] * half, ["B"] * half + ["A"] * half]


def needed_devices(device, finger_width, length):
    return mosrow.needed_devices(DEVICES[device][0], finger_width, length)


class _Drawer:
    def __init__(self, name, device, finger_width, length, fingers, pattern, nets, kit, device_dir, rows=None):
        self.name, self.device, self.pattern, self.nets, self.kit = name, device, pattern, nets, kit
        self.row_count = rows
        self.finger_width, self.length, self.fingers = finger_width, length, fingers
        self.pcell, _, self.ring_kind = DEVICES[device]
        self.device_dir = device_dir

    def units(self, order):
        n = self.nets
        sides = {"A": mosrow.Unit("A", n["G1"], n["D1"], n["S"]), "B": mosrow.Unit("B", n["G2"], n["D2"], n["S"])}
        return mosrow.with_dummies([sides[x] for x in order], n["B"])

    def rows(self, cell, library, span=None):
        kit = self.kit
        above = [self.nets[p] for p in ABOVE]
        below = [self.nets[p] for p in BELOW]
        # In the rows pattern a tap strip stands between two rows, so that no
        # finger lies more than a row's height from a substrate or well tie
        # (LU.a and LU.b ask 20 um).
        gap = kit.rule("Mn_b")
        if self.pattern == "rows":
            gap = snap_up(2 * guardring.clearance(self.ring_kind, kit) + guardring.min_width(self.ring_kind, kit))
        rows, y = [], 0.0
        self.strip_ys = []
        for order in orders(self.fingers, self.pattern, self.row_count):
            row = mosrow.draw(cell, library, self.pcell, self.finger_width, self.length, self.units(order),
                              above, below, kit, self.device_dir, origin=(0.0, y), span=span)
            if rows and self.pattern == "rows":
                self.strip_ys.append(snap(row.extent[1][1] + guardring.clearance(self.ring_kind, kit)))
            rows.append(row)
            height = row.extent[1][1] - row.extent[0][1]
            y = snap(y - snap_up(height + gap))
        return rows

    def draw(self, library=None):
        """Draws the pair into a cell of its own, added to library (a new one by default)."""
        kit = self.kit
        library = library if library is not None else gdstk.Library(unit=1e-6, precision=1e-9)
        top = gdstk.Cell(self.name)
        strap_width = mos.metal2_width(kit)
        strap_pitch = snap_up(strap_width + kit.rule("Mn_b"))

        # rows, and for the cross pattern tracks long enough for the straps
        span = None
        stacked = self.pattern != "abba"
        if stacked:
            probe = self.rows(gdstk.Cell("probe"), library)[0]
            active = [u.slot for u in probe.units if not u.unit.is_dummy]
            self.left_x = [snap(active[0][0][0] - kit.rule("Mn_b") - strap_width - i * strap_pitch)
                           for i in range(len(LEFT_STRAPS))]
            self.right_x = [snap(active[-1][1][0] + kit.rule("Mn_b") + i * strap_pitch)
                            for i in range(len(RIGHT_STRAPS))]
            span = (self.left_x[-1], snap(self.right_x[-1] + strap_width))
        self.row_list = self.rows(top, library, span)

        # straps between the rows' tracks
        if stacked:
            upper, lower = self.row_list[0], self.row_list[-1]
            for ports, xs in ((LEFT_STRAPS, self.left_x), (RIGHT_STRAPS, self.right_x)):
                for port, x0 in zip(ports, xs):
                    net = self.nets[port]
                    y0, y1 = lower.tracks[net].box[0][1], upper.tracks[net].box[1][1]
                    shapes.rect(top, ((x0, y0), (snap(x0 + strap_width), y1)), kit.layer("Metal2"))
                    for row in self.row_list:
                        mosrow.track_via(top, snap(x0 + strap_width / 2), row.tracks[net], kit)

        # guard ring, and the dummies' plates out to it
        (bx0, by0), (bx1, by1) = top.bounding_box()
        inner = ((snap(bx0), snap(by0)), (snap(bx1), snap(by1)))
        self.ring = guardring.draw(top, inner, self.ring_kind, self.nets["B"], kit)
        for y in self.strip_ys:
            guardring.tap_strip(top, self.ring, y, kit)
        ring_left = snap((self.ring.outer[0][0] + self.ring.hole[0][0]) / 2)
        ring_right = snap((self.ring.outer[1][0] + self.ring.hole[1][0]) / 2)
        for row in self.row_list:
            centre = row.centre[0]
            for (x0, y0), (x1, y1) in row.ties:
                box = ((ring_left, y0), (x1, y1)) if x1 < centre else ((x0, y0), (ring_right, y1))
                shapes.rect(top, box, kit.layer("Metal1"))

        # port labels on the top row's tracks
        text = kit.layer("Metal3", "text")
        for port in ABOVE + BELOW:
            (x0, y0), (x1, y1) = self.row_list[0].tracks[self.nets[port]].box
            top.add(gdstk.Label(self.nets[port], (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                layer=text[0], texttype=text[1]))
        library.add(top)
        self.top = top
        return library

    def gates(self):
        """(side, x, y) of every gate finger's centre, top row first, left to right."""
        result = []
        for row in self.row_list:
            for u in row.units:
                side = "dummy" if u.unit.is_dummy else u.unit.label
                for (gx0, gy0), (gx1, gy1) in u.gates:
                    result.append((side, round((gx0 + gx1) / 2, 4), round((gy0 + gy1) / 2, 4)))
        return result


def centroids(gates):
    """{side: (x, y)} of the A and B fingers, and the centre of all fingers' extent."""
    result = {}
    for side in ("A", "B"):
        points = [(x, y) for s, x, y in gates if s == side]
        result[side] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    xs, ys = [x for _, x, _ in gates], [y for _, _, y in gates]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return result, centre


def schematic(name, device, finger_width, length, fingers, pattern, nets, rows=None):
    model = DEVICES[device][1]
    dummies = 2 * len(orders(fingers, pattern, rows))
    circuit = Subcircuit(name, [nets[p] for p in PORTS],
                         comment=f"{name}: written by misolt.layout.diffpair from its parameters")
    size = {"w": format_um(finger_width * fingers), "l": format_um(length), "ng": str(fingers)}
    circuit.add("MA", model, (nets["D1"], nets["G1"], nets["S"], nets["B"]), **size)
    circuit.add("MB", model, (nets["D2"], nets["G2"], nets["S"], nets["B"]), **size)
    circuit.add("MDUMMY", model, (nets["B"],) * 4, w=format_um(finger_width * dummies), l=format_um(length),
                ng=str(dummies))
    return circuit


def pair_drawer(name, device, finger_width, length, fingers, pattern, nets, kit, device_dir, rows=None):
    """A checked drawer of one pair, for blocks that draw the pair among other devices."""
    nets = {**{p: p for p in PORTS}, **(nets or {})}
    validate(name, device, finger_width, length, fingers, pattern, nets, kit, rows)
    return _Drawer(name, device, float(finger_width), float(length), fingers, pattern, nets, kit, device_dir, rows)


def build(name, device, finger_width, length, fingers, pattern, nets=None, out_dir="build",
          kit_name=kitmod.KIT_NAME, device_dir=None, rows=None):
    """Writes GDS, SPICE and intent of one pair; returns the intent.

    finger_width is one finger's width and fingers the count a side; rows is
    the row count of the rows pattern.
    """
    kit = kitmod.load(kit_name)
    nets = {**{p: p for p in PORTS}, **(nets or {})}
    validate(name, device, finger_width, length, fingers, pattern, nets, kit, rows)
    out_dir = Path(out_dir)
    drawer = _Drawer(name, device, float(finger_width), float(length), fingers, pattern, nets, kit,
                     device_dir or out_dir / "devices", rows)
    library = drawer.draw()
    circuit = schematic(name, device, finger_width, length, fingers, pattern, nets, rows)

    gates = drawer.gates()
    sides, centre = centroids(gates)
    (x0, y0), (x1, y1) = drawer.top.bounding_box()
    intent = {
        "cell": name,
        "generator": "misolt.layout.diffpair",
        "device": device,
        "finger_width": finger_width,
        "length": length,
        "fingers": fingers,
        "pattern": pattern,
        "rows": len(drawer.row_list),
        "nets": nets,
        "gates": gates,
        "centroids": sides,
        "centre": centre,
        "wiring": {p: drawer.row_list[0].wiring(nets[p]) for p in ("D1", "D2")},
        "ring": {"kind": drawer.ring.kind, "net": drawer.ring.net, "inner": drawer.ring.inner,
                 "outer": drawer.ring.outer},
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 2),
    }
    return shapes.write_cell(out_dir, name, library, circuit, intent)
