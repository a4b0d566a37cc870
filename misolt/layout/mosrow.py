"""A row of MOS units from the kit's nmosHV or pmosHV PCell, wired to Metal3 tracks.

Each unit is one PCell of the same size, placed at a fixed pitch so that every
unit's gates sit at the same offset in its slot. A unit's source/drain strips
and its gate pad rise or fall on Metal2 stubs to one horizontal Metal3 track
per net; tracks above and below stand at equal distances from the strips'
centre line, so that a net above and a net below get stubs of equal length.
Dummy units carry no stubs: their strips and gate join on one Metal1 plate,
which the caller ties to the bulk at the row's ends.

API, for the primitives that draw rows:

- ``Unit(label, gate, drain, source)``: one unit; ``dummy(bulk)`` gives a dummy,
  with all three nets on the bulk net.
- ``with_dummies(units, bulk, count=1)``: the units with dummies at both ends.
- ``common_centroid_order(count_a, count_b, labels=("A", "B"))``: a one-row
  order of labels whose two centroids coincide, or MosRowError naming the count.
- ``needed_devices(pcell, finger_width, length, unit_fingers=1)``: the PCell
  variant that the device runner must draw.
- ``draw(cell, library, pcell, finger_width, length, units, above, below, kit,
  device_dir, origin=(0, 0), unit_fingers=1, span=None)``: draws the row into
  cell and returns a Row. above and below list the nets of the tracks, nearest
  to the row first; gate nets must be above. span sets the tracks' x extent
  (default: the active units'). The row's strip centre line is at origin's y.
- ``Row``: units (DrawnUnit: gates, strips, pad, stubs and vias), tracks
  {net: Track}, ties (each dummy's Metal1 plate), extent, centre of the active
  units' gates, ``gates(label)`` and ``wiring(net)`` (Metal2 and Metal3 length
  and via count of a net).
- ``track_via(cell, x, track, kit)``: a Via2 at x in a track, for straps that
  join the tracks of two rows.
"""

from dataclasses import dataclass, field

import gdstk

from misolt import devices as devmod
from misolt.circuit import NAME_PATTERN
from misolt.kit import snap, snap_up
from misolt.layout import mos, shapes

DUMMY = "dummy"
PCELLS = ("nmosHV", "pmosHV")
HARD_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
# implants, wells and oxide that the PCells draw per device, filled over the whole row
FILL_LAYERS = ("ThickGateOx", "pSD", "NWell")


class MosRowError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    label: str
    gate: str
    drain: str
    source: str

    @property
    def is_dummy(self):
        return self.label == DUMMY


def dummy(bulk):
    return Unit(DUMMY, bulk, bulk, bulk)


def with_dummies(units, bulk, count=1):
    return [dummy(bulk)] * count + list(units) + [dummy(bulk)] * count


def common_centroid_order(count_a, count_b, labels=("A", "B")):
    """Labels of count_a + count_b units in one row at equal pitch, both centroids at the row's centre.

    Units go in pairs mirrored about the centre, from the row's ends inwards,
    each pair to the side that has the smaller share of its pairs so far (a tie
    repeats the last side, which gives ABBA for two a side). An odd count takes
    the centre place; two odd counts have no such order.
    """
    for name, count in (("count_a", count_a), ("count_b", count_b)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise MosRowError(f"{name} {count!r} is not a positive whole number")
    if count_a % 2 and count_b % 2:
        raise MosRowError(f"count_a {count_a} and count_b {count_b} are both odd: no order in one row "
                          f"puts their centroids together")
    total = count_a + count_b
    order = [None] * total
    if total % 2:
        order[total // 2] = labels[0] if count_a % 2 else labels[1]
    pairs = {labels[0]: count_a // 2, labels[1]: count_b // 2}
    given = {labels[0]: 0, labels[1]: 0}
    last = labels[0]
    for k in range(total // 2):
        a, b = labels
        if given[a] == pairs[a]:
            side = b
        elif given[b] == pairs[b]:
            side = a
        else:
            share_a, share_b = given[a] * pairs[b], given[b] * pairs[a]
            side = a if share_a < share_b else b if share_b < share_a else last
        order[k] = order[total - 1 - k] = side
        given[side] += 1
        last = side
    return order


def needed_devices(pcell, finger_width, length, unit_fingers=1):
    return [devmod.mos(pcell, finger_width * unit_fingers, length, unit_fingers)]


@dataclass
class Track:
    net: str
    side: str   # "above" or "below"
    index: int  # 0 nearest the row
    box: tuple  # Metal3


@dataclass
class DrawnUnit:
    unit: Unit
    slot: tuple                                  # the unit's footprint on the hard layers
    gates: list                                  # GatPoly fingers
    strips: list                                 # Metal1 over each source/drain strip
    strip_nets: list
    bar: tuple                                   # gate bar's Metal1
    columns: list                                # (x0, y0, y1) of each strip's Metal2 column
    pad: tuple = None                            # gate pad (Metal1 and Metal2), None for a dummy
    stubs: dict = field(default_factory=dict)    # net: [Metal2 boxes]
    vias: dict = field(default_factory=dict)     # net: [Via1 count + Via2 count per stub]


@dataclass
class Row:
    pcell: str
    units: list
    tracks: dict
    ties: list
    extent: tuple
    pitch: float
    centre: tuple

    def gates(self, label):
        return [g for u in self.units if u.unit.label == label for g in u.gates]

    def wiring(self, net):
        """(Metal2 stub length plus Metal3 track length in um, Via1 plus Via2 count) of one net."""
        length = sum(b[1][1] - b[0][1] for u in self.units for b in u.stubs.get(net, ()))
        (x0, _), (x1, _) = self.tracks[net].box
        vias = sum(n for u in self.units for n in u.vias.get(net, ()))
        return round(length + x1 - x0, 6), vias


def _check(pcell, finger_width, length, units, above, below, unit_fingers):
    if pcell not in PCELLS:
        raise MosRowError(f"pcell {pcell!r} is not one of {', '.join(PCELLS)}")
    if not isinstance(unit_fingers, int) or isinstance(unit_fingers, bool) or unit_fingers < 1:
        raise MosRowError(f"unit_fingers {unit_fingers!r} is not a positive whole number")
    for name, value in (("finger_width", finger_width), ("length", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise MosRowError(f"{name} {value!r} is not a positive number")
    units = list(units)
    if len(units) < 3 or not units[0].is_dummy or not units[-1].is_dummy:
        raise MosRowError("units need a dummy at both ends and at least one active unit")
    if all(u.is_dummy for u in units):
        raise MosRowError("units hold no active unit")
    for u in units:
        for net in (u.gate, u.drain, u.source):
            if not isinstance(net, str) or not NAME_PATTERN.match(net):
                raise MosRowError(f"unit {u.label}: net {net!r} is not a plain SPICE name")
        if u.is_dummy and len({u.gate, u.drain, u.source}) != 1:
            raise MosRowError(f"a dummy unit has its gate, drain and source on one net, not {u}")
    tracks = list(above) + list(below)
    if len(set(tracks)) != len(tracks):
        raise MosRowError("a net has more than one track in above and below")
    for u in units:
        if u.is_dummy:
            continue
        for net in (u.gate, u.drain, u.source):
            if net not in tracks:
                raise MosRowError(f"unit {u.label}: net {net} has no track in above or below")
        if u.gate not in above:
            raise MosRowError(f"unit {u.label}: gate net {u.gate} must have its track above the row")
    return units


def draw(cell, library, pcell, finger_width, length, units, above, below, kit, device_dir,
         origin=(0.0, 0.0), unit_fingers=1, span=None, track_space=None):
    """Draws a row of units into cell; returns its Row. See the module's text for the arguments.

    track_space, in um, widens the space between two tracks of one side beyond the kit's Mn.b,
    which lowers the coupling between two nets that run the row's length side by side.
    """
    units = _check(pcell, finger_width, length, units, above, below, unit_fingers)
    if track_space is not None and (not isinstance(track_space, (int, float)) or isinstance(track_space, bool)
                                    or not track_space > 0):
        raise MosRowError(f"track_space {track_space!r} is not a positive number")
    device = needed_devices(pcell, float(finger_width), float(length), unit_fingers)[0]
    path = devmod.ensure([device], device_dir, kit)[device]
    layer = kit.layer
    stub_width = mos.metal2_width(kit)
    track_height = stub_width
    track_pitch = snap_up(track_height + max(kit.rule("Mn_b"), track_space or 0.0))
    space = max(kit.rule(r) for r in ("Act_b", "Gat_b", "M1_b", "Mn_b", "V1_b", "Cnt_b"))

    # footprint of one unit, drawn once at the origin
    scratch = gdstk.Cell("mosrow_footprint")
    placed = mos.place(scratch, device, path, library, kit)
    mos.gate_pad(scratch, placed, kit, "left")
    mos.strip_columns(scratch, placed, kit)
    hard = [p for p in scratch.polygons if (p.layer, p.datatype) in {layer(n) for n in HARD_LAYERS}]
    footprint = shapes.union(shapes.bbox(hard), placed.active, *placed.gates, *placed.strips)
    (fx0, fy0), (fx1, fy1) = footprint
    pitch = snap_up(fx1 - fx0 + space)
    strip_low, strip_high = placed.strips[0][0][1], placed.strips[0][1][1]
    y_mid = (strip_low + strip_high) / 2
    reach = max(fy1 - y_mid, y_mid - fy0)

    # units
    ox, oy = snap(origin[0]), snap(origin[1] - y_mid)
    drawn = []
    fills = {name: [] for name in FILL_LAYERS}
    for i, u in enumerate(units):
        dx = snap(ox + i * pitch - fx0)
        p = mos.place(cell, device, path, library, kit, (dx, oy))
        bar, pad = mos.gate_pad(cell, p, kit, "left", via=not u.is_dummy)
        columns, boxes = mos.strip_columns(cell, p, kit, via=not u.is_dummy)
        slot = shapes.shift(footprint, dx, oy)
        for name in FILL_LAYERS:
            fills[name] += [shapes.shift(shapes.bbox([q]), dx, oy) for q in p.cell.polygons
                            if (q.layer, q.datatype) == layer(name)]
        fills["ThickGateOx"].append(shapes.grow(((p.gates[0][0][0], bar[0][1]), (p.gates[-1][1][0], bar[1][1])),
                                                kit.rule("TGO_c")))
        strip_nets = [u.source if k % 2 == 0 else u.drain for k in range(len(p.strips))]
        drawn.append(DrawnUnit(u, slot, p.gates, boxes, strip_nets, bar, columns, None if u.is_dummy else pad))

    for name, boxes in fills.items():
        if boxes:
            shapes.rect(cell, shapes.union(*boxes), layer(name))

    # tracks
    active = [d for d in drawn if not d.unit.is_dummy]
    if span is None:
        span = (active[0].slot[0][0], active[-1].slot[1][0])
    y_centre = snap(origin[1])
    offset = snap_up(reach + kit.rule("Mn_b") + track_height / 2)
    tracks = {}
    for side, nets, sign in (("above", above, 1), ("below", below, -1)):
        for index, net in enumerate(nets):
            yc = snap(y_centre + sign * (offset + index * track_pitch))
            box = ((snap(span[0]), snap(yc - track_height / 2)), (snap(span[1]), snap(yc + track_height / 2)))
            shapes.rect(cell, box, layer("Metal3"))
            tracks[net] = Track(net, side, index, box)

    # stubs from strips and gate pads to the tracks
    for d in active:
        ends = [(net, x0, y0, y1, mos.via_count(box, kit))
                for (x0, y0, y1), net, box in zip(d.columns, d.strip_nets, d.strips)]
        (px0, py0), (_, py1) = d.pad
        ends.append((d.unit.gate, px0, py0, py1, mos.via_count(d.pad, kit)))
        for net, x0, y0, y1, first in ends:
            track = tracks[net]
            (_, ty0), (_, ty1) = track.box
            stub = ((x0, y0), (snap(x0 + stub_width), ty1)) if track.side == "above" else \
                ((x0, ty0), (snap(x0 + stub_width), y1))
            shapes.rect(cell, stub, layer("Metal2"))
            track_via(cell, snap(x0 + stub_width / 2), track, kit)
            d.stubs.setdefault(net, []).append(stub)
            d.vias.setdefault(net, []).append(first + 1)

    # dummy plates
    ties = []
    for d in drawn:
        if d.unit.is_dummy:
            (sx0, sy0), (sx1, sy1) = d.slot
            plate = ((sx0, min(b[0][1] for b in d.strips)), (sx1, d.bar[1][1]))
            shapes.rect(cell, plate, layer("Metal1"))
            ties.append(plate)

    boxes = [d.slot for d in drawn] + [t.box for t in tracks.values()]
    gate_centres = [((g[0][0] + g[1][0]) / 2, (g[0][1] + g[1][1]) / 2) for d in active for g in d.gates]
    centre = (sum(x for x, _ in gate_centres) / len(gate_centres), sum(y for _, y in gate_centres) / len(gate_centres))
    return Row(pcell, drawn, tracks, ties, shapes.union(*boxes), pitch, centre)



def track_via(cell, x, track, kit):
    """A Via2 centred on x in a track, where a Metal2 stub or strap ends."""
    via2 = kit.rule("Vn_a")
    (_, y0), (_, y1) = track.box
    xa, ya = snap(x - via2 / 2), snap((y0 + y1 - via2) / 2)
    shapes.rect(cell, ((xa, ya), (snap(xa + via2), snap(ya + via2))), kit.layer("Via2"))
