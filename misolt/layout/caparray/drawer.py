"""The array's drawer and build, which tie the plan, the placement and the drawing steps together.

build checks the input, plans and places the units, draws them with every
step and writes GDS, SPICE and intent. footprint gives the outline that the
drawer will draw, without drawing it.
"""

from dataclasses import asdict
from pathlib import Path

import gdstk

from misolt import devices as devmod
from misolt import kit as kitmod
from misolt.kit import snap, snap_up
from misolt.layout import shapes
from misolt.layout.caparray.boxes import centred
from misolt.layout.caparray.channels import GridSteps, channel_plan
from misolt.layout.caparray.netlist import schematic
from misolt.layout.caparray.placement import arrange, refuse_stray_centroids
from misolt.layout.caparray.ring import RING_WIDTH, RingSteps
from misolt.layout.caparray.routes import BUS_HEIGHT, COLLECTOR_OFFSET, COLLECTOR_SPACE, COLLECTOR_WIDTH, RouteSteps
from misolt.layout.caparray.shields import SHIELD_OVERHANG, ShieldSteps
from misolt.layout.caparray.units import (VSS, CapArrayError, Capacitor, Piece, device_sizes, plan, ring_depth,
                                          ring_piece, validate)


def footprint(capacitors, unit_width, unit_length, kit, tm1_ext=None):
    """(active cols, rows, width um, height um, MIM with dummies um2) of the array the generator draws.

    tm1_ext is how far the widest top plate reaches past its MIM. Where it is
    not given it is taken from the plates that TM1.a widens (narrower than
    1.64 um), which is all that reaches out at 12 um; some small PCells draw
    their plate a little past the MIM as well. The outline is the
    generator's own: the grid with its ring column and row, the channels, the
    Metal5 ring, the bottom nets' collectors on the left, the ports on the
    right and the buses' shields above and below.
    """
    pieces = plan(capacitors, unit_width, unit_length, kit)
    cell_width, cell_length, cols, rows, sides, _ = arrange(capacitors, pieces)
    if tm1_ext is None:
        narrowest = min(min(p.width, p.length) for v in pieces.values() for p in v)
        tm1_ext = snap_up(max(0.0, (kit.rule("TM1_a") - narrowest) / 2))
    tops = []
    for c in capacitors:
        if c.top not in tops:
            tops.append(c.top)
    bottoms = {c.bottom for c in capacitors}
    lane, space = kit.rule("TM1_a"), kit.rule("TM1_b")
    enclosure = kit.rule("Mim_c")
    gap = snap_up(max(2 * enclosure + kit.rule("Mn_f") + 0.05, space + 2 * tm1_ext))
    channels, _ = channel_plan(cols, tops, sides)
    depth_x, depth_y = ring_depth(unit_width, unit_length)
    grid_width = cols * cell_width + 2 * depth_x + sum(
        snap(2 * tm1_ext + (4 * len(v) + 3) * lane) if v else gap for v in channels.values())
    grid_height = rows * cell_length + 2 * depth_y + (rows + 1) * gap
    ring = enclosure + RING_WIDTH
    collectors = COLLECTOR_OFFSET + len(bottoms) * COLLECTOR_WIDTH + (len(bottoms) - 1) * COLLECTOR_SPACE
    width = collectors + ring + grid_width + ring + space + lane
    bus = space + BUS_HEIGHT + space + lane + SHIELD_OVERHANG
    height = grid_height + 2 * ring + bus * min(len(tops), 2)
    plates = sum(p.width * p.length for v in pieces.values() for p in v)
    inner = cols * rows - sum(len(v) for v in pieces.values())
    ring = 2 * (cols * unit_width * depth_y + rows * depth_x * unit_length) + 4 * depth_x * depth_y
    return cols, rows, width, height, plates + inner * unit_width * unit_length + ring


class _Drawer(GridSteps, RingSteps, RouteSteps, ShieldSteps):
    """One array's plan, devices and drawing, with the steps of the classes that it is made of."""

    def __init__(self, name, capacitors, unit_width, unit_length, kit, device_dir):
        self.name = name
        self.capacitors = capacitors
        self.kit = kit
        self.unit_width = unit_width
        self.unit_length = unit_length
        self.device_dir = device_dir
        self.cap_by_name = {c.name: c for c in capacitors}
        self.top_nets = []
        for c in capacitors:
            if c.top not in self.top_nets:
                self.top_nets.append(c.top)
        self.bottom_nets = []
        for c in capacitors:
            if c.bottom not in self.bottom_nets:
                self.bottom_nets.append(c.bottom)

        k = kit
        self.L = {n: k.layer(n) for n in (
            "Activ", "pSD", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
            "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM")}
        self.T = {n: k.layer(n, "text") for n in ("Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1")}
        self.tm1 = k.rule("TM1_a")
        self.tm1_space = k.rule("TM1_b")
        self.m5_enclosure = k.rule("Mim_c")
        self.wide_space = k.rule("Mn_f") + 0.05
        self.via = k.rule("Vn_a")
        self.via_space = k.rule("Vn_b")
        self.via_enc = k.rule("Vn_c1")
        self.tv1 = k.rule("TV1_a")
        self.tv1_space = k.rule("TV1_b")
        self.tv1_m5 = k.rule("TV1_c")
        self.tv1_tm1 = k.rule("TV1_d")
        # shield lines stand one TM1.b from the routes; Metal5 reaches past the outer lines
        self.shield_space = k.rule("TM1_b")
        self.shield_overhang = SHIELD_OVERHANG

    def layout_plan(self):
        self.pieces = plan(self.capacitors, self.unit_width, self.unit_length, self.kit)
        (self.cell_width, self.cell_length, self.cols, self.rows, self.sides,
         self.assignment) = arrange(self.capacitors, self.pieces)

    def _device_sizes(self):
        return device_sizes(self.pieces, self.unit_width, self.unit_length)

    def load_devices(self, library):
        wanted = {size: devmod.cmim(*size) for size in self._device_sizes()}
        paths = devmod.ensure(wanted.values(), self.device_dir, self.kit)
        self.device_cells = {}
        self.top_plates = {}
        for size, device in wanted.items():
            cell = devmod.load_cell(device, paths[device], library)
            self.device_cells[size] = cell
            plates = [p for p in cell.polygons if (p.layer, p.datatype) == self.L["TopMetal1"]]
            if len(plates) != 1:
                raise CapArrayError(f"device {device.name} has {len(plates)} TopMetal1 plates, expected one")
            self.top_plates[size] = plates[0].bounding_box()

    def _tm1_box(self, size):
        """The top plate as drawn, widened to TM1.a where the PCell draws it narrower."""
        (x0, y0), (x1, y1) = self.top_plates[size]
        if x1 - x0 < self.tm1:
            x0, x1 = centred((x0 + x1) / 2, self.tm1)
        if y1 - y0 < self.tm1:
            y0, y1 = centred((y0 + y1) / 2, self.tm1)
        return ((x0, y0), (x1, y1))

    def draw(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.load_devices(library)
        self.geometry()
        top = gdstk.Cell(self.name)
        self.top = top
        self.units = []
        self.shield_pieces = []
        self.tv1_boxes = []

        grid_cols, grid_rows = self.cols + 2, self.rows + 2
        dummy = Piece("dummy", "dummy", self.unit_width, self.unit_length)
        for grow in range(grid_rows):
            for gcol in range(grid_cols):
                ring = gcol in (0, grid_cols - 1) or grow in (0, grid_rows - 1)
                if ring:
                    piece = ring_piece(gcol, grow, self.cols, self.rows, self.unit_width, self.unit_length)
                else:
                    piece = self.assignment.get((gcol - 1, grow - 1), dummy)
                x, y = self.cell_origin(gcol, grow, piece)
                size = (piece.width, piece.length)
                top.add(gdstk.Reference(self.device_cells[size], (x, y)))
                tm1 = self._tm1_box(size)
                tm1 = ((snap(tm1[0][0] + x), snap(tm1[0][1] + y)), (snap(tm1[1][0] + x), snap(tm1[1][1] + y)))
                if tm1 != ((x + self.top_plates[size][0][0], y + self.top_plates[size][0][1]),
                           (x + self.top_plates[size][1][0], y + self.top_plates[size][1][1])):
                    shapes.rect(top, tm1, self.L["TopMetal1"])
                cap = None if piece.kind == "dummy" else self.cap_by_name[piece.capacitor]
                record = {
                    "capacitor": piece.capacitor if cap else None,
                    "kind": piece.kind,
                    "ring": ring,
                    "col": gcol,
                    "row": grow,
                    "x": x,
                    "y": y,
                    "width": piece.width,
                    "length": piece.length,
                    "top": cap.top if cap else VSS,
                    "bottom": cap.bottom if cap else VSS,
                    "tm1": tm1,
                }
                self.units.append(record)

        self.draw_ring()
        self.draw_guard_ring()
        self.draw_channel_strips()
        self.draw_top_routes()
        self.draw_shields()
        self.draw_bottom_routes()
        self.draw_dummy_ties()
        self.place_shield_vias()
        library.add(top)

        # A device size that no place uses (the unit's own, where a single
        # capacitor is one enlarged unit) would stand as a second top cell.
        used = {cell.name for cell in top.dependencies(True)}
        for cell in [c for c in library.cells if c is not top and c.name not in used]:
            library.remove(cell)
        return library


def build(name, capacitors, unit_width, unit_length, out_dir="build", kit_name=kitmod.KIT_NAME,
          device_dir=None):
    """Writes GDS, SPICE and intent of one array; returns the intent as a dict."""
    kit = kitmod.load(kit_name)
    capacitors = [c if isinstance(c, Capacitor) else Capacitor(*c) for c in capacitors]
    validate(name, capacitors, unit_width, unit_length, kit)
    out_dir = Path(out_dir)
    drawer = _Drawer(name, capacitors, unit_width, unit_length, kit, device_dir or out_dir / "devices")
    drawer.layout_plan()
    library = drawer.draw()
    refuse_stray_centroids(drawer.units, kit.grid)
    circuit = schematic(name, capacitors, drawer.pieces)

    (x0, y0), (x1, y1) = drawer.top.bounding_box()
    intent = {
        "array": name,
        "generator": "misolt.layout.caparray",
        "unit_width": unit_width,
        "unit_length": unit_length,
        "cell_width": drawer.cell_width,
        "cell_length": drawer.cell_length,
        "cols": drawer.cols,
        "rows": drawer.rows,
        "top_nets": drawer.top_nets,
        "joined": drawer.joined,
        "bottom_nets": drawer.bottom_nets,
        "capacitors": [asdict(c) for c in capacitors],
        "units": [{k: v for k, v in u.items() if k != "tm1"} for u in drawer.units],
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 1),
        "mim_area_um2": round(sum(u["width"] * u["length"] for u in drawer.units), 3),
    }

    return shapes.write_cell(out_dir, name, library, circuit, intent)
