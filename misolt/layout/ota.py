"""Layout of the filter's OTA and its bias cell, from misolt.blocks.ota_folded.

The generator reads the devices, their drawn sizes and their nets from
ota_folded and stacks them in regions, each in its own guard ring: the input
pair from misolt.layout.diffpair at the top, the pair's cascodes, the PMOS
loads and stage 2's driver in one n-well, and the NMOS current sources at the
bottom. Each device stands in misolt.layout.mosrow rows with a dummy at both
ends, and matched devices share their rows in common centroid. Every row's
Metal3 tracks reach over their ring to one Metal2 strap per net in a channel on
either side, and the straps end in the ports: INN, INP and OUT on Metal3 pads
at the top edge, and the bias lines and supplies on Metal3 bars that run along
the bottom edge over the cell's whole width.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from misolt import devices as devmod
from misolt import kit as kitmod
from misolt.blocks import ota_folded
from misolt.circuit import NAME_PATTERN
from misolt.kit import snap, snap_up
from misolt.layout import diffpair, guardring, mos, mosrow, shapes

PCELLS = {ota_folded.NMOS: "nmosHV", ota_folded.PMOS: "pmosHV"}
RINGS = {ota_folded.NMOS: ("p", "VSS"), ota_folded.PMOS: ("n", "VDD")}
LOADS = ("M3", "M4", "M5")
PAIR = ("M1", "M2")

# NMOS devices of the bottom region, stage 2 first; devices added to the
# schematic later follow in the order of NETS
LOWER_ORDER = ("M13", "M12", "M0")

# straps by channel, nearest the devices first; a net not named here takes the
# channel that has fewer straps
LEFT_NETS = ("D1", "A", "INN", "TAIL", "IBIAS", "VBP", "VBN", "VSS")
RIGHT_NETS = ("D2", "OUT1", "INP", "OUT", "S2", "VBNC", "VDD")

TOP_PORTS = ("INN", "INP", "OUT")
# bars along the bottom edge, top to bottom; VSS is outermost, between the
# bias lines and whatever runs below the cell
BOTTOM_PORTS = ("VDD", "VBP", "VBNC", "VBN", "IBIAS", "VSS")
SUPPLIES = ("VDD", "VSS")

BODY_UM = 100.0          # row width of a cell without a pair
REGION_GAP_UM = 2.0      # between the outer edges of two rings
CHANNEL_GAP_UM = 1.0     # from the widest ring to the first strap
SUPPLY_STRAP_UM = 1.0
BAR_UM = 1.0
SUPPLY_BAR_UM = 2.0
PAD_UM = 1.0
TIE_UM = 0.5
# space between two Metal3 tracks of a row: at the kit's Mn.b the tracks of A and OUT1 along the loads'
# rows coupled by 124.5 fF in ota_i2 and cost 4.8 deg of phase margin at its lightest load at ff
# (the extracted cell with that coupling removed); 1.5 um gave 56.51 deg against 52.71 deg, 3.0 um 56.45 deg
TRACK_SPACE_UM = 1.5


class OtaLayoutError(ValueError):
    pass


# plan

@dataclass
class RowPlan:
    group: str            # a device, or the devices of a matched group joined by "+"
    model: str
    finger_width: float
    length: float
    units: list           # mosrow units, dummies at both ends


@dataclass
class RegionPlan:
    name: str
    model: str
    rows: list = field(default_factory=list)
    pair: dict = None     # diffpair arguments instead of rows


def spread(counts):
    """Labels of sum(counts) places, each label spread as evenly as its count allows."""
    labels = list(counts)
    total = sum(counts.values())
    placed = {label: 0 for label in labels}
    order = []
    for i in range(total):
        label = max(labels, key=lambda l: (counts[l] * (i + 1) - placed[l] * total, -labels.index(l)))
        placed[label] += 1
        order.append(label)
    return order


def centroid_rows(counts, per_row):
    """Rows of labels whose centroids all fall on the centre of the rows.

    Every count must be even. One row is a palindrome; more rows come in pairs,
    the lower of each the upper reversed, so that the group is point-symmetric.
    """
    for label, count in counts.items():
        if count < 2 or count % 2:
            raise OtaLayoutError(f"{label} has {count} fingers; a matched group needs an even count of 2 or more")
    total = sum(counts.values())
    half = spread({label: count // 2 for label, count in counts.items()})
    if total <= per_row:
        return [half + half[::-1]]
    pairs = math.ceil(total / (2 * per_row))
    size, extra = divmod(len(half), pairs)
    chunks, start = [], 0
    for i in range(pairs):
        end = start + size + (1 if i < extra else 0)
        chunks.append(half[start:end])
        start = end
    return chunks + [chunk[::-1] for chunk in reversed(chunks)]


def single_rows(count, per_row):
    """Counts of the rows of one device, as equal as they can be."""
    rows = math.ceil(count / per_row)
    size, extra = divmod(count, rows)
    return [size + (1 if i < extra else 0) for i in range(rows)]


class Planner:
    """Turns the devices and nets of one cell into regions of rows."""

    def __init__(self, name, drawn, nets, kit, device_dir, library):
        self.name, self.drawn, self.nets, self.kit = name, drawn, nets, kit
        self.device_dir, self.library = device_dir, library
        self.pitches = {}

    def pitch(self, device):
        key = (device.model, device.finger_um, device.length_um)
        if key not in self.pitches:
            probe = gdstk.Cell("pitch_probe")
            units = mosrow.with_dummies([mosrow.Unit("P", "G", "D", "S")], "B")
            row = mosrow.draw(probe, self.library, PCELLS[device.model], device.finger_um, device.length_um, units,
                              ["D", "G"], ["S"], self.kit, self.device_dir)
            self.pitches[key] = row.pitch
        return self.pitches[key]

    def unit(self, instance):
        d, g, s = self.nets[instance]
        return mosrow.Unit(instance, g, d, s)

    def bulk(self, model):
        return RINGS[model][1]

    def group_rows(self, instances, target):
        devices = [self.drawn[i] for i in instances]
        first = devices[0]
        for instance, device in zip(instances, devices):
            if (device.model, device.finger_um, device.length_um) != (first.model, first.finger_um, first.length_um):
                raise OtaLayoutError(f"{self.name}: {instance} is matched to {instances[0]} but drawn at another size")
        per_row = max(2, int(target / self.pitch(first) + 1e-9))
        orders = centroid_rows({i: self.drawn[i].fingers for i in instances}, per_row)
        units = {i: self.unit(i) for i in instances}
        return [RowPlan("+".join(instances), first.model, first.finger_um, first.length_um,
                        mosrow.with_dummies([units[label] for label in order], self.bulk(first.model)))
                for order in orders]

    def device_rows(self, instance, target):
        device = self.drawn[instance]
        per_row = max(1, int(target / self.pitch(device) + 1e-9))
        return [RowPlan(instance, device.model, device.finger_um, device.length_um,
                        mosrow.with_dummies([self.unit(instance)] * count, self.bulk(device.model)))
                for count in single_rows(device.fingers, per_row)]


def matched_groups(instances):
    groups = [pair for pair in ota_folded.MATCHED_PAIRS if set(pair) <= set(instances)]
    if set(LOADS) <= set(instances):
        groups.append(LOADS)
    return groups


def plan_regions(planner, instances, target):
    """Regions of one cell, top to bottom, from its device list."""
    drawn = planner.drawn
    groups = matched_groups(instances)
    grouped = {i for group in groups for i in group}
    regions = []

    if set(PAIR) <= set(instances):
        regions.append(RegionPlan("pair", drawn["M1"].model, pair=pair_arguments(planner, instances)))
        grouped |= set(PAIR)
    cascodes = [g for g in groups if drawn[g[0]].role == "pcasc"]
    if cascodes:
        region = RegionPlan("cascodes", ota_folded.NMOS)
        for group in cascodes:
            region.rows += planner.group_rows(group, target)
        regions.append(region)

    upper = RegionPlan("pmos", ota_folded.PMOS)
    lower = RegionPlan("nmos", ota_folded.NMOS)
    for group in groups:
        if group in cascodes:
            continue
        region = upper if drawn[group[0]].model == ota_folded.PMOS else lower
        region.rows += planner.group_rows(group, target)
    singles = [i for i in instances if i not in grouped]
    singles.sort(key=lambda i: (LOWER_ORDER.index(i) if i in LOWER_ORDER else len(LOWER_ORDER),
                                instances.index(i)))
    for instance in singles:
        region = upper if drawn[instance].model == ota_folded.PMOS else lower
        region.rows += planner.device_rows(instance, target)
    regions += [r for r in (upper, lower) if r.rows]
    return regions


def pair_arguments(planner, instances):
    m1, m2 = planner.drawn["M1"], planner.drawn["M2"]
    if (m1.finger_um, m1.length_um, m1.fingers) != (m2.finger_um, m2.length_um, m2.fingers):
        raise OtaLayoutError(f"{planner.name}: M1 and M2 are drawn at different sizes")
    d1, g1, s1 = planner.nets["M1"]
    d2, g2, s2 = planner.nets["M2"]
    if s1 != s2:
        raise OtaLayoutError(f"{planner.name}: M1 and M2 do not share their source")
    rows, fingers = ota_folded.pair_rows(m1.fingers * m1.finger_um)
    if fingers != m1.fingers:
        rows = 1
    device = "nmos" if m1.model == ota_folded.NMOS else "pmos"
    return {"device": device, "finger_width": m1.finger_um, "length": m1.length_um, "fingers": m1.fingers,
            "pattern": "rows" if rows > 1 else "abba", "rows": rows if rows > 1 else None,
            "nets": {"D1": d1, "G1": g1, "D2": d2, "G2": g2, "S": s1, "B": planner.bulk(m1.model)}}


# drawing

@dataclass
class Track:
    net: str
    box: tuple


@dataclass
class Region:
    name: str
    cell: gdstk.Cell
    rows: list            # mosrow rows in the region's own coordinates
    tracks: list          # tracks to join to the straps
    ring: guardring.Ring
    bbox: tuple


def tracks_of(units):
    """(above, below) nets of a row: drains and gates above, sources below."""
    above, below = [], []
    for u in units:
        if u.is_dummy:
            continue
        for net in (u.drain, u.gate):
            if net not in above:
                above.append(net)
    for u in units:
        if not u.is_dummy and u.source not in above and u.source not in below:
            below.append(u.source)
    return above, below


class Drawer:
    def __init__(self, name, drawn, nets, kit, device_dir, top_ports, bottom_ports):
        self.name, self.drawn, self.nets, self.kit = name, drawn, nets, kit
        self.device_dir = device_dir
        self.top_ports, self.bottom_ports = top_ports, bottom_ports
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.layer = kit.layer
        self.strap_width = mos.metal2_width(kit)
        self.space = kit.rule("Mn_b")
        self.wide_space = kit.rule("Mn_e")    # Mn.e: beside lines wider than Mn.e_w over more than 1 um

    # regions

    def draw_rows(self, plan):
        kit = self.kit
        kind, net = RINGS[plan.model]
        cell = gdstk.Cell(f"{self.name}_{plan.name}")
        clearance = guardring.clearance(kind, kit)
        strip_width = guardring.min_width(kind, kit)
        rows, strips, cursor = [], [], 0.0
        for index, row_plan in enumerate(plan.rows):
            above, below = tracks_of(row_plan.units)
            arguments = (PCELLS[row_plan.model], row_plan.finger_width, row_plan.length, row_plan.units,
                         above, below, kit, self.device_dir)
            probe = mosrow.draw(gdstk.Cell("row_probe"), self.library, *arguments, track_space=TRACK_SPACE_UM)
            if index:
                # a tap strip between two rows, so that no device lies more
                # than a row's height from a tie (LU.a for the PMOS)
                top_of_strip = snap(cursor - clearance)
                strips.append(snap(top_of_strip - strip_width))
                cursor = snap(top_of_strip - strip_width - clearance)
            origin = (snap(-probe.centre[0]), snap(cursor - probe.extent[1][1]))
            row = mosrow.draw(cell, self.library, *arguments, origin=origin, track_space=TRACK_SPACE_UM)
            row.group = row_plan.group
            rows.append(row)
            cursor = snap(origin[1] + probe.extent[0][1])
        (x0, y0), (x1, y1) = cell.bounding_box()
        ring = guardring.draw(cell, ((snap(x0), snap(y0)), (snap(x1), snap(y1))), kind, net, kit, label=False)
        for y in strips:
            guardring.tap_strip(cell, ring, y, kit, strip_width)

        # dummies' plates out to the ring
        ring_left = snap((ring.outer[0][0] + ring.hole[0][0]) / 2)
        ring_right = snap((ring.outer[1][0] + ring.hole[1][0]) / 2)
        for row in rows:
            for (tx0, ty0), (tx1, ty1) in row.ties:
                box = ((ring_left, ty0), (tx1, ty1)) if tx1 < row.centre[0] else ((tx0, ty0), (ring_right, ty1))
                shapes.rect(cell, box, self.layer("Metal1"))
        tracks = [Track(t.net, t.box) for row in rows for t in row.tracks.values()]
        return Region(plan.name, cell, rows, tracks, ring, ring.extent)

    def draw_pair(self, plan):
        arguments = dict(plan.pair)
        nets = arguments.pop("nets")
        drawer = diffpair.pair_drawer(f"{self.name}_pair", arguments.pop("device"), arguments["finger_width"],
                                      arguments["length"], arguments["fingers"], arguments["pattern"], nets,
                                      self.kit, self.device_dir, arguments["rows"])
        drawer.draw(self.library)
        cell = drawer.top
        self.library.remove(cell)
        for label in list(cell.labels):
            cell.remove(label)

        # centred on the cell's axis like the other regions
        dx = snap(-drawer.row_list[0].centre[0])
        moved = gdstk.Cell(f"{self.name}_pair_moved")
        copy_into(cell, moved, dx, 0.0)
        for row in drawer.row_list:
            row.group = "+".join(PAIR)
        tracks = [Track(t.net, shapes.shift(t.box, dx, 0.0)) for t in drawer.row_list[0].tracks.values()]
        ring = drawer.ring
        ring = guardring.Ring(ring.kind, ring.net, ring.width, shapes.shift(ring.inner, dx, 0),
                              shapes.shift(ring.hole, dx, 0), shapes.shift(ring.outer, dx, 0),
                              shapes.shift(ring.extent, dx, 0))
        region = Region("pair", moved, drawer.row_list, tracks, ring, ring.extent)
        region.row_shift = dx
        return region

    # assembly

    def draw(self, plans):
        kit, layer = self.kit, self.layer
        top = gdstk.Cell(self.name)
        self.top = top

        regions = [self.draw_pair(p) if p.pair else self.draw_rows(p) for p in plans]
        cursor = 0.0
        placed = []
        for region in regions:
            dy = snap(cursor - region.bbox[1][1])
            copy_into(region.cell, top, 0.0, dy)
            region.dy = dy
            placed.append(region)
            cursor = snap(dy + region.bbox[0][1] - REGION_GAP_UM)
        self.regions = placed

        # straps in the channels
        tracks = [Track(t.net, shapes.shift(t.box, 0.0, r.dy)) for r in placed for t in r.tracks]
        nets = []
        for t in tracks:
            if t.net not in nets:
                nets.append(t.net)
        for port in self.top_ports + self.bottom_ports:
            if port not in nets:
                raise OtaLayoutError(f"{self.name}: port {port} reaches no device")
        left = [n for n in LEFT_NETS if n in nets]
        right = [n for n in RIGHT_NETS if n in nets]
        for net in nets:
            if net not in left and net not in right:
                (left if len(left) <= len(right) else right).append(net)
        body_left = min(r.bbox[0][0] for r in placed)
        body_right = max(r.bbox[1][0] for r in placed)
        self.straps = {}
        x = snap(body_left - CHANNEL_GAP_UM)
        for net in left:
            width = self.width_of(net)
            self.straps[net] = (snap(x - width), x)
            x = snap(x - width - self.wide_space)
        x = snap(body_right + CHANNEL_GAP_UM)
        for net in right:
            width = self.width_of(net)
            self.straps[net] = (x, snap(x + width))
            x = snap(x + width + self.wide_space)

        # pins: pads above the regions and bars below them
        top_edge = snap(max(r.bbox[1][1] + r.dy for r in placed) + REGION_GAP_UM)
        bottom = snap(min(r.bbox[0][1] + r.dy for r in placed) - REGION_GAP_UM)
        cell_left = snap(min(x0 for x0, _ in self.straps.values()) - self.space)
        cell_right = snap(max(x1 for _, x1 in self.straps.values()) + self.space)
        self.pins = {}
        for net in self.top_ports:
            x0, x1 = self.straps[net]
            self.pins[net] = ((x0, top_edge), (x1, snap(top_edge + PAD_UM)))
        for net in self.bottom_ports:
            height = SUPPLY_BAR_UM if net in SUPPLIES else BAR_UM
            self.pins[net] = ((cell_left, snap(bottom - height)), (cell_right, bottom))
            bottom = snap(bottom - height - self.wide_space)

        # each ring to its supply's strap on Metal1
        ties = {}
        for region in placed:
            ring = shapes.shift(region.ring.outer, 0.0, region.dy)
            x0, x1 = self.straps[region.ring.net]
            yc = snap((ring[0][1] + ring[1][1]) / 2)
            y0, y1 = snap(yc - TIE_UM / 2), snap(yc + TIE_UM / 2)
            tie = ((x0, y0), (ring[0][0] + region.ring.width, y1)) if x1 < ring[0][0] else \
                ((ring[1][0] - region.ring.width, y0), (x1, y1))
            shapes.rect(top, tie, layer("Metal1"))
            via_array(top, ((x0, y0), (x1, y1)), layer("Via1"), kit.rule("V1_a"), kit.rule("V1_b"),
                      kit.rule("V1_c1"))
            ties.setdefault(region.ring.net, []).append(((x0, y0), (x1, y1)))

        # straps from their lowest to their highest track, tie or pin
        for net, (x0, x1) in self.straps.items():
            boxes = [t.box for t in tracks if t.net == net] + ([self.pins[net]] if net in self.pins else []) + \
                ties.get(net, [])
            y0, y1 = min(b[0][1] for b in boxes), max(b[1][1] for b in boxes)
            shapes.rect(top, ((x0, y0), (x1, y1)), layer("Metal2"))
        for t in tracks:
            (tx0, ty0), (tx1, ty1) = t.box
            x0, x1 = self.straps[t.net]
            extension = ((x0, ty0), (tx0, ty1)) if x1 < tx0 else ((tx1, ty0), (x1, ty1))
            shapes.rect(top, extension, layer("Metal3"))
            via_array(top, ((x0, ty0), (x1, ty1)), layer("Via2"), kit.rule("Vn_a"), kit.rule("Vn_b"),
                      kit.rule("Vn_c1"), one=True)
        text = layer("Metal3", "text")
        for net, box in self.pins.items():
            shapes.rect(top, box, layer("Metal3"))
            x0, x1 = self.straps[net]
            via_array(top, ((x0, box[0][1]), (x1, box[1][1])), layer("Via2"), kit.rule("Vn_a"), kit.rule("Vn_b"),
                      kit.rule("Vn_c1"))
            (bx0, by0), (bx1, by1) = box
            xc = (x0 + x1) / 2 if net in self.top_ports else (bx0 + bx1) / 2
            top.add(gdstk.Label(net, (snap(xc), snap((by0 + by1) / 2)), layer=text[0], texttype=text[1]))

        self.library.add(top)
        return self.library

    def width_of(self, net):
        return SUPPLY_STRAP_UM if net in SUPPLIES else self.strap_width

    # what the intent records

    def fingers(self):
        """Every gate finger: its region, device (or dummy) and centre."""
        found = []
        for region in self.regions:
            for row in region.rows:
                for u in row.units:
                    device = "dummy" if u.unit.is_dummy else u.unit.label
                    if region.name == "pair" and not u.unit.is_dummy:
                        device = PAIR[0] if u.unit.label == "A" else PAIR[1]
                    for (gx0, gy0), (gx1, gy1) in u.gates:
                        dx = getattr(region, "row_shift", 0.0)
                        found.append({"region": region.name, "group": row.group, "device": device,
                                      "x": round((gx0 + gx1) / 2 + dx, 4), "y": round((gy0 + gy1) / 2 + region.dy, 4)})
        return found


def via_array(cell, box, layer, size, space, enclosure, one=False):
    """Vias of one size in box, keeping enclosure to its edges; one centred via with one."""
    (x0, y0), (x1, y1) = box
    pitch = size + space
    columns = 1 if one else max(1, int((x1 - x0 - 2 * enclosure + space) / pitch + 1e-9))
    lines = 1 if one else max(1, int((y1 - y0 - 2 * enclosure + space) / pitch + 1e-9))
    xs = snap((x0 + x1 - (columns * pitch - space)) / 2)
    ys = snap((y0 + y1 - (lines * pitch - space)) / 2)
    for i in range(columns):
        for j in range(lines):
            xa, ya = snap(xs + i * pitch), snap(ys + j * pitch)
            shapes.rect(cell, ((xa, ya), (snap(xa + size), snap(ya + size))), layer)


def copy_into(source, target, dx, dy):
    """The polygons and references of source, moved by (dx, dy), into target."""
    for polygon in source.polygons:
        target.add(polygon.copy().translate(dx, dy))
    for reference in source.references:
        x, y = reference.origin
        target.add(gdstk.Reference(reference.cell, (snap(x + dx), snap(y + dy))))


# cells

def cells():
    return ota_folded.cells()


def cell_devices(name, size=None):
    """(drawn devices, nets, ports) of one cell of the generator."""
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise ota_folded.OtaError(f"cell name {name!r} is not a plain cell name")
    if name == ota_folded.BIAS_CELL:
        return ota_folded.drawn_bias_devices(), ota_folded.BIAS_NETS, ota_folded.BIAS_PORTS
    if size is None:
        if name not in ota_folded.OTAS:
            raise ota_folded.OtaError(f"{name} is not an OTA of the parameter table")
        size = ota_folded.OTAS[name]
    ota_folded.check_size(name, size)
    drawn = ota_folded.drawn_devices(name, size)
    for instance, device in drawn.items():
        if device.model not in PCELLS:
            raise OtaLayoutError(f"{name}: {instance} is a {device.model}, which the OTA layout does not draw")
    return drawn, ota_folded.NETS, ota_folded.OTA_PORTS


TABLE_HEADER = ("# generated by `python -m misolt.views` from misolt.sweeps, misolt.blocks.ota_folded and "
                "misolt.layout.ota; do not edit\n")
TABLE_COLUMNS = ("cell", "device", "model", "group", "fingers", "finger_um", "length_um")


def table(names):
    """The device table of the OTA cells: each device's fingers and the matched group it is drawn in."""
    lines = [TABLE_HEADER, ",".join(TABLE_COLUMNS) + "\n"]
    for name in names:
        drawn, _, _ = cell_devices(name)
        groups = {i: "+".join(group) for group in matched_groups(list(drawn)) for i in group}
        if set(PAIR) <= set(drawn):
            groups.update({i: "+".join(PAIR) for i in PAIR})
        for instance, device in drawn.items():
            model = "nmos" if device.model == ota_folded.NMOS else "pmos"
            lines.append(f"{name},{instance},{model},{groups.get(instance, instance)},{device.fingers},"
                         f"{device.finger_um:.3f},{device.length_um:.3f}\n")
    return "".join(lines)


def needed_devices(name, size=None):
    drawn, _, _ = cell_devices(name, size)
    return [d for device in drawn.values() if device.model in PCELLS
            for d in mosrow.needed_devices(PCELLS[device.model], device.finger_um, device.length_um)]


def build(name, size=None, out_dir="build", kit_name=kitmod.KIT_NAME, device_dir=None):
    """Writes GDS, SPICE and intent of one OTA or of the bias cell; returns the intent.

    size defaults to the table's entry for name. Nothing is written when the
    cell's size or devices are refused.
    """
    kit = kitmod.load(kit_name)
    drawn, nets, ports = cell_devices(name, size)
    circuit = ota_folded.bias_schematic(name) if name == ota_folded.BIAS_CELL else ota_folded.schematic(name, size)
    out_dir = Path(out_dir)
    top_ports = tuple(p for p in TOP_PORTS if p in ports)
    bottom_ports = tuple(p for p in BOTTOM_PORTS if p in ports)
    missing = [p for p in ports if p not in top_ports + bottom_ports]
    if missing:
        raise OtaLayoutError(f"{name}: port {missing[0]} has no place on the cell's edges")

    device_dir = device_dir or out_dir / "devices"
    devmod.ensure(needed_devices(name, size), device_dir, kit)
    drawer = Drawer(name, drawn, nets, kit, device_dir, top_ports, bottom_ports)
    planner = Planner(name, drawn, nets, kit, drawer.device_dir, drawer.library)
    instances = list(drawn)
    target = BODY_UM
    if set(PAIR) <= set(instances):
        probe = plan_regions(planner, PAIR, BODY_UM)
        pair = drawer.draw_pair(probe[0])
        target = pair.rows[0].extent[1][0] - pair.rows[0].extent[0][0]
    plans = plan_regions(planner, instances, target)
    library = drawer.draw(plans)

    (x0, y0), (x1, y1) = drawer.top.bounding_box()
    intent = {
        "cell": name,
        "generator": "misolt.layout.ota",
        "devices": {i: {"model": d.model, "role": d.role, "finger_um": d.finger_um, "length_um": d.length_um,
                        "fingers": d.fingers, "nets": list(nets[i])} for i, d in drawn.items()},
        "regions": [{"name": r.name, "kind": r.ring.kind, "net": r.ring.net,
                     "rows": [row.group for row in r.rows]} for r in drawer.regions],
        "pins": {net: [list(p) for p in box] for net, box in drawer.pins.items()},
        "gate_fingers": drawer.fingers(),
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 2),
    }
    return shapes.write_cell(out_dir, name, library, circuit, intent)
