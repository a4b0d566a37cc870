"""Transmission gate of sg13_hv_nmos and sg13_hv_pmos in parallel.

The NMOS stands in a p-tap ring on VSS, the PMOS to its right in an n-tap ring
on VDD whose NWell holds it. Both devices have the same length and number of
fingers; their source/drain strips alternate between A and B from the left.
A strips rise on Metal2 to the A bus above the rings, B strips fall to the B
bus below them, and each gate bar leaves its ring on Metal2 at the outer side
(PH on the left, PHB on the right).
"""

from pathlib import Path

import gdstk

from misolt import devices as devmod
from misolt import kit as kitmod
from misolt.circuit import NAME_PATTERN, Subcircuit, format_um
from misolt.kit import snap, snap_up
from misolt.layout import guardring, mos, shapes

PORTS = ("A", "B", "PH", "PHB", "VDD", "VSS")
NMOS, PMOS = "nmosHV", "pmosHV"
MODELS = {NMOS: "sg13_hv_nmos", PMOS: "sg13_hv_pmos"}


class TGateError(ValueError):
    pass


# input checks

def min_length(kit):
    return max(kit.pcell_limit(f"{NMOS}_minL"), kit.pcell_limit(f"{PMOS}_minL"))


def min_finger_width(pcell, kit):
    return kit.pcell_limit(f"{pcell}_minW")


def validate(name, nmos_width, pmos_width, length, fingers, nets, kit):
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise TGateError(f"cell name {name!r} is not a plain cell name")
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise TGateError(f"{name}: fingers {fingers!r} is not a whole number")
    if fingers < 1:
        raise TGateError(f"{name}: fingers {fingers} is not positive")
    if not shapes.is_number(length) or length <= 0:
        raise TGateError(f"{name}: length {length!r} is not a positive number")
    if length < min_length(kit) - 1e-9:
        raise TGateError(f"{name}: length {length} um is below the kit's minimum of {min_length(kit)} um")
    if abs(snap(length, kit.grid) - length) > 1e-9:
        raise TGateError(f"{name}: length {length} um is off the {kit.grid} um grid")
    for label, pcell, width in (("nmos_width", NMOS, nmos_width), ("pmos_width", PMOS, pmos_width)):
        if not shapes.is_number(width) or width <= 0:
            raise TGateError(f"{name}: {label} {width!r} is not a positive number")
        finger = width / fingers
        least = min_finger_width(pcell, kit)
        if finger < least - 1e-9:
            raise TGateError(f"{name}: {label} {width} um over {fingers} fingers is {finger:g} um a finger, "
                             f"below {pcell}'s minimum of {least} um")
        if abs(snap(finger, kit.grid) - finger) > 1e-9:
            raise TGateError(f"{name}: {label} {width} um over {fingers} fingers is {finger:g} um a finger, "
                             f"off the {kit.grid} um grid")
    for port in PORTS:
        net = nets.get(port)
        if not isinstance(net, str) or not NAME_PATTERN.match(net):
            raise TGateError(f"{name}: net {net!r} of port {port} is not a plain SPICE name")
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise TGateError(f"{name}: {sorted(unknown)[0]} is not a port of the transmission gate")
    if len(set(nets.values())) != len(PORTS):
        raise TGateError(f"{name}: two ports share one net")


def needed_devices(nmos_width, pmos_width, length, fingers):
    return [devmod.mos(NMOS, nmos_width, length, fingers), devmod.mos(PMOS, pmos_width, length, fingers)]


# geometry

class _Drawer:
    def __init__(self, name, nmos_width, pmos_width, length, fingers, nets, kit, device_dir):
        self.name = name
        self.kit = kit
        self.nets = nets
        self.fingers = fingers
        self.devices = {NMOS: devmod.mos(NMOS, nmos_width, length, fingers),
                        PMOS: devmod.mos(PMOS, pmos_width, length, fingers)}
        self.device_dir = device_dir
        k = kit
        self.L = {n: k.layer(n) for n in ("Metal1", "Via1", "Metal2", "ThickGateOx", "GatPoly")}
        self.T = {n: k.layer(n, "text") for n in ("Metal1", "Metal2")}
        self.m2_space = k.rule("Mn_b")
        self.m2_width = mos.metal2_width(k)
        self.bus_height = snap_up(max(1.0, k.rule("Mn_a")))
        self.port_length = 1.0

    def half(self, pcell, library, exit_side):
        """Draws one device with its gate bar and via columns into a cell of its own, at the origin."""
        cell = gdstk.Cell(f"{self.name}_{pcell}")
        device = self.devices[pcell]
        placed = mos.place(cell, device, self.paths[device], library, self.kit)

        # gate exit pad beside the outer strip, and via columns on every source/drain strip
        bar, pad = mos.gate_pad(cell, placed, self.kit, exit_side)
        columns, _ = mos.strip_columns(cell, placed, self.kit)

        # ThickGateOx over the gate bar as well as the device
        tgo = [p for p in placed.cell.polygons if (p.layer, p.datatype) == self.L["ThickGateOx"]]
        tgo_box = shapes.union(shapes.shift(shapes.bbox(tgo), *placed.origin),
                            shapes.grow(((placed.gates[0][0][0], bar[0][1]), (placed.gates[-1][1][0], bar[1][1])),
                                     self.kit.rule("TGO_c")))
        shapes.rect(cell, tgo_box, self.L["ThickGateOx"])
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        inner = ((snap(bx0), snap(by0)), (snap(bx1), snap(by1)))
        return {"cell": cell, "placed": placed, "pad": pad, "columns": columns, "inner": inner}

    def draw(self):
        kit = self.kit
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.paths = devmod.ensure(self.devices.values(), self.device_dir, kit)
        top = gdstk.Cell(self.name)
        self.top = top
        n = self.half(NMOS, library, "left")
        p = self.half(PMOS, library, "right")

        # the NMOS at the origin, the PMOS right of it with its ring clear of the p ring
        p_reach = guardring.clearance("p", kit) + guardring.min_width("p", kit) + guardring.margin("p", kit)
        n_reach = guardring.clearance("n", kit) + guardring.min_width("n", kit) + guardring.margin("n", kit)
        gap = snap_up(max(kit.rule("NW_f"), kit.rule("NW_d")))
        dx = snap(n["inner"][1][0] + p_reach + gap + n_reach - p["inner"][0][0])
        offsets = {NMOS: (0.0, 0.0), PMOS: (dx, 0.0)}
        halves = {NMOS: n, PMOS: p}
        for pcell, half in halves.items():
            ox, oy = offsets[pcell]
            for polygon in half["cell"].polygons:
                top.add(polygon.copy().translate(ox, oy))
            for reference in half["cell"].references:
                top.add(gdstk.Reference(reference.cell, (reference.origin[0] + ox, reference.origin[1] + oy)))
            half["inner"] = shapes.shift(half["inner"], ox, oy)
            half["pad"] = shapes.shift(half["pad"], ox, oy)
            half["columns"] = [(snap(x + ox), snap(y0 + oy), snap(y1 + oy)) for x, y0, y1 in half["columns"]]

        # rings
        self.rings = {
            NMOS: guardring.draw(top, n["inner"], "p", self.nets["VSS"], kit),
            PMOS: guardring.draw(top, p["inner"], "n", self.nets["VDD"], kit),
        }
        extent = shapes.union(*(r.extent for r in self.rings.values()))

        # A and B buses and the strips to them
        a_bus_y0 = snap(extent[1][1] + self.m2_space)
        b_bus_y1 = snap(extent[0][1] - self.m2_space)
        a_xs, b_xs = [], []
        for half in halves.values():
            for index, (x0, y0, y1) in enumerate(half["columns"]):
                if index % 2 == 0:
                    shapes.rect(top, ((x0, y0), (snap(x0 + self.m2_width), a_bus_y0)), self.L["Metal2"])
                    a_xs.append(x0)
                else:
                    shapes.rect(top, ((x0, b_bus_y1), (snap(x0 + self.m2_width), y1)), self.L["Metal2"])
                    b_xs.append(x0)
        a_bus = ((min(a_xs), a_bus_y0), (snap(max(a_xs) + self.m2_width), snap(a_bus_y0 + self.bus_height)))
        b_bus = ((min(b_xs), snap(b_bus_y1 - self.bus_height)), (snap(max(b_xs) + self.m2_width), b_bus_y1))
        for net, bus in (("A", a_bus), ("B", b_bus)):
            shapes.rect(top, bus, self.L["Metal2"])
            self.label(net, bus, "Metal2")

        # gate exits to the ports outside the rings
        (pad_x0, py0), (pad_x1, py1) = n["pad"]
        ph = ((snap(self.rings[NMOS].extent[0][0] - self.port_length), py0), (pad_x1, py1))
        (pad_x0, py0), (pad_x1, py1) = p["pad"]
        phb = ((pad_x0, py0), (snap(self.rings[PMOS].extent[1][0] + self.port_length), py1))
        for net, line, end in (("PH", ph, 0), ("PHB", phb, 1)):
            shapes.rect(top, line, self.L["Metal2"])
            x = line[end][0]
            x = snap(x + self.port_length / 2) if end == 0 else snap(x - self.port_length / 2)
            self.label(net, ((x, line[0][1]), (x, line[1][1])), "Metal2")

        library.add(top)
        self.halves = halves
        return library

    def label(self, port, box, layer):
        (x0, y0), (x1, y1) = box
        text = self.T[layer]
        self.top.add(gdstk.Label(self.nets[port], (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=text[0], texttype=text[1]))


def schematic(name, nmos_width, pmos_width, length, fingers, nets):
    circuit = Subcircuit(name, [nets[p] for p in PORTS],
                         comment=f"{name}: written by misolt.layout.tgate from its parameters")
    size = {"l": format_um(length), "ng": str(fingers)}
    circuit.add("MN", MODELS[NMOS], (nets["A"], nets["PH"], nets["B"], nets["VSS"]),
                w=format_um(nmos_width), **size)
    circuit.add("MP", MODELS[PMOS], (nets["A"], nets["PHB"], nets["B"], nets["VDD"]),
                w=format_um(pmos_width), **size)
    return circuit


def build(name, nmos_width, pmos_width, length, fingers, nets=None, out_dir="build",
          kit_name=kitmod.KIT_NAME, device_dir=None):
    """Writes GDS, SPICE and intent of one transmission gate; returns the intent.

    Widths are totals over the fingers, as the PCells and the models take them.
    """
    kit = kitmod.load(kit_name)
    nets = {**{p: p for p in PORTS}, **(nets or {})}
    validate(name, nmos_width, pmos_width, length, fingers, nets, kit)
    out_dir = Path(out_dir)
    drawer = _Drawer(name, float(nmos_width), float(pmos_width), float(length), fingers, nets, kit,
                     device_dir or out_dir / "devices")
    library = drawer.draw()
    circuit = schematic(name, nmos_width, pmos_width, length, fingers, nets)

    (x0, y0), (x1, y1) = drawer.top.bounding_box()
    intent = {
        "cell": name,
        "generator": "misolt.layout.tgate",
        "nmos_width": nmos_width,
        "pmos_width": pmos_width,
        "length": length,
        "fingers": fingers,
        "nmos_finger_width": round(nmos_width / fingers, 6),
        "pmos_finger_width": round(pmos_width / fingers, 6),
        "nets": nets,
        "devices": {pcell: d.name for pcell, d in drawer.devices.items()},
        "rings": {pcell: {"kind": r.kind, "net": r.net, "width": r.width, "inner": r.inner, "outer": r.outer}
                  for pcell, r in drawer.rings.items()},
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 2),
    }

    return shapes.write_cell(out_dir, name, library, circuit, intent)
