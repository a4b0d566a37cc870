"""Placement and wiring helpers around the kit's nmosHV and pmosHV PCells.

The PCells draw the fingers with their source/drain contacts and Metal1
strips, but no gate contact. We read back where they put the strips and the
gate fingers, join the fingers on a GatPoly bar above the Activ with one row
of contacts and a Metal1 bar over it, and drop Via1 columns onto the strips.
"""

from dataclasses import dataclass

import gdstk

from misolt import devices as devmod
from misolt.layout import shapes
from misolt.kit import snap, snap_down, snap_up


class MosError(ValueError):
    pass


Box = tuple


@dataclass
class Placed:
    """One PCell placed at an origin, with its shapes in the top cell's coordinates."""
    device: devmod.Device
    cell: gdstk.Cell
    origin: tuple
    active: Box         # the channel's Activ
    strips: list        # source/drain Metal1 strips, left to right
    gates: list         # GatPoly fingers, left to right
    extent: Box         # everything the PCell drew

    @property
    def fingers(self):
        return len(self.gates)


def place(top, device, path, library, kit, origin=(0.0, 0.0)):
    """Reads a drawn device, places it at origin in top and returns where its parts are."""
    cell = devmod.load_cell(device, path, library)
    drawing = lambda name: [p for p in cell.polygons if (p.layer, p.datatype) == kit.layer(name)]
    actives = drawing("Activ")
    strips = drawing("Metal1")
    gates = drawing("GatPoly")
    if not actives or not gates or len(strips) != len(gates) + 1:
        raise MosError(f"device {device.name}: expected ng gate fingers and ng + 1 Metal1 strips, "
                       f"found {len(gates)} and {len(strips)}")
    dx, dy = snap(origin[0]), snap(origin[1])
    top.add(gdstk.Reference(cell, (dx, dy)))
    boxes = lambda polygons: sorted((shapes.shift(shapes.bbox([p]), dx, dy) for p in polygons), key=lambda b: b[0][0])
    extent = shapes.shift(shapes.bbox(cell.polygons), dx, dy)
    return Placed(device, cell, (dx, dy), shapes.shift(shapes.bbox(actives), dx, dy), boxes(strips), boxes(gates), extent)


def gate_bar(top, placed, kit, left=0.0, right=0.0):
    """Joins the gate fingers above the Activ on GatPoly with contacts and a Metal1 bar.

    left and right stretch the Metal1 bar beyond the outer fingers, for a via.
    Returns the Metal1 bar.
    """
    poly, cont, metal1 = kit.layer("GatPoly"), kit.layer("Cont"), kit.layer("Metal1")
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    poly_enclosure = kit.rule("Cnt_d")
    active_top = placed.active[1][1]

    # The bar stands where the PCell's end caps stop, at least M1.b above the
    # strips' ends, so the bar's Metal1 keeps its space to them.
    bottom = snap_up(active_top + max(kit.rule("Gat_c"), kit.rule("M1_b"), kit.rule("Cnt_e") - poly_enclosure))
    height = snap_up(size + 2 * poly_enclosure)
    top_edge = snap(bottom + height)
    x0, x1 = placed.gates[0][0][0], placed.gates[-1][1][0]
    for (gx0, _), (gx1, gy1) in placed.gates:
        if gy1 < bottom:
            shapes.rect(top, ((gx0, gy1), (gx1, bottom)), poly)
    bar = ((x0, bottom), (x1, top_edge))
    shapes.rect(top, bar, poly)

    pitch = size + space
    usable = x1 - x0 - 2 * poly_enclosure
    count = int((usable + space) / pitch + 1e-9)
    if count < 1:
        raise MosError(f"device {placed.device.name}: no room for a gate contact")
    start = snap_down(x0 + poly_enclosure + (usable - (count * pitch - space)) / 2)
    y = snap(bottom + poly_enclosure)
    for i in range(count):
        xa = snap(start + i * pitch)
        shapes.rect(top, ((xa, y), (xa + size, y + size)), cont)

    metal = ((snap(x0 - left), bottom), (snap(x1 + right), top_edge))
    shapes.rect(top, metal, metal1)
    return metal


def via_count(box, kit):
    """How many Via1 via_column puts in box."""
    via, via_space = kit.rule("V1_a"), kit.rule("V1_b")
    usable = box[1][1] - box[0][1] - 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    return int((usable + via_space) / (via + via_space) + 1e-9)


def via_column(top, box, kit):
    """A column of Via1 centred in box, with the endcaps of Metal1 and Metal2 kept, and Metal1 over box."""
    via, via_space = kit.rule("V1_a"), kit.rule("V1_b")
    endcap = max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    (x0, y0), (x1, y1) = box
    pitch = via + via_space
    usable = y1 - y0 - 2 * endcap
    count = via_count(box, kit)
    if count < 1 or x1 - x0 < via + 2 * kit.rule("V1_c") - 1e-9:
        raise MosError(f"no room for a Via1 in {box}")
    xa = snap_down((x0 + x1 - via) / 2)
    start = snap_down(y0 + endcap + (usable - (count * pitch - via_space)) / 2)
    for i in range(count):
        ya = snap(start + i * pitch)
        shapes.rect(top, ((xa, ya), (xa + via, ya + via)), kit.layer("Via1"))
    shapes.rect(top, box, kit.layer("Metal1"))
    return count


def metal2_width(kit):
    """Metal2 over a via column, with the endcap on both sides."""
    return snap_up(kit.rule("V1_a") + 2 * kit.rule("Vn_c1"))


def gate_pad(top, placed, kit, side, via=True):
    """Gate bar with a pad beside the outer strip on side "left" or "right", clear of that strip's Metal2.

    With via, the pad gets a Via1 column and Metal2. Returns (bar, pad).
    """
    width, space = metal2_width(kit), kit.rule("Mn_b")
    if side == "left":
        edge = (placed.strips[0][0][0] + placed.strips[0][1][0]) / 2 - width / 2
        pad_x1 = snap(edge - space)
        pad_x0 = snap(pad_x1 - width)
        bar = gate_bar(top, placed, kit, left=snap(placed.gates[0][0][0] - pad_x0))
    elif side == "right":
        edge = (placed.strips[-1][0][0] + placed.strips[-1][1][0]) / 2 + width / 2
        pad_x0 = snap(edge + space)
        pad_x1 = snap(pad_x0 + width)
        bar = gate_bar(top, placed, kit, right=snap(pad_x1 - placed.gates[-1][1][0]))
    else:
        raise MosError(f"gate pad side {side!r} is not left or right")
    yc = (bar[0][1] + bar[1][1]) / 2
    pad = ((pad_x0, snap(yc - width / 2)), (pad_x1, snap(yc - width / 2 + width)))
    if via:
        via_column(top, pad, kit)
        shapes.rect(top, pad, kit.layer("Metal2"))
    return bar, pad


def strip_columns(top, placed, kit, via=True):
    """Metal1 over every source/drain strip, with a Via1 column unless via is off.

    Returns (x0 of the strip's Metal2 column, y0, y1) and the Metal1 box of each strip.
    """
    via_width = snap_up(kit.rule("V1_a") + 2 * kit.rule("V1_c"))
    width2 = metal2_width(kit)
    columns, boxes = [], []
    for (sx0, sy0), (sx1, sy1) in placed.strips:
        xc = (sx0 + sx1) / 2
        # a short strip is widened to keep M1.d
        width = max(via_width, snap_up(kit.rule("M1_d") / (sy1 - sy0)))
        x0 = snap(xc - width / 2)
        box = ((x0, sy0), (snap(x0 + width), sy1))
        if via:
            via_column(top, box, kit)
        else:
            shapes.rect(top, box, kit.layer("Metal1"))
        columns.append((snap(xc - width2 / 2), sy0, sy1))
        boxes.append(box)
    return columns, boxes
