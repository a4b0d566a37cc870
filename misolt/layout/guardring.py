"""Closed tap rings around a box: p+ substrate ties or n+ well ties.

A p ring is Activ under pSD with one row of contacts and Metal1 over it; an n
ring is Activ without pSD (n+ in SG13G2) inside an NWell that also fills the
box, so that a PMOS placed in the box shares the well. Every layer of the ring
keeps the kit's space to the box, and the port is labelled on Metal1.
"""

from dataclasses import asdict, dataclass
from pathlib import Path

import gdstk

from misolt import devices as devmod
from misolt import kit as kitmod
from misolt.layout import shapes
from misolt.circuit import NAME_PATTERN, Subcircuit, format_um
from misolt.kit import snap, snap_up

KINDS = ("p", "n")
DEFAULT_NET = {"p": "VSS", "n": "VDD"}


class GuardRingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    width: float
    inner: tuple   # the box the ring encloses
    hole: tuple    # inner edge of Activ and Metal1
    outer: tuple   # outer edge of Activ and Metal1
    extent: tuple  # outer edge of everything drawn (pSD or NWell)


def _contacts(cell, outer, inner, kit):
    """One row of contacts centred in each side of the ring, the corners left free."""
    layer = kit.layer("Cont")
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b1")
    pitch = size + space
    width = inner[0][0] - outer[0][0]
    offset = (width - size) / 2
    end_margin = space
    sides = (
        ((inner[0][0], outer[0][1]), (inner[1][0], inner[0][1]), True),
        ((inner[0][0], inner[1][1]), (inner[1][0], outer[1][1]), True),
        ((outer[0][0], inner[0][1]), (inner[0][0], inner[1][1]), False),
        ((inner[1][0], inner[0][1]), (outer[1][0], inner[1][1]), False),
    )
    for (x0, y0), (x1, y1), horizontal in sides:
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 2 * end_margin + space) / pitch)
        start = (length - (count * pitch - space)) / 2
        for i in range(count):
            if horizontal:
                xa, ya = snap(x0 + start + i * pitch), snap(y0 + offset)
            else:
                xa, ya = snap(x0 + offset), snap(y0 + start + i * pitch)
            cell.add(gdstk.rectangle((xa, ya), (snap(xa + size), snap(ya + size)),
                                     layer=layer[0], datatype=layer[1]))


def ptap_ring(cell, outer, inner, kit):
    """Draws a closed p+ tap ring whose Activ fills outer minus inner, with one row of contacts."""
    layer = kit.layer
    shapes.ring(cell, outer, inner, layer("Activ"))
    shapes.ring(cell, outer, inner, layer("Metal1"))
    psd = kit.rule("pSD_c")
    shapes.ring(cell, shapes.grow(outer, psd), shapes.grow(inner, -psd), layer("pSD"))
    _contacts(cell, outer, inner, kit)


def ntap_ring(cell, outer, inner, kit):
    """Draws a closed n+ tap ring (Activ without pSD) with one row of contacts, in an NWell over outer."""
    layer = kit.layer
    shapes.ring(cell, outer, inner, layer("Activ"))
    shapes.ring(cell, outer, inner, layer("Metal1"))
    well = shapes.grow(outer, kit.rule("NW_e"))
    cell.add(gdstk.rectangle(*well, layer=layer("NWell")[0], datatype=layer("NWell")[1]))
    _contacts(cell, outer, inner, kit)


# rules

def min_width(kind, kit):
    """Narrowest ring: a contact in Activ, and for an n ring the 1 um that NBL.a asks of the well tie."""
    width = max(kit.rule("Act_a"), kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), kit.rule("M1_a"))
    if kind == "n":
        width = max(width, kit.rule("NBL_a"))
    return snap_up(width, kit.grid)


def clearance(kind, kit):
    """Space from the box to the ring's Activ.

    The box holds its content with implants and ThickGateOx drawn. A p ring
    keeps its pSD at pSD.d from any N+Activ of the box; both kinds keep
    Activ at Act.b and TGO.b, and Metal1 at M1.b.
    """
    space = max(kit.rule("Act_b"), kit.rule("TGO_b"), kit.rule("M1_b"))
    if kind == "p":
        space = max(space, kit.rule("pSD_c") + kit.rule("pSD_d"))
    else:
        space = max(space, kit.rule("pSD_d1"))
    return snap_up(space, kit.grid)


def margin(kind, kit):
    """Width of what the ring draws beyond its Activ: pSD for a p ring, NWell for an n ring."""
    return kit.rule("pSD_c") if kind == "p" else kit.rule("NW_e")


def _on_grid(value, kit):
    return abs(snap(value, kit.grid) - value) <= 1e-9


def validate(inner, kind, net, width, kit):
    """Checks the ring's parameters; returns the width to draw."""
    if kind not in KINDS:
        raise GuardRingError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if not isinstance(net, str) or not NAME_PATTERN.match(net):
        raise GuardRingError(f"net {net!r} is not a plain SPICE name")
    try:
        (x0, y0), (x1, y1) = inner
    except (TypeError, ValueError):
        raise GuardRingError(f"inner box {inner!r} is not ((x0, y0), (x1, y1))") from None
    for value in (x0, y0, x1, y1):
        if not shapes.is_number(value):
            raise GuardRingError(f"inner box {inner!r}: {value!r} is not a finite number")
        if not _on_grid(value, kit):
            raise GuardRingError(f"inner box {inner!r}: {value} um is off the {kit.grid} um grid")
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise GuardRingError(f"inner box {inner!r} has a width or height that is not positive")

    if width is None:
        width = min_width(kind, kit)
    if not shapes.is_number(width) or width <= 0:
        raise GuardRingError(f"width {width!r} is not a positive number")
    if width < min_width(kind, kit) - 1e-9:
        raise GuardRingError(f"width {width} um is below the {kind} ring's minimum of {min_width(kind, kit)} um")
    if not _on_grid(width, kit):
        raise GuardRingError(f"width {width} um is off the {kit.grid} um grid")
    return float(width)


# drawing

def draw(cell, inner, kind, net, kit, width=None, label=True):
    """Draws a closed ring of the given kind around inner into cell; returns its Ring."""
    width = validate(inner, kind, net, width, kit)
    inner = ((snap(inner[0][0]), snap(inner[0][1])), (snap(inner[1][0]), snap(inner[1][1])))
    hole = shapes.grow(inner, clearance(kind, kit))
    outer = shapes.grow(hole, width)
    if kind == "p":
        ptap_ring(cell, outer, hole, kit)
    else:
        ntap_ring(cell, outer, hole, kit)
    extent = shapes.grow(outer, margin(kind, kit))
    if label:
        text = kit.layer("Metal1", "text")
        cell.add(gdstk.Label(net, (snap((outer[0][0] + hole[0][0]) / 2), snap((hole[0][1] + hole[1][1]) / 2)),
                             layer=text[0], texttype=text[1]))
    return Ring(kind, net, width, inner, hole, outer, extent)


def tap_strip(cell, ring, y, kit, width=None):
    """A tap of the ring's kind across its hole, from y up, joined to the ring's sides.

    Rows of devices stand on both sides of it at the ring's clearance.
    """
    width = min_width(ring.kind, kit) if width is None else width
    layer = kit.layer
    box = ((ring.hole[0][0], snap(y)), (ring.hole[1][0], snap(y + width)))
    shapes.rect(cell, box, layer("Activ"))
    shapes.rect(cell, box, layer("Metal1"))
    if ring.kind == "p":
        shapes.rect(cell, shapes.grow(box, kit.rule("pSD_c")), layer("pSD"))
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b1")
    pitch = size + space
    length = box[1][0] - box[0][0] - 2 * space
    count = int((length + space) / pitch + 1e-9)
    start = snap(box[0][0] + space + (length - (count * pitch - space)) / 2)
    ya = snap(y + (width - size) / 2)
    for i in range(count):
        xa = snap(start + i * pitch)
        shapes.rect(cell, ((xa, ya), (snap(xa + size), snap(ya + size))), layer("Cont"))
    return box


# sweep cells

PROBES = {"p": "nmosHV", "n": "pmosHV"}
PROBE_PORT = "PROBE"
MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}


def probe_device(kind, kit):
    """The smallest MOS of the kind's well, at the length that both hv devices allow."""
    pcell = PROBES[kind]
    length = max(kit.pcell_limit(f"{p}_minL") for p in PROBES.values())
    return devmod.mos(pcell, kit.pcell_limit(f"{pcell}_minW"), length, 1)


def draw_probe(cell, drawn, device, path, library, kit):
    """Places the probe in the box's lower left corner, its source, drain and bulk on the ring."""
    from misolt.layout import mos

    local = gdstk.Cell("probe")
    placed = mos.place(local, device, path, library, kit)
    bar = mos.gate_bar(local, placed, kit)
    tgo = [p for p in placed.cell.polygons if (p.layer, p.datatype) == kit.layer("ThickGateOx")]
    tgo_box = shapes.union(shapes.bbox(tgo), shapes.grow(((placed.gates[0][0][0], bar[0][1]),
                                                  (placed.gates[-1][1][0], bar[1][1])), kit.rule("TGO_c")))
    shapes.rect(local, tgo_box, kit.layer("ThickGateOx"))
    (lx0, ly0), (lx1, ly1) = local.bounding_box()
    (ix0, iy0), (ix1, iy1) = drawn.inner
    if lx1 - lx0 > ix1 - ix0 + 1e-9 or ly1 - ly0 > iy1 - iy0 + 1e-9:
        raise GuardRingError(f"inner box {drawn.inner} cannot hold the probe {device.name} "
                             f"({lx1 - lx0:.3f} um x {ly1 - ly0:.3f} um)")
    dx, dy = snap(ix0 - lx0), snap(iy0 - ly0)
    for polygon in local.polygons:
        cell.add(polygon.copy().translate(dx, dy))
    cell.add(gdstk.Reference(placed.cell, (dx, dy)))

    # source, drain and bulk on the ring through one Metal1 plate; the gate bar is the probe's port
    x0, x1 = placed.strips[0][0][0], placed.strips[-1][1][0]
    plate = ((snap(x0 + dx), drawn.outer[0][1]), (snap(x1 + dx), snap(placed.active[1][1] + dy)))
    shapes.rect(cell, plate, kit.layer("Metal1"))
    text = kit.layer("Metal1", "text")
    (bx0, by0), (bx1, by1) = shapes.shift(bar, dx, dy)
    cell.add(gdstk.Label(PROBE_PORT, (snap((bx0 + bx1) / 2), snap((by0 + by1) / 2)), layer=text[0], texttype=text[1]))


def schematic(name, net, kind, probe=None):
    """The ring's port, and where the cell has a probe, the probe's gate port and the probe."""
    ports = [net] if probe is None else [net, PROBE_PORT]
    circuit = Subcircuit(name, ports, comment=f"{name}: {kind} tap ring on {net}, written by misolt.layout.guardring")
    if probe is not None:
        circuit.add("MPROBE", MODELS[probe.pcell], (net, PROBE_PORT, net, net),
                    w=format_um(dict(probe.params)["w"]), l=format_um(dict(probe.params)["l"]),
                    ng=str(dict(probe.params)["ng"]))
    return circuit


def needed_devices(kind, kit):
    return [probe_device(kind, kit)] if kind in KINDS else []


def build(name, inner_width, inner_height, kind, net=None, width=None, out_dir="build",
          kit_name=kitmod.KIT_NAME, probe=False, device_dir=None):
    """Writes GDS, SPICE and intent of one ring around a box at the origin; returns the intent.

    With probe, the box holds the smallest MOS of the kind's well with its
    source, drain and bulk on the ring and its gate on the port PROBE. Sign-off's
    LVS refuses a schematic without a device, and its extraction a cell whose
    only net is the substrate's, as a bare p ring's is.
    """
    kit = kitmod.load(kit_name)
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise GuardRingError(f"cell name {name!r} is not a plain cell name")
    for label, value in (("inner width", inner_width), ("inner height", inner_height)):
        if not shapes.is_number(value) or value <= 0:
            raise GuardRingError(f"{name}: {label} {value!r} is not a positive number")
    if net is None:
        net = DEFAULT_NET.get(kind, "VSS")
    inner = ((0.0, 0.0), (inner_width, inner_height))
    validate(inner, kind, net, width, kit)
    if probe and net == PROBE_PORT:
        raise GuardRingError(f"net {net!r} is the probe's gate port")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    drawn = draw(top, inner, kind, net, kit, width)
    device = None
    if probe:
        out_dir = Path(out_dir)
        device = probe_device(kind, kit)
        paths = devmod.ensure([device], device_dir or out_dir / "devices", kit)
        draw_probe(top, drawn, device, paths[device], library, kit)
    library.add(top)
    circuit = schematic(name, net, kind, device)

    (x0, y0), (x1, y1) = top.bounding_box()
    intent = {
        "cell": name,
        "generator": "misolt.layout.guardring",
        **asdict(drawn),
        "probe": device.name if device else None,
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 2),
    }

    return shapes.write_cell(out_dir, name, library, circuit, intent)
