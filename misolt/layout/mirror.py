"""Wide-swing cascode current mirror of sg13_hv_nmos or sg13_hv_pmos, ratio n:m.

The mirror devices stand in one misolt.layout.mosrow row and the cascodes in a
second row above it, each in common centroid with a dummy at both ends and the
two rows centred on each other. Metal2 straps beyond the units join the X1, X2
and IREF tracks of the two rows, and the rail track drops to the guard ring.
When n and m are both odd no symmetric order exists, so every unit is drawn as
two halves with half its fingers.
"""

import csv
import io
from pathlib import Path

import gdstk

from misolt import kit as kitmod
from misolt.circuit import NAME_PATTERN, Subcircuit, format_um
from misolt.kit import snap, snap_up
from misolt.layout import guardring, mos, mosrow, shapes

PORTS = ("IREF", "IOUT", "VCASC", "RAIL")
DEVICES = {"nmos": "nmosHV", "pmos": "pmosHV"}
MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
RING_KINDS = {"nmos": "p", "pmos": "n"}
ROLES = ("ref", "out")
ROWS = ("mirror", "cascode")
INNER_NETS = {"ref": "X1", "out": "X2"}
TOP_NETS = {"ref": "IREF", "out": "IOUT"}


class MirrorError(ValueError):
    pass


# input checks

def _is_count(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _off_grid(value, kit):
    return abs(snap(value, kit.grid) - value) > 1e-9


def needs_split(ratio):
    """Both counts odd: no symmetric order of whole units exists."""
    n, m = ratio
    return n % 2 == 1 and m % 2 == 1


def default_nets(device):
    return {"IREF": "IREF", "IOUT": "IOUT", "VCASC": "VCASC", "RAIL": RAILS.get(device, "VSS")}


def validate(name, device, width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio,
             nets, kit):
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise MirrorError(f"cell name {name!r} is not a plain cell name")
    if device not in DEVICES:
        raise MirrorError(f"{name}: device {device!r} is not one of {', '.join(DEVICES)}")
    if not isinstance(ratio, tuple) or len(ratio) != 2:
        raise MirrorError(f"{name}: ratio {ratio!r} is not a pair (n, m)")
    for count in ratio:
        if not _is_count(count):
            raise MirrorError(f"{name}: ratio {ratio!r} holds {count!r}, which is not a whole number")
        if count < 1:
            raise MirrorError(f"{name}: ratio {ratio!r} holds {count}, which is not positive")
    split = needs_split(ratio)
    pcell = DEVICES[device]
    least_length = kit.pcell_limit(f"{pcell}_minL")
    least_width = kit.pcell_limit(f"{pcell}_minW")
    for prefix, w, l, f in (("", width, length, fingers), ("cascode_", cascode_width, cascode_length, cascode_fingers)):
        if not _is_count(f):
            raise MirrorError(f"{name}: {prefix}fingers {f!r} is not a whole number")
        if f < 1:
            raise MirrorError(f"{name}: {prefix}fingers {f} is not positive")
        if split and f % 2:
            raise MirrorError(f"{name}: {prefix}fingers {f} is odd, and the ratio {ratio[0]}:{ratio[1]} splits "
                              f"every unit into two halves, which needs an even count")
        if not shapes.is_number(l) or l <= 0:
            raise MirrorError(f"{name}: {prefix}length {l!r} is not a positive number")
        if l < least_length - 1e-9:
            raise MirrorError(f"{name}: {prefix}length {l} um is below {pcell}'s minimum of {least_length} um")
        if _off_grid(l, kit):
            raise MirrorError(f"{name}: {prefix}length {l} um is off the {kit.grid} um grid")
        if not shapes.is_number(w) or w <= 0:
            raise MirrorError(f"{name}: {prefix}width {w!r} is not a positive number")
        finger = w / f
        if finger < least_width - 1e-9:
            raise MirrorError(f"{name}: {prefix}width {w} um over {f} fingers is {finger:g} um a finger, "
                              f"below {pcell}'s minimum of {least_width} um")
        if _off_grid(finger, kit):
            raise MirrorError(f"{name}: {prefix}width {w} um over {f} fingers is {finger:g} um a finger, "
                              f"off the {kit.grid} um grid")
    for port in PORTS:
        net = nets.get(port)
        if not isinstance(net, str) or not NAME_PATTERN.match(net):
            raise MirrorError(f"{name}: net {net!r} of port {port} is not a plain SPICE name")
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise MirrorError(f"{name}: {sorted(unknown)[0]} is not a port of the mirror")
    used = set(nets.values())
    if len(used) != len(PORTS):
        raise MirrorError(f"{name}: two ports share one net")
    if used & set(INNER_NETS.values()):
        raise MirrorError(f"{name}: a port takes the inner net name {sorted(used & set(INNER_NETS.values()))[0]}")


# unit order

def unit_order(ratio):
    """The roles of the units of one row, left to right, in common centroid.

    With n and m both odd every unit is drawn as two halves, each a unit of the row.
    """
    parts = 2 if needs_split(ratio) else 1
    return mosrow.common_centroid_order(parts * ratio[0], parts * ratio[1], labels=ROLES)


def row_sizes(width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio):
    """{row: (finger width, length, fingers of one unit of the row)}."""
    parts = 2 if needs_split(ratio) else 1
    return {"mirror": (width / fingers, length, fingers // parts),
            "cascode": (cascode_width / cascode_fingers, cascode_length, cascode_fingers // parts)}


def needed_devices(device, width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio):
    sizes = row_sizes(width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio)
    return [d for finger_width, l, f in sizes.values()
            for d in mosrow.needed_devices(DEVICES[device], finger_width, l, f)]


# schematic

def schematic(name, device, width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio,
              nets):
    """One instance per drawn unit of each branch, as the parameters give them.

    The dummies are left out: all their pins are on the rail, and sign-off's
    LVS drops such devices on both sides.
    """
    circuit = Subcircuit(name, [nets[p] for p in PORTS],
                         comment=f"{name}: {device} cascode mirror {ratio[0]}:{ratio[1]}, "
                                 f"written by misolt.layout.mirror from its parameters")
    model = MODELS[DEVICES[device]]
    rail = nets["RAIL"]
    parts = 2 if needs_split(ratio) else 1
    halves = ["A", "B"] if parts == 2 else [""]
    mirror_size = {"w": format_um(width / parts), "l": format_um(length), "ng": str(fingers // parts)}
    cascode_size = {"w": format_um(cascode_width / parts), "l": format_um(cascode_length),
                    "ng": str(cascode_fingers // parts)}
    for role, count in zip(ROLES, ratio):
        tag = "R" if role == "ref" else "O"
        inner, top = INNER_NETS[role], nets[TOP_NETS[role]]
        for unit in range(count):
            for half in halves:
                circuit.add(f"MM{tag}{unit}{half}", model, (inner, nets["IREF"], rail, rail), **mirror_size)
                circuit.add(f"MC{tag}{unit}{half}", model, (top, nets["VCASC"], inner, rail), **cascode_size)
    return circuit


# geometry

# tracks of each row, nearest the row first
MIRROR_ABOVE = ("X1", "X2", "IREF")
MIRROR_BELOW = ("RAIL",)
CASCODE_ABOVE = ("IREF", "IOUT", "VCASC")
CASCODE_BELOW = ("X1", "X2")
# straps between the rows' tracks, by the row end they stand at, nearest the units first
LEFT_STRAPS = ("X1", "IREF")
RIGHT_STRAPS = ("X2",)


class _Drawer:
    def __init__(self, name, device, sizes, ratio, nets, kit, device_dir):
        self.name, self.device, self.ratio, self.kit = name, device, ratio, kit
        self.nets = {**nets, **{net: net for net in INNER_NETS.values()}}
        self.device_dir = device_dir
        self.pcell = DEVICES[device]
        self.sizes = row_sizes(*sizes, ratio)
        self.order = unit_order(ratio)

    def net(self, name):
        return self.nets[name]

    def units(self, row):
        rail = self.net("RAIL")
        if row == "mirror":
            kinds = {role: mosrow.Unit(role, self.net("IREF"), self.net(INNER_NETS[role]), rail) for role in ROLES}
        else:
            kinds = {role: mosrow.Unit(role, self.net("VCASC"), self.net(TOP_NETS[role]), self.net(INNER_NETS[role]))
                     for role in ROLES}
        return mosrow.with_dummies([kinds[role] for role in self.order], rail)

    def row(self, cell, library, row, origin, span=None):
        above, below = (MIRROR_ABOVE, MIRROR_BELOW) if row == "mirror" else (CASCODE_ABOVE, CASCODE_BELOW)
        finger_width, length, fingers = self.sizes[row]
        return mosrow.draw(cell, library, self.pcell, finger_width, length, self.units(row),
                           [self.net(n) for n in above], [self.net(n) for n in below], self.kit,
                           self.device_dir, origin=origin, unit_fingers=fingers, span=span)

    def draw(self):
        kit = self.kit
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = gdstk.Cell(self.name)
        self.top = top
        metal2 = kit.layer("Metal2")
        strap_width = mos.metal2_width(kit)
        strap_pitch = snap_up(strap_width + kit.rule("Mn_b"))

        # both rows drawn once at the origin, to place them
        probe = gdstk.Cell("probe")
        mirror = self.row(probe, library, "mirror", (0.0, 0.0))
        cascode = self.row(probe, library, "cascode", (0.0, 0.0))

        # rows centred on each other, the mirror row at the bottom
        shift = snap(mirror.centre[0] - cascode.centre[0])
        mirror_x, cascode_x = max(0.0, -shift), max(0.0, shift)
        mirror_y = snap_up(-mirror.extent[0][1])
        top_of_mirror = max(t.box[1][1] for t in mirror.tracks.values())
        bottom_of_cascode = min(t.box[0][1] for t in cascode.tracks.values())
        cascode_y = snap_up(mirror_y + top_of_mirror + kit.rule("Mn_b") - bottom_of_cascode)

        # tracks long enough for the straps beyond the active units
        def active(row, dx):
            slots = [u.slot for u in row.units if not u.unit.is_dummy]
            return snap(slots[0][0][0] + dx), snap(slots[-1][1][0] + dx)

        (m0, m1), (c0, c1) = active(mirror, mirror_x), active(cascode, cascode_x)
        left, right = min(m0, c0), max(m1, c1)
        self.left_x = [snap(left - kit.rule("Mn_b") - strap_width - i * strap_pitch) for i in range(len(LEFT_STRAPS))]
        self.right_x = [snap(right + kit.rule("Mn_b") + i * strap_pitch) for i in range(len(RIGHT_STRAPS))]
        span = (self.left_x[-1], snap(self.right_x[-1] + strap_width))

        self.rows = {"mirror": self.row(top, library, "mirror", (mirror_x, mirror_y), span),
                     "cascode": self.row(top, library, "cascode", (cascode_x, cascode_y), span)}
        mirror, cascode = self.rows["mirror"], self.rows["cascode"]

        # straps from the mirror's tracks to the cascode's
        for names, xs in ((LEFT_STRAPS, self.left_x), (RIGHT_STRAPS, self.right_x)):
            for name, x0 in zip(names, xs):
                net = self.net(name)
                low, high = mirror.tracks[net], cascode.tracks[net]
                shapes.rect(top, ((x0, low.box[0][1]), (snap(x0 + strap_width), high.box[1][1])), metal2)
                for track in (low, high):
                    mosrow.track_via(top, snap(x0 + strap_width / 2), track, kit)

        # guard ring, the rail track down to it beyond the units, and the dummies' plates out to it
        (bx0, by0), (bx1, by1) = top.bounding_box()
        inner = ((snap(bx0), snap(by0)), (snap(bx1), snap(by1)))
        self.ring = guardring.draw(top, inner, RING_KINDS[self.device], self.net("RAIL"), kit)
        rail = mirror.tracks[self.net("RAIL")]
        ring_bottom = snap((self.ring.outer[0][1] + self.ring.hole[0][1]) / 2)
        for x0 in (span[0], snap(span[1] - strap_width)):
            shapes.rect(top, ((x0, self.ring.outer[0][1]), (snap(x0 + strap_width), rail.box[1][1])), metal2)
            self.ring_via(snap(x0 + strap_width / 2), ring_bottom)
            mosrow.track_via(top, snap(x0 + strap_width / 2), rail, kit)
        ring_left = snap((self.ring.outer[0][0] + self.ring.hole[0][0]) / 2)
        ring_right = snap((self.ring.outer[1][0] + self.ring.hole[1][0]) / 2)
        for row in self.rows.values():
            for (x0, y0), (x1, y1) in row.ties:
                box = ((ring_left, y0), (x1, y1)) if x1 < row.centre[0] else ((x0, y0), (ring_right, y1))
                shapes.rect(top, box, kit.layer("Metal1"))

        # port labels on the cascode's tracks
        text = kit.layer("Metal3", "text")
        for port in ("IREF", "IOUT", "VCASC"):
            (x0, y0), (x1, y1) = cascode.tracks[self.net(port)].box
            top.add(gdstk.Label(self.net(port), (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                layer=text[0], texttype=text[1]))
        library.add(top)
        return library

    def ring_via(self, x, y):
        """A Via1 centred on the ring's Metal1 at (x, y)."""
        via = self.kit.rule("V1_a")
        xa, ya = snap(x - via / 2), snap(y - via / 2)
        shapes.rect(self.top, ((xa, ya), (snap(xa + via), snap(ya + via))), self.kit.layer("Via1"))

    def fingers(self):
        """Every gate finger with its row, role and the centre of its gate."""
        found = []
        for row_name, row in self.rows.items():
            for u in row.units:
                for (gx0, gy0), (gx1, gy1) in u.gates:
                    found.append({"row": row_name, "role": u.unit.label, "x": round((gx0 + gx1) / 2, 4),
                                  "y": round((gy0 + gy1) / 2, 4)})
        return found


def build(name, device, width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio,
          nets=None, out_dir="build", kit_name=kitmod.KIT_NAME, device_dir=None):
    """Writes GDS, SPICE and intent of one cascode mirror; returns the intent.

    Widths are per unit, totals over the unit's fingers, as the PCells and the
    models take them; a split unit's halves have half the width and fingers.
    ratio is (n, m): n units in the reference branch, m in the output.
    """
    kit = kitmod.load(kit_name)
    nets = {**default_nets(device), **(nets or {})}
    validate(name, device, width, length, fingers, cascode_width, cascode_length, cascode_fingers, ratio,
             nets, kit)
    sizes = (float(width), float(length), fingers, float(cascode_width), float(cascode_length), cascode_fingers)
    out_dir = Path(out_dir)
    drawer = _Drawer(name, device, sizes, ratio, nets, kit, device_dir or out_dir / "devices")
    library = drawer.draw()
    circuit = schematic(name, device, *sizes, ratio, nets)

    (x0, y0), (x1, y1) = drawer.top.bounding_box()
    intent = {
        "cell": name,
        "generator": "misolt.layout.mirror",
        "device": device,
        "width": width, "length": length, "fingers": fingers,
        "cascode_width": cascode_width, "cascode_length": cascode_length, "cascode_fingers": cascode_fingers,
        "ratio": list(ratio),
        "split": needs_split(ratio),
        "order": drawer.order,
        "pitch_um": {row: r.pitch for row, r in drawer.rows.items()},
        "nets": nets,
        "devices": {row: d.name for row, d in zip(ROWS, needed_devices(device, *sizes, ratio))},
        "ring": {"kind": drawer.ring.kind, "net": drawer.ring.net, "width": drawer.ring.width,
                 "inner": drawer.ring.inner, "outer": drawer.ring.outer},
        "gate_fingers": drawer.fingers(),
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 2),
    }

    return shapes.write_cell(out_dir, name, library, circuit, intent)


# gate table

TABLE_HEADER = ("# generated by `python -m misolt.views` and by `python -m misolt.build` (into build/views) "
                "from misolt.sweeps and misolt.layout.mirror; do not edit\n")
TABLE_COLUMNS = ["cell", "device", "rail", "ratio", "row", "role", "x_um", "y_um"]


def table(intents):
    """The gate table: one line per gate finger of every cell, with its row, role and gate centre."""
    buffer = io.StringIO()
    buffer.write(TABLE_HEADER)
    writer = csv.DictWriter(buffer, fieldnames=TABLE_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for intent in intents:
        n, m = intent["ratio"]
        for finger in intent["gate_fingers"]:
            writer.writerow({"cell": intent["cell"], "device": intent["device"], "rail": intent["nets"]["RAIL"],
                             "ratio": f"{n}:{m}", "row": finger["row"], "role": finger["role"],
                             "x_um": f"{finger['x']:.4f}", "y_um": f"{finger['y']:.4f}"})
    return buffer.getvalue()
