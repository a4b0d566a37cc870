"""Layout check of the capacitor arrays, on the built GDS and the committed table.

The nets of every MIM unit are traced from the geometry (top plate through
Vmim and TopMetal1, on up through TopVia2 to TopMetal2, bottom plate through
Metal5 down to Metal3) to the port labels. Units are counted per capacitor
and held against the committed table, those of the filter's arrays against
the filter's committed capacitor table, never against the generator's own
intent file, because a patched generator writes a patched intent file too.
"""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from misolt import kit as kitmod
from misolt import sweeps
from misolt.check import read_layout, widespace

VSS = "VSS"
SIZE_TOLERANCE = 0.003  # um, below the 5 nm grid
GRID = 0.005
# a unit's top plate on TopMetal1 may reach this far past its MIM
PLATE_MARGIN = 0.6
# A route that leaves at the cell's edge runs this far past the ends of its
# shield lines, over the Metal5 that reaches past the lines' TopVia1.
PORT_REACH = 0.5
# the layers above the plates, which no array draws
UPPER = ("TopVia2", "TopMetal2")


class CheckError(ValueError):
    """An input that can't be read: the check fails without a verdict."""


@dataclass
class TableCapacitor:
    name: str
    ratio: float
    top: str
    bottom: str
    whole_units: int
    fraction: tuple  # (width, length) or None


@dataclass
class TableArray:
    name: str
    unit: tuple
    cols: int
    rows: int
    capacitors: list = field(default_factory=list)
    ring_depth: float = None  # None: ring dummies of the unit's size
    counts_from: str = "the table"

    def ring_size(self, at_ring_column, at_ring_row):
        """The dummy's size at a ring place: the unit's extent along the ring, ring_depth (or less) across."""
        uw, ul = self.unit
        depth = self.ring_depth
        width = min(depth, uw) if depth is not None and at_ring_column else uw
        length = min(depth, ul) if depth is not None and at_ring_row else ul
        return width, length


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"capacitor table {path} is missing")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise CheckError(f"capacitor table {path} is empty")
    file_lines = [number for number, _ in numbered]
    reader = csv.DictReader(line for _, line in numbered)
    needed = {"array", "capacitor", "ratio", "top", "bottom", "whole_units", "fraction_width_um",
              "fraction_length_um", "unit_width_um", "unit_length_um", "cols", "rows"}
    missing = needed - set(reader.fieldnames or [])
    if missing:
        raise CheckError(f"capacitor table {path} lacks the columns {', '.join(sorted(missing))}")
    arrays = {}
    for index, row in enumerate(reader, start=1):
        number = file_lines[index]
        try:
            if None in row or any(row[key] is None for key in needed):
                raise ValueError("wrong number of fields")
            fraction = None
            if row["fraction_width_um"].strip() or row["fraction_length_um"].strip():
                fraction = (float(row["fraction_width_um"]), float(row["fraction_length_um"]))
            unit = (float(row["unit_width_um"]), float(row["unit_length_um"]))
            depth = float(row["ring_depth_um"]) if (row.get("ring_depth_um") or "").strip() else None
            capacitor = TableCapacitor(row["capacitor"], float(row["ratio"]), row["top"], row["bottom"],
                                       int(row["whole_units"]), fraction)
            cols, rows = int(row["cols"]), int(row["rows"])
            values = [capacitor.ratio, *unit, *(fraction or ())]
            if not all(math.isfinite(v) and v > 0 for v in values) or capacitor.whole_units < 0 \
                    or cols < 1 or rows < 1 or not row["array"] or not capacitor.name \
                    or not capacitor.top or not capacitor.bottom:
                raise ValueError("a value out of range")
        except ValueError as error:
            raise CheckError(f"capacitor table {path}, line {number}: {error}") from None
        array = arrays.setdefault(row["array"], TableArray(row["array"], unit, cols, rows, [], depth))
        if (array.unit, array.cols, array.rows, array.ring_depth) != (unit, cols, rows, depth):
            raise CheckError(f"capacitor table {path}, line {number}: array {array.name} changes its unit or grid")
        if any((c.top, c.bottom) == (capacitor.top, capacitor.bottom) for c in array.capacitors):
            raise CheckError(f"capacitor table {path}, line {number}: {capacitor.name} shares its top and bottom "
                             f"nets with another capacitor of {array.name}, so its units can't be told apart")
        array.capacitors.append(capacitor)
    return arrays


FILTER_COLUMNS = {"integrator", "capacitor", "whole_units", "fraction_width_um", "fraction_length_um", "top",
                  "bottom"}


def read_filter_table(path):
    """{cell: {capacitor: TableCapacitor}} of the filter's committed capacitor table.

    Only the counts and nets are read; the ratio is left at zero, since the
    check holds the geometry to whole units and the trimmed unit alone.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the filter's capacitor table {path} is missing")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise CheckError(f"the filter's capacitor table {path} is empty")
    file_lines = [number for number, _ in numbered]
    reader = csv.DictReader(line for _, line in numbered)
    missing = FILTER_COLUMNS - set(reader.fieldnames or [])
    if missing:
        raise CheckError(f"the filter's capacitor table {path} lacks the columns {', '.join(sorted(missing))}")
    cells = {}
    for index, row in enumerate(reader, start=1):
        number = file_lines[index]
        try:
            if None in row or any(row[key] is None for key in FILTER_COLUMNS):
                raise ValueError("wrong number of fields")
            cell = sweeps.FILTER_CELLS.get(row["integrator"])
            if cell is None:
                raise ValueError(f"integrator {row['integrator']!r} has no array")
            fraction = None
            if row["fraction_width_um"].strip() or row["fraction_length_um"].strip():
                fraction = (float(row["fraction_width_um"]), float(row["fraction_length_um"]))
            capacitor = TableCapacitor(row["capacitor"], 0.0, row["top"], row["bottom"], int(row["whole_units"]),
                                       fraction)
            if not all(math.isfinite(v) and v > 0 for v in fraction or ()) or capacitor.whole_units < 0 \
                    or not capacitor.name or not capacitor.top or not capacitor.bottom:
                raise ValueError("a value out of range")
        except ValueError as error:
            raise CheckError(f"the filter's capacitor table {path}, line {number}: {error}") from None
        capacitors = cells.setdefault(cell, {})
        if capacitor.name in capacitors:
            raise CheckError(f"the filter's capacitor table {path}, line {number}: {capacitor.name} "
                             f"appears twice in {cell}")
        capacitors[capacitor.name] = capacitor
    return cells


def hold_to_filter_table(array, listed):
    """The array with its counts taken from the filter's capacitor table, and where the two tables disagree."""
    failures = []
    names = [c.name for c in array.capacitors]
    for name in sorted(set(listed) - set(names)):
        failures.append(f"{name} of the filter's capacitor table is no capacitor of the array table")
    capacitors = []
    for c in array.capacitors:
        own = listed.get(c.name)
        if own is None:
            failures.append(f"{c.name} of the array table is not in the filter's capacitor table")
            capacitors.append(c)
            continue
        if (own.top, own.bottom) != (c.top, c.bottom):
            failures.append(f"{c.name} lies between {c.top} and {c.bottom} in the array table, between {own.top} "
                            f"and {own.bottom} in the filter's capacitor table")
        if (own.whole_units, own.fraction) != (c.whole_units, c.fraction):
            failures.append(f"{c.name} has {c.whole_units} whole units and trimmed unit {c.fraction or 'none'} in "
                            f"the array table, {own.whole_units} and {own.fraction or 'none'} in the filter's "
                            f"capacitor table")
        capacitors.append(TableCapacitor(c.name, c.ratio, c.top, c.bottom, own.whole_units, own.fraction))
    held = TableArray(array.name, array.unit, array.cols, array.rows, capacitors, array.ring_depth,
                      "the filter's capacitor table")
    return held, failures


class Traced:
    """The MIM units of one GDS with their top and bottom nets."""

    def __init__(self, gds, kit):
        layout, self.top = read_layout(gds, CheckError)
        self.layout = layout
        self.top_name = self.top.name
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, self.top, []))
        self.l2n = l2n

        def drawn(name):
            return l2n.make_layer(layout.layer(*kit.layer(name)), name)

        def text(name):
            return l2n.make_text_layer(layout.layer(*kit.layer(name, "text")), name + "_text")

        names = ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3",
                 "Via2", "Metal2", "Via1", "Metal1", "Cont", "Activ", "pSD", *UPPER]
        self.layers = {name: drawn(name) for name in names}
        L = self.layers
        ptap = L["Activ"] & L["pSD"]
        l2n.register(ptap, "ptap")
        L["ptap"] = ptap
        chain = ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3",
                 "Via2", "Metal2", "Via1", "Metal1", "Cont", "ptap"]
        for name in chain:
            l2n.connect(L[name])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(L[lower], L[upper])

        # TopMetal1 to TopMetal2 through TopVia2, as the kit's LVS deck connects them
        for name in UPPER:
            l2n.connect(L[name])
        l2n.connect(L["TopMetal1"], L["TopVia2"])
        l2n.connect(L["TopVia2"], L["TopMetal2"])
        for name in ("TopMetal2", "TopMetal1", "Metal5", "Metal4", "Metal3", "Metal1"):
            l2n.connect(L[name], text(name))
        l2n.extract_netlist()

        self.units = []
        for polygon in L["MIM"].merged().each():
            box = polygon.bbox()
            if not polygon.is_box():
                raise CheckError(f"{gds}: a MIM shape at {self._um(box.center())} is not a rectangle")
            centre = box.center()
            top = self._net("MIM", centre)
            bottom = self._net("Metal5", centre)
            self.units.append({
                "x": box.center().x * self.dbu, "y": box.center().y * self.dbu,
                "width": box.width() * self.dbu, "length": box.height() * self.dbu,
                "top": top, "bottom": bottom,
            })
        if not self.units:
            raise CheckError(f"{gds} holds no MIM unit")

    def net_shapes(self, layer):
        """{net name: Region} of the labelled nets' shapes on a layer; unlabelled nets are left out."""
        circuit = self.l2n.netlist().circuit_by_name(self.top_name)
        result = {}
        if circuit is None:
            return result
        for net in circuit.each_net():
            if net.name:
                shapes = self.l2n.shapes_of_net(net, self.layers[layer], True)
                result.setdefault(net.name, kdb.Region()).insert(shapes)
        return result

    def layer_by_net(self, layer):
        """[(net name or None, Region)] of every net with shapes on a layer, unlabelled nets included.

        Shapes that no net holds are returned under None as well, so that
        nothing drawn on the layer is left out.
        """
        circuit = self.l2n.netlist().circuit_by_name(self.top_name)
        found = []
        held = kdb.Region()
        for net in circuit.each_net() if circuit is not None else ():
            shapes = kdb.Region()
            shapes.insert(self.l2n.shapes_of_net(net, self.layers[layer], True))
            if not shapes.is_empty():
                found.append((net.name or None, shapes))
                held += shapes
        drawn = kdb.Region()
        drawn.insert(self.layers[layer].merged())
        rest = drawn - held
        if not rest.is_empty():
            found.append((None, rest))
        return found

    def region_um(self, region):
        """A region's first box corner and its area in um and um2, for messages."""
        box = region.bbox()
        return (round(box.left * self.dbu, 3), round(box.bottom * self.dbu, 3)), round(region.area() * self.dbu ** 2, 3)

    def _um(self, point):
        return (round(point.x * self.dbu, 3), round(point.y * self.dbu, 3))

    def _net(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], kdb.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None:
            return None
        return net.name or None

    def guard_rings(self):
        """(polygon, net name) of each p+ tap shape."""
        rings = []
        for polygon in self.layers["ptap"].merged().each():
            net = None
            for point in polygon.each_point_hull():
                probe = kdb.Point(point.x, point.y)
                for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
                    candidate = kdb.Point(probe.x + dx * 20, probe.y + dy * 20)
                    if polygon.inside(candidate):
                        found = self.l2n.probe_net(self.layers["ptap"], kdb.DPoint(candidate.x * self.dbu,
                                                                                      candidate.y * self.dbu))
                        net = found.name if found is not None else None
                        break
                if net is not None:
                    break
            rings.append((polygon, net))
        return rings


def _close(a, b):
    return abs(a - b) <= SIZE_TOLERANCE


def _clusters(values, tolerance=0.01):
    result = []
    for value in sorted(values):
        if not result or value - result[-1] > tolerance:
            result.append(value)
    return result


def _mim_box(unit, dbu):
    return kdb.Box(round((unit["x"] - unit["width"] / 2) / dbu), round((unit["y"] - unit["length"] / 2) / dbu),
                   round((unit["x"] + unit["width"] / 2) / dbu), round((unit["y"] + unit["length"] / 2) / dbu))


def _central_pitch(places, centre):
    """Centre distance of the two places nearest the centre: the pitch that a centroid is held to."""
    if len(places) < 2:
        return 0.0
    nearest = sorted(places, key=lambda p: (abs(p - centre), p))[:2]
    return abs(nearest[1] - nearest[0])


def shield_failures(traced, top_nets, kit):
    """The shield rule of the datasheet, section Shielding, on every top-plate net.

    Covered: every part of a top-plate net on TopMetal1 outside the units'
    plates lies over Metal5 on VSS, except where a stub crosses the gap between
    its unit's own bottom plate and the strip (within MIM.c plus Mn.f plus
    50 nm of the MIM). Flanked: every vertical edge of it (the routes), and
    every horizontal edge of it above or below the units' rows (the buses), has
    a TopMetal1 VSS line beside it within one TM1.b, measured across the edge.
    Exempt are the gap that the line leaves open at a junction of two of the
    net's own pieces (one TM1.b from the junction), a stretch between two such
    gaps too short for a line of TM1.a, and a route's end at the outline of
    the cell, which is its port (the last PORT_REACH of it).
    """
    dbu = traced.dbu
    space, width = kit.rule("TM1_b"), kit.rule("TM1_a")
    stub_gap = kit.rule("Mim_c") + kit.rule("Mn_f") + 0.05
    tolerance = GRID

    def grow(region, um):
        return region.sized(round(um / dbu))

    tm1 = traced.net_shapes("TopMetal1")
    m5 = traced.net_shapes("Metal5")
    vss_tm1 = tm1.get(VSS, kdb.Region())
    vss_m5 = m5.get(VSS, kdb.Region())
    mim = kdb.Region()
    mim.insert(traced.layers["MIM"].merged())
    plates = grow(mim, PLATE_MARGIN)
    box = mim.bbox()
    rows = kdb.Region(kdb.Box(box.left - 10 ** 9, box.bottom, box.right + 10 ** 9, box.top))
    # a line flanks an edge only from beside it, so VSS grows across the edge alone
    reach = round((space + tolerance) / dbu)
    beside_vss = {90: vss_tm1.sized(reach, 0, 2), 0: vss_tm1.sized(0, reach, 2)}
    gap, line, slack = round(space / dbu), round(width / dbu), round(tolerance / dbu)
    # a route's end on the outline of the cell is its port
    outline = traced.top.bbox()
    inner_outline = outline.enlarged(-slack, -slack)
    ports = kdb.Region(outline) - kdb.Region(inner_outline)

    def exempt(point, junctions):
        """How much of an edge from this end the lines may leave open."""
        if point in junctions:
            return gap + slack
        if not inner_outline.contains(point):
            return round(PORT_REACH / dbu) + slack
        return 0

    failures = []
    for net in top_nets:
        shapes = tm1.get(net)
        if shapes is None or shapes.is_empty():
            failures.append(f"shield: top net {net} has no TopMetal1")
            continue
        outside = (shapes - plates).merged()

        uncovered = (outside - vss_m5) - grow(mim, stub_gap + tolerance)
        if not uncovered.is_empty():
            where, area = traced.region_um(uncovered)
            failures.append(f"shield: {net} on TopMetal1 lies over no Metal5 VSS, {area} um2 from {where}")

        edges = outside.edges() - grow(plates, tolerance)
        beside = edges.with_angle(90, False)
        along = edges.with_angle(0, False) - rows
        # concave corners, where a stub, route or bus meets another of the net's pieces
        junctions = {corner.bbox().center() for corner in outside.corners(90, 90, 1).each()}
        open_edges = kdb.Edges()
        for angle, edges in ((90, beside), (0, along)):
            trimmed = kdb.Edges()
            for edge in edges.each():
                length = edge.length()
                at_p1, at_p2 = edge.p1 in junctions, edge.p2 in junctions
                if at_p1 and at_p2 and length - 2 * gap < line:
                    continue
                cut1, cut2 = exempt(edge.p1, junctions), exempt(edge.p2, junctions)
                if cut1 + cut2 >= length:
                    continue
                p1 = edge.p1 + (edge.p2 - edge.p1) * (cut1 / length)
                p2 = edge.p2 + (edge.p1 - edge.p2) * (cut2 / length)
                trimmed.insert(kdb.Edge(p1, p2))
            open_edges += (trimmed - beside_vss[angle]) - ports
        if not open_edges.is_empty():
            first = min(open_edges.each(), key=lambda e: (e.p1.x, e.p1.y))
            length = sum(e.length() for e in open_edges.each()) * dbu
            failures.append(f"shield: {net} has {length:.3f} um of route edge with no VSS line within "
                            f"{space} um, first at ({first.p1.x * dbu:.3f}, {first.p1.y * dbu:.3f})")
    return failures


def upper_layer_failures(traced, top_nets, owners):
    """The shield rule of the datasheet, section Shielding, on the layers above the plates.

    A top-plate net may run on TopVia2 and TopMetal2 only over its own
    TopMetal1 (its plates, stubs, routes and buses). A shape on those layers on
    any other net, or on none, must keep off the capacitors' plates and off
    every top net's TopMetal1, because a strap there couples what it crosses.
    owners holds (capacitor name, "dummy" or a name for a unit of no
    capacitor, top net, MIM box) of every unit.
    """
    tm1 = traced.net_shapes("TopMetal1")
    own = {net: tm1.get(net, kdb.Region()) for net in top_nets}
    margin = round(PLATE_MARGIN / traced.dbu)
    plates = [(name, top, kdb.Region(box.enlarged(margin, margin))) for name, top, box in owners]
    guarded = kdb.Region()
    for name, _, plate in plates:
        if name != "dummy":
            guarded += plate
    for net in top_nets:
        guarded += own[net]

    def crossing(region, net):
        """The other capacitors' units and the other top nets' routes that a region lies over."""
        under = [(name, plate) for name, top, plate in plates
                 if (net not in own or top != net) and not (region & plate).is_empty()]
        named = {name for name, _ in under}
        names = sorted(named - {"dummy"}) + (["dummies"] if "dummy" in named else [])
        off_plates = region.dup()
        for _, plate in under:
            off_plates -= plate
        routes = [other for other in top_nets if other != net and not (off_plates & own[other]).is_empty()]
        parts = (["over units of " + ", ".join(names)] if names else []) + \
            (["over routes of " + ", ".join(routes)] if routes else [])
        return " and ".join(parts)

    failures = []
    for layer in UPPER:
        for net, shapes in traced.layer_by_net(layer):
            if net in own:
                stray = (shapes - own[net]).merged()
            else:
                stray = (shapes & guarded).merged()
            if stray.is_empty():
                continue
            where, area = traced.region_um(stray)
            what = crossing(stray, net)
            if net in own:
                failures.append(f"shield: {net} on {layer} runs beyond its own TopMetal1{', ' + what if what else ''}, "
                                f"{area} um2 from {where}")
            else:
                failures.append(f"shield: {layer} on {net or 'no labelled net'} runs {what}, {area} um2 from {where}")
    return failures


def placement_failures(array, counted, xs, ys):
    """The placement rule of the datasheet, section Placement, against the committed table.

    Every whole unit of a capacitor has a whole unit of the same capacitor at
    its mirror place about the array centre, except the one unit that an odd
    count of the table leaves over. That unit, every trimmed or enlarged unit
    and a unit at the centre itself are singles, and every single stands among
    the places nearest the centre, as many places as there are singles.
    """
    failures = []
    cols, rows = xs[1:-1], ys[1:-1]
    if len(cols) != array.cols or len(rows) != array.rows:
        return failures  # the dummy-ring test reports a wrong grid

    def place(unit):
        col = min(range(len(cols)), key=lambda k: abs(cols[k] - unit["x"]))
        row = min(range(len(rows)), key=lambda k: abs(rows[k] - unit["y"]))
        return col, row

    cc, cr = (len(cols) - 1) / 2, (len(rows) - 1) / 2
    singles = []
    uw, ul = array.unit
    for c in array.capacitors:
        whole = {}
        for u in counted[c.name]:
            if _close(u["width"], uw) and _close(u["length"], ul):
                whole.setdefault(place(u), 0)
                whole[place(u)] += 1
            else:
                singles.append((c.name, "trimmed unit", place(u)))
        unpaired = []
        for (col, row), count in sorted(whole.items()):
            mirror = (len(cols) - 1 - col, len(rows) - 1 - row)
            if mirror == (col, row):
                unpaired.append((col, row))
            elif mirror not in whole:
                unpaired.append((col, row))
        allowed = c.whole_units % 2
        if len(unpaired) > allowed:
            shown = ", ".join(f"({col}, {row})" for col, row in unpaired[:4])
            failures.append(f"placement: {c.name} has {len(unpaired)} whole units without a partner at their "
                            f"mirror place, the table's count allows {allowed}: {shown}")
        singles += [(c.name, "unit", spot) for spot in unpaired]

    if singles:
        distance = {(col, row): round((col - cc) ** 2 + (row - cr) ** 2, 9)
                    for col in range(len(cols)) for row in range(len(rows))}
        ranked = sorted(distance.values())
        reach = ranked[min(len(singles), len(ranked)) - 1]
        for name, kind, spot in singles:
            if distance[spot] > reach:
                failures.append(f"placement: {name}'s {kind} at {spot} is not among the {len(singles)} places "
                                f"nearest the centre")
    return failures


def wide_metal5_failures(metal5, dbu, kit):
    """Mn.f on Metal5: parts wider than Mn.f_w keep Mn.f from other Metal5 over a run of more than Mn.f_cr.

    The kit's DRC deck, as sign-off runs it, does not report this case (the
    datasheet, section Placement), so the check holds it itself, with the
    places that the wide-line check (misolt.check.widespace) finds.
    """
    places = widespace.region_places(metal5, dbu, kit.rule("Mn_f"), kit.rule("Mn_f_w"), kit.rule("Mn_f_cr"))
    if not places:
        return []
    least = min(pair.distance() for pair in places) * dbu
    x, y = min((pair.bbox().center().x * dbu, pair.bbox().center().y * dbu) for pair in places)
    return [f"Mn.f: {len(places)} place(s) where wide Metal5 stands {least:.3f} um from other Metal5 over more "
            f"than {kit.rule('Mn_f_cr')} um, below {kit.rule('Mn_f')} um, first at ({x:.3f}, {y:.3f})"]


def check_array(array, gds, kit):
    """Returns a list of failures (empty when the array passes) and a summary."""
    traced = Traced(gds, kit)
    failures = []
    units = traced.units
    by_pair = {(c.top, c.bottom): c for c in array.capacitors}

    # capacitor unit counts
    counted = {c.name: [] for c in array.capacitors}
    dummies = []
    for unit in units:
        pair = (unit["top"], unit["bottom"])
        if pair == (VSS, VSS):
            dummies.append(unit)
        elif pair in by_pair:
            counted[by_pair[pair].name].append(unit)
        else:
            failures.append(f"unit at ({unit['x']:.3f}, {unit['y']:.3f}) has top {unit['top']} and bottom "
                            f"{unit['bottom']}, which is no capacitor of the table")
    uw, ul = array.unit
    for c in array.capacitors:
        whole = [u for u in counted[c.name] if _close(u["width"], uw) and _close(u["length"], ul)]
        others = [u for u in counted[c.name] if u not in whole]
        if len(whole) != c.whole_units:
            failures.append(f"{c.name} has {len(whole)} whole units, {array.counts_from} says {c.whole_units}")
        expected = [c.fraction] if c.fraction else []
        got = [(u["width"], u["length"]) for u in others]
        if len(got) != len(expected) or any(not (_close(g[0], e[0]) and _close(g[1], e[1]))
                                            for g, e in zip(got, expected)):
            failures.append(f"{c.name} has trimmed units {got or 'none'}, {array.counts_from} says "
                            f"{expected or 'none'}")

    # dummy ring
    xs = _clusters(u["x"] for u in units)
    ys = _clusters(u["y"] for u in units)
    if len(xs) != array.cols + 2 or len(ys) != array.rows + 2:
        failures.append(f"units stand in {len(xs)} x {len(ys)} places, the table's grid with its ring is "
                        f"{array.cols + 2} x {array.rows + 2}")
    else:
        ring = [(x, y) for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
        empty = []
        for x, y in ring:
            width, length = array.ring_size(x in (xs[0], xs[-1]), y in (ys[0], ys[-1]))
            here = [d for d in dummies if abs(d["x"] - x) <= 0.01 and abs(d["y"] - y) <= 0.01
                    and _close(d["width"], width) and _close(d["length"], length)]
            if not here:
                empty.append((round(x, 3), round(y, 3)))
        if empty:
            failures.append(f"dummy ring: {len(empty)} of {len(ring)} places hold no dummy, first at {empty[0]}")

    # guard ring
    mim_box = kdb.Box()
    for u in units:
        mim_box += _mim_box(u, traced.dbu)
    enclosing = []
    for polygon, net in traced.guard_rings():
        for h in range(polygon.holes()):
            hole = kdb.Polygon([p for p in polygon.each_point_hole(h)])
            if (kdb.Region(mim_box) - kdb.Region(hole)).is_empty():
                enclosing.append(net)
    if not enclosing:
        failures.append("guard ring: no closed p+ ring surrounds the units")
    elif VSS not in enclosing:
        failures.append(f"guard ring: the ring is on {enclosing[0] or 'no labelled net'}, not {VSS}")

    # common centroid
    cx = (mim_box.left + mim_box.right) / 2 * traced.dbu
    cy = (mim_box.bottom + mim_box.top) / 2 * traced.dbu
    pitch_x, pitch_y = _central_pitch(xs, cx), _central_pitch(ys, cy)
    worst = (0.0, 0.0)
    for c in array.capacitors:
        members = counted[c.name]
        if not members:
            failures.append(f"{c.name} has no unit")
            continue
        area = sum(u["width"] * u["length"] for u in members)
        gx = sum(u["x"] * u["width"] * u["length"] for u in members) / area
        gy = sum(u["y"] * u["width"] * u["length"] for u in members) / area
        dx, dy = abs(gx - cx), abs(gy - cy)
        worst = (max(worst[0], dx), max(worst[1], dy))
        if dx > pitch_x / 2 + GRID or dy > pitch_y / 2 + GRID:
            failures.append(f"{c.name}'s centroid lies ({dx:.3f}, {dy:.3f}) um from the centre, more than half "
                            f"a pitch ({pitch_x / 2:.3f}, {pitch_y / 2:.3f})")

    # placement and wide-metal space
    failures += placement_failures(array, counted, xs, ys)
    failures += wide_metal5_failures(traced.layers["Metal5"], traced.dbu, kit)

    # shield, above the plates and on TopMetal1
    top_nets = []
    for c in array.capacitors:
        if c.top not in top_nets:
            top_nets.append(c.top)
    owners = []
    for unit in units:
        pair = (unit["top"], unit["bottom"])
        name = "dummy" if pair == (VSS, VSS) else by_pair[pair].name if pair in by_pair else \
            f"the unit at ({unit['x']:.3f}, {unit['y']:.3f})"
        owners.append((name, unit["top"], _mim_box(unit, traced.dbu)))
    failures += upper_layer_failures(traced, top_nets, owners)
    failures += shield_failures(traced, top_nets, kit)

    summary = (f"{sum(len(v) for v in counted.values())} units in {len(array.capacitors)} capacitors, "
               f"{len(dummies)} dummies, centroids within ({worst[0]:.3f}, {worst[1]:.3f}) um, "
               f"{len(top_nets)} top net(s) shielded")
    return failures, summary


def run(table_path, gds_dir, names=None, out=print, filter_table_path=None):
    """Checks every array of the table; returns the number of failing arrays.

    The filter's arrays are counted against the filter's capacitor table,
    which every run that checks one of them must be given.
    """
    kit = kitmod.load()
    arrays = read_table(table_path)
    filter_cells = read_filter_table(filter_table_path) if filter_table_path is not None else None
    if filter_cells is not None:
        absent = sorted(set(filter_cells) - set(arrays))
        if absent:
            raise CheckError(f"arrays {', '.join(absent)} of the filter's capacitor table are not in the "
                             f"capacitor table")
    if names:
        unknown = sorted(set(names) - set(arrays))
        if unknown:
            raise CheckError(f"arrays {', '.join(unknown)} are not in the capacitor table")
        arrays = {n: a for n, a in arrays.items() if n in names}
    filter_arrays = sorted(set(arrays) & set(sweeps.FILTER_CELLS.values()))
    if filter_arrays and filter_cells is None:
        raise CheckError(f"arrays {', '.join(filter_arrays)} are the filter's and need its capacitor table")
    failed = 0
    for name, array in arrays.items():
        disagreements = []
        if name in filter_arrays:
            if name not in filter_cells:
                out(f"FAIL {name}: the filter's capacitor table has no row of it")
                failed += 1
                continue
            array, disagreements = hold_to_filter_table(array, filter_cells[name])
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.is_file():
            out(f"FAIL {name}: {gds} is missing")
            failed += 1
            continue
        try:
            failures, summary = check_array(array, gds, kit)
        except CheckError as error:
            out(f"FAIL {name}: {error}")
            failed += 1
            continue
        failures = disagreements + failures
        if failures:
            out(f"FAIL {name}: " + "; ".join(failures))
            failed += 1
        else:
            counted = ", counts as in the filter's capacitor table" if name in filter_arrays else ""
            out(f"PASS {name}: {summary}{counted}")
    return failed
