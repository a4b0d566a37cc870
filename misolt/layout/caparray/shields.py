"""Shielding of the top-plate nets: Metal5 VSS strips under the channels and TopMetal1 VSS lines.

ShieldSteps is the part of the array's drawer that runs a VSS line beside
every route and bus that RouteSteps drew, over Metal5 VSS. The TopVia1 rows
of the lines are placed last, clear of every other TopVia1.
"""

from misolt.kit import snap, snap_down
from misolt.layout import shapes
from misolt.layout.caparray.boxes import open_spans, via_boxes

# Metal5 VSS past the outer shield lines, in um
SHIELD_OVERHANG = 0.5


class ShieldSteps:
    """The shield steps of the drawer, after RouteSteps has drawn the routes and buses."""

    def draw_channel_strips(self):
        """Metal5 VSS strips under every channel, joined to the Metal5 ring at both ends."""
        e = self.m5_enclosure
        for boundary, nets in self.channels.items():
            if not nets:
                continue
            x0 = snap(self.column_x[boundary] + self.col_w[boundary] + e + self.wide_space)
            x1 = snap(self.column_x[boundary + 1] - e - self.wide_space)
            shapes.rect(self.top, ((x0, self.ring_inner[0][1]), (x1, self.ring_inner[1][1])), self.L["Metal5"])

        # A unit narrower than its cell leaves its stub over the empty part of the
        # cell, so the strip reaches in under the stub, one Mn.f gap from the plate.
        for unit in self.units:
            if unit["kind"] == "dummy":
                continue
            gcol = unit["col"]
            boundary = self.connect[(gcol - 1, unit["top"])]
            (px0, py0), (px1, py1) = self.plate_box(unit)
            if boundary == gcol - 1:
                x0 = snap(self.column_x[gcol] - e - self.wide_space)
                x1 = snap(px0 - self.wide_space)
            else:
                x0 = snap(px1 + self.wide_space)
                x1 = snap(self.column_x[gcol] + self.cell_width + e + self.wide_space)
            if x1 > x0:
                shapes.rect(self.top, ((x0, py0), (x1, py1)), self.L["Metal5"])

    def _shield_line(self, box, vertical):
        """One TopMetal1 VSS line over Metal5 VSS; its TopVia1 row is placed last, clear of every other via."""
        (x0, y0), (x1, y1) = box
        if min(x1 - x0, y1 - y0) < self.tm1 - 1e-9:
            return
        shapes.rect(self.top, box, self.L["TopMetal1"])
        self.shield_pieces.append((box, vertical))

    def place_shield_vias(self):
        """A TopVia1 row along every shield piece, in the stretches that no other TopVia1 is near."""
        size, space, inset = self.tv1, self.tv1_space, self.tv1_tm1
        for box, vertical in self.shield_pieces:
            (x0, y0), (x1, y1) = box
            along = (y0 + inset, y1 - inset) if vertical else (x0 + inset, x1 - inset)
            across = (x0 + inset, x1 - inset) if vertical else (y0 + inset, y1 - inset)
            if across[1] - across[0] < size - 1e-9:
                continue
            c0 = snap_down((across[0] + across[1] - size) / 2)
            blocked = []
            for (vx0, vy0), (vx1, vy1) in self.tv1_boxes:
                a0, a1, b0, b1 = (vy0, vy1, vx0, vx1) if vertical else (vx0, vx1, vy0, vy1)
                if b1 + space > c0 - 1e-9 and b0 - space < c0 + size + 1e-9:
                    blocked.append((a0 - space, a1 + space))
            for start, end in open_spans(along, blocked):
                if end - start < size - 1e-9:
                    continue
                free = ((start, c0), (end, c0 + size)) if not vertical else ((c0, start), (c0 + size, end))
                for via in via_boxes(free, size, space, 0.0):
                    (vx0, vy0), (vx1, vy1) = via
                    # keep the across position exact
                    if vertical:
                        via = ((c0, vy0), (snap(c0 + size), vy1))
                    else:
                        via = ((vx0, c0), (vx1, snap(c0 + size)))
                    shapes.rect(self.top, via, self.L["TopVia1"])
                    self.tv1_boxes.append(via)

    def draw_shields(self):
        """TopMetal1 VSS lines beside every top-plate route and bus, broken where a stub or route crosses."""
        s, w = self.shield_space, self.lane
        (rl, rb), (rr, rt) = self.ring_outer
        flank_top = (snap(rt - w), rt)
        flank_bottom = (rb, snap(rb + w))
        two_buses = any(not bus["upward"] for bus in self.buses)

        # channel lines, from flank line to flank line (or into the bottom ring band)
        for boundary, nets in self.channels.items():
            if not any(nets):
                continue
            for k in range(len(nets) + 1):
                element = 1 + 4 * k
                x0 = self.lane_x(boundary, element)
                gaps = []
                for stub_boundary, net, y0, y1, from_left in self.stubs:
                    if stub_boundary != boundary:
                        continue
                    route = self.route_element(boundary, net)
                    if (from_left and element < route) or (not from_left and element > route):
                        gaps.append((snap(y0 - s), snap(y1 + s)))
                bottom = flank_bottom[0] if two_buses else snap(rb + 0.5)
                for y0, y1 in open_spans((bottom, flank_top[1]), gaps):
                    self._shield_line(((x0, y0), (snap(x0 + w), y1)), vertical=True)

        # bus lines: the flank line over the ring band, broken where routes cross it,
        # the outer line, and an end cap at each end that is no port
        for upward, inner, crossing in ((True, flank_top, self.rising), (False, flank_bottom, self.falling)):
            buses = [bus for bus in self.buses if bus["upward"] == upward]
            if not buses:
                continue
            reach = [self._bus_reach(bus) for bus in buses]
            span = (min(r[0] for r in reach), max(r[1] for r in reach))
            gaps = [(snap(x - s), snap(x + w + s)) for x in crossing]
            for x0, x1 in open_spans(span, gaps):
                self._shield_line(((x0, inner[0]), (x1, inner[1])), vertical=False)
            for bus, (x0, x1) in zip(buses, reach):
                (bx0, by0), (bx1, by1) = bus["box"]
                outer = (snap(by1 + s), snap(by1 + s + w)) if upward else (snap(by0 - s - w), snap(by0 - s))
                self._shield_line(((x0, outer[0]), (x1, outer[1])), vertical=False)
                cap_y = (min(inner[0], outer[0]), max(inner[1], outer[1]))
                if bus["port"] != "left":
                    self._shield_line(((x0, cap_y[0]), (snap(x0 + w), cap_y[1])), vertical=True)
                if bus["port"] != "right":
                    self._shield_line(((snap(x1 - w), cap_y[0]), (x1, cap_y[1])), vertical=True)

            # Metal5 VSS under the buses, their lines and their ports, joined to the ring
            overhang = self.shield_overhang
            x0, x1 = snap(span[0] - (overhang if buses[0]["port"] != "left" else 0)), span[1]
            outer_edge = snap(rt + s + self.bus_height + s + w) if upward else snap(rb - s - self.bus_height - s - w)
            if upward:
                m5 = ((x0, snap(rt - w - overhang)), (x1, snap(outer_edge + overhang)))
            else:
                m5 = ((x0, snap(outer_edge - overhang)), (x1, snap(rb + w + overhang)))
            shapes.rect(self.top, m5, self.L["Metal5"])

    def _bus_reach(self, bus):
        """x span of a bus with its end caps: a cap one space and one line past each end that is no port."""
        s, w = self.shield_space, self.lane
        (bx0, _), (bx1, _) = bus["box"]
        x0 = bx0 if bus["port"] == "left" else snap(bx0 - s - w)
        x1 = bx1 if bus["port"] == "right" else snap(bx1 + s + w)
        return x0, x1
