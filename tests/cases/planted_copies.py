"""Faults planted in copies of built capacitor arrays: TopMetal2 above the plates, and shield lines cut short."""

import klayout.db as kdb

from misolt import kit as kitmod

STRAP_WIDTH = 2.0  # TM2.a
VIA_SIZE = 0.9     # TV2.a


def _read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cells()[0]


def _index(layout, kit, name):
    return layout.layer(*kit.layer(name))


def _unit(units, col, row):
    found = [u for u in units if u["col"] == col and u["row"] == row]
    if len(found) != 1:
        raise ValueError(f"no single unit at place ({col}, {row})")
    return found[0]


def whole_units(units, net, unit_width):
    """The whole units of a top net, bottom row first; the cases need two in one column."""
    plates = sorted((u for u in units if u["top"] == net and abs(u["width"] - unit_width) < 1e-6),
                    key=lambda u: u["row"])
    if len(plates) != 2 or plates[0]["col"] != plates[1]["col"]:
        raise ValueError(f"the case needs two whole units of {net} in one column, found {len(plates)}")
    return plates


def _via(top, tv2, x, y):
    half = VIA_SIZE / 2
    top.shapes(tv2).insert(kdb.DBox(x - half, y - half, x + half, y + half))


def strap(gds, out, units, unit_width, net="TQ", vias=True):
    """A copy with a TopMetal2 strap of net down the middle of the column right of the net's units.

    Arms tie the strap through TopVia2 to the net's two whole-unit plates, or
    leave it floating with vias=False.
    """
    kit = kitmod.load()
    layout, top = _read(gds)
    tm2, tv2 = _index(layout, kit, "TopMetal2"), _index(layout, kit, "TopVia2")
    plates = whole_units(units, net, unit_width)
    beside = next(u for u in units if u["col"] == plates[0]["col"] + 1 and abs(u["width"] - unit_width) < 1e-6)
    strap_x = beside["x"] + beside["width"] / 2
    half = STRAP_WIDTH / 2

    # arms from the plates, then the strap
    for plate in plates:
        via_x, via_y = plate["x"] + plate["width"] - 3.0, plate["y"] + plate["length"] / 2
        if vias:
            _via(top, tv2, via_x, via_y)
        top.shapes(tm2).insert(kdb.DBox(via_x - half, via_y - half, strap_x + half, via_y + half))
    low, high = (p["y"] + p["length"] / 2 for p in plates)
    top.shapes(tm2).insert(kdb.DBox(strap_x - half, low - half, strap_x + half, high + half))
    layout.write(str(out))
    return out


def route_cut(gds, out, units, unit_width, net="TQ"):
    """A copy with the net's TopMetal1 route cut beside the row below its upper whole unit.

    That row holds no stub of the net, so the units below the cut reach the
    rest of the net only through whatever else joins them.
    """
    kit = kitmod.load()
    layout, top = _read(gds)
    dbu = layout.dbu
    upper = whole_units(units, net, unit_width)[1]
    col = upper["col"]
    below = _unit(units, col, upper["row"] - 1)
    if below["top"] == net:
        raise ValueError("the row below the upper plate holds a stub of the same net")
    tm1 = _index(layout, kit, "TopMetal1")
    drawn = kdb.Region(top.shapes(tm1))
    drawn.merge()

    # the stub over the upper plate belongs to the route's piece
    plate = kdb.Region(kdb.DBox(upper["x"], upper["y"], upper["x"] + upper["width"],
                                upper["y"] + upper["length"]).to_itype(dbu))
    route = drawn.interacting(plate)
    if route.count() != 1:
        raise ValueError(f"found {route.count()} TopMetal1 pieces of the stub, expected one")
    right = _unit(units, col + 1, below["row"])["x"]
    band = kdb.DBox(upper["x"] + upper["width"] + 0.6, below["y"], right, below["y"] + below["length"])
    cut = route & kdb.Region(band.to_itype(dbu))
    if cut.is_empty():
        raise ValueError("the route does not pass the cut")
    top.shapes(tm1).clear()
    top.shapes(tm1).insert(drawn - cut)
    layout.write(str(out))
    return out


def plate_pad(gds, out, units, unit_width, overhang, net="TQ"):
    """A copy with a TopMetal2 pad of net, tied to its lower whole plate, overhang um past the plate's TopMetal1."""
    kit = kitmod.load()
    layout, top = _read(gds)
    dbu = layout.dbu
    tm1, tm2, tv2 = (_index(layout, kit, name) for name in ("TopMetal1", "TopMetal2", "TopVia2"))
    plate = whole_units(units, net, unit_width)[0]
    via_x, via_y = plate["x"] + plate["width"] - 3.0, plate["y"] + plate["length"] / 2
    half = STRAP_WIDTH / 2

    # the plate's right edge along the pad, from the flattened TopMetal1
    metal = kdb.Region(top.begin_shapes_rec(tm1))
    row = kdb.DBox(plate["x"], via_y - half, plate["x"] + plate["width"], via_y + half).to_itype(dbu)
    edge = (metal & kdb.Region(row)).bbox().right * dbu
    _via(top, tv2, via_x, via_y)
    top.shapes(tm2).insert(kdb.DBox(via_x - half, via_y - half, edge + overhang, via_y + half))
    layout.write(str(out))
    return edge


def channel_pad(gds, out, units, col, row, offset):
    """A copy with a floating TopMetal2 pad in the channel right of a unit, offset um from its plate's margin.

    The plate is the MIM grown by 0.6 um; a negative offset reaches over it.
    """
    kit = kitmod.load()
    layout, top = _read(gds)
    unit = _unit(units, col, row)
    x0 = unit["x"] + unit["width"] + 0.6 + offset
    y = unit["y"] + unit["length"] / 2
    top.shapes(_index(layout, kit, "TopMetal2")).insert(kdb.DBox(x0, y - 1.0, x0 + STRAP_WIDTH, y + 1.0))
    layout.write(str(out))
    return out


def shield_line_cut(gds, out, cut):
    """A copy with the first VSS line piece above a stub's gap cut short by cut um.

    The piece is the first (by x, then y) TopMetal1 box of line width with
    TopVia1 in it whose lower end stands one TM1.b above a stub that crosses
    its lane. Its TopVia1 within TV1.d of the new end go too, so the cut keeps
    the kit's via enclosure.
    """
    kit = kitmod.load()
    layout, top = _read(gds)
    dbu = layout.dbu
    space, width, enclosure = (round(kit.rule(key) / dbu) for key in ("TM1_b", "TM1_a", "TV1_d"))
    tm1, tv1 = _index(layout, kit, "TopMetal1"), _index(layout, kit, "TopVia1")
    everything = kdb.Region(top.begin_shapes_rec(tm1))
    everything.merge()
    vias = kdb.Region(top.shapes(tv1))

    pieces = []
    for shape in top.shapes(tm1).each():
        box = shape.bbox()
        if not shape.is_box() or box.width() != width or box.height() <= width:
            continue
        gap = kdb.Region(kdb.Box(box.left, box.bottom - space, box.right, box.bottom))
        stub = kdb.Region(kdb.Box(box.left, box.bottom - space - width, box.right, box.bottom - space))
        if (gap & everything).is_empty() and (stub - everything).is_empty() \
                and not vias.interacting(kdb.Region(box)).is_empty():
            pieces.append(box)
    if not pieces:
        raise ValueError(f"{gds} has no VSS line piece above a stub's gap")
    box = min(pieces, key=lambda b: (b.left, b.bottom))
    end = box.bottom + round(cut / dbu)
    if end + width > box.top:
        raise ValueError(f"a cut of {cut} um leaves less than a line of the piece")

    lines = kdb.Region(top.shapes(tm1)) - kdb.Region(kdb.Box(box.left, box.bottom, box.right, end))
    kept = vias.not_overlapping(kdb.Region(kdb.Box(box.left, box.bottom, box.right, end + enclosure)))
    if kept.interacting(kdb.Region(box)).is_empty():
        raise ValueError(f"a cut of {cut} um leaves the piece no TopVia1")
    top.shapes(tm1).clear()
    top.shapes(tm1).insert(lines)
    top.shapes(tv1).clear()
    top.shapes(tv1).insert(kept)
    layout.write(str(out))
    return out
