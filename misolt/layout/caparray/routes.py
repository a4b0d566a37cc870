"""Top-plate routes and buses, and bottom-plate tracks and collectors.

RouteSteps is the part of the array's drawer that joins the plates to the
ports. It records the stubs, buses and route positions that the shield step
runs its lines beside.
"""

import gdstk

from misolt.kit import snap, snap_down, snap_up
from misolt.layout import shapes
from misolt.layout.caparray.boxes import open_spans, via_array
from misolt.layout.caparray.units import VSS, CapArrayError

# buses and bottom-net collectors, in um
BUS_HEIGHT = 2.0
COLLECTOR_OFFSET = 2.0
COLLECTOR_WIDTH = 1.0
COLLECTOR_SPACE = 0.6


class RouteSteps:
    """The routing steps of the drawer, on the grid that GridSteps has placed."""

    def draw_top_routes(self):
        lane = self.lane
        self.stubs = []  # (boundary, net, y0, y1, from_left)
        for unit in self.units:
            if unit["kind"] == "dummy":
                continue
            acol = unit["col"] - 1
            boundary = self.connect[(acol, unit["top"])]
            element = self.route_element(boundary, unit["top"])
            route_x0 = self.lane_x(boundary, element)
            (tx0, ty0), (tx1, ty1) = unit["tm1"]
            # The stub runs along the top of the plate, so that no bottom-plate track
            # lies under the gap it crosses between the plate and the strip.
            y1 = snap(ty1)
            y0 = snap(y1 - lane)
            from_left = boundary != acol
            if not from_left:
                shapes.rect(self.top, ((route_x0, y0), (snap((tx0 + tx1) / 2), y1)), self.L["TopMetal1"])
            else:
                shapes.rect(self.top, ((snap((tx0 + tx1) / 2), y0), (route_x0 + lane, y1)), self.L["TopMetal1"])
            self.stubs.append((boundary, unit["top"], y0, y1, from_left))

        # The first top net leaves at the top edge, the second at the bottom. Each bus
        # runs between two VSS lines over Metal5 VSS to its port at the right edge.
        # With three nets the left net's bus at the top is split around the centre
        # net's single route, which rises between the halves to the top edge.
        self.bus_height = bus_height = BUS_HEIGHT
        s, w = self.shield_space, lane
        self.port_x = snap(self.ring_outer[1][0] + s + lane)
        bottoms = len(self.bottom_nets)
        self.left_edge = snap(self.ring_outer[0][0] - COLLECTOR_OFFSET - bottoms * COLLECTOR_WIDTH
                              - (bottoms - 1) * COLLECTOR_SPACE)
        left_net, right_net, centre_net = self.sides
        if len(self.top_nets) == 1:
            upward_nets = {self.top_nets[0]}
        elif len(self.top_nets) == 2:
            upward_nets = {self.top_nets[0]}
        else:
            upward_nets = {left_net, centre_net}
        self.buses = []
        self.rising = []    # x of every route that leaves through the top ring band
        self.falling = []   # and through the bottom one
        self.joined = []
        by_top = snap(self.ring_outer[1][1] + s)
        by_bottom = snap(self.ring_outer[0][1] - s - bus_height)
        self.top_edge = snap(by_top + bus_height + s + w + self.shield_overhang)
        for net in self.top_nets:
            upward = net in upward_nets
            spans = {}
            for boundary, stub_net, y0, y1, _ in self.stubs:
                if stub_net == net:
                    low, high = spans.get(boundary, (y0, y1))
                    spans[boundary] = (min(low, y0), max(high, y1))
            by0 = by_top if upward else by_bottom
            by1 = snap(by0 + bus_height)
            xs = []
            for boundary, (low, high) in sorted(spans.items()):
                x0 = self.lane_x(boundary, self.route_element(boundary, net))
                if net == centre_net:
                    y0, y1 = low, self.top_edge
                else:
                    y0, y1 = (low, by1) if upward else (by0, high)
                shapes.rect(self.top, ((x0, y0), (x0 + lane, y1)), self.L["TopMetal1"])
                xs.append(x0)
                (self.rising if upward else self.falling).append(x0)
            if net == centre_net:
                self.centre_x = xs[0]
                self.top.add(gdstk.Label(net, (snap(xs[0] + lane / 2), snap(self.top_edge - lane / 2)),
                                         layer=self.T["TopMetal1"][0], texttype=self.T["TopMetal1"][1]))
                continue
            if net == left_net and centre_net is not None:
                xc = self.centre_x_of(centre_net)
                halves = [((self.left_edge, snap(xc - 2 * s - w)), [x for x in xs if x < xc], "left"),
                          ((snap(xc + 2 * w + 2 * s), self.port_x), [x for x in xs if x > xc], "right")]
                self.joined.append(net)
            else:
                halves = [((min(xs), self.port_x), xs, "right")]
            for (x0, x1), joining, port in halves:
                bus = ((x0, by0), (x1, by1))
                shapes.rect(self.top, bus, self.L["TopMetal1"])
                self.buses.append({"net": net, "box": bus, "upward": upward, "port": port})
                label_x = snap(x1 - lane / 2) if port == "right" else snap(x0 + lane / 2)
                self.top.add(gdstk.Label(net, (label_x, snap(by0 + bus_height / 2)),
                                         layer=self.T["TopMetal1"][0], texttype=self.T["TopMetal1"][1]))

    def centre_x_of(self, net):
        """Left edge of the single route of the centre net, in the channel right of the centre column."""
        boundary = self.cols // 2 + 1
        return self.lane_x(boundary, self.route_element(boundary, net))

    def draw_bottom_routes(self):
        # tracks: one Metal4 track per bottom net present in the row, VSS for inner dummies
        order = self.bottom_nets + ([VSS] if VSS not in self.bottom_nets else [])
        self.tracks = {}
        rows = {}
        for unit in self.units:
            if unit["ring"]:
                continue
            rows.setdefault(unit["row"], set()).add(unit["bottom"])
        e = self.m5_enclosure
        track_space = 0.3
        for grow, nets in rows.items():
            nets = [n for n in order if n in nets]
            ylo = self.row_y[grow] + (self.cell_length - self.unit_length) / 2 - e + self.via_enc
            yhi = self.row_y[grow] + (self.cell_length + self.unit_length) / 2 + e - self.via_enc
            row_top = self.row_y[grow] + self.cell_length
            # The tracks keep clear of the stubs' band, so that the gap each stub crosses
            # between its plate and the strip has no bottom-plate track under it; a
            # track there would add wiring that does not scale with its net's units.
            half_gap = (self.row_pitch - self.cell_length) / 2
            stubs = [(y0, y1) for _, _, y0, y1, _ in self.stubs
                     if y1 > self.row_y[grow] - half_gap and y0 < row_top + half_gap]
            free = open_spans((ylo, yhi), [(y0 - track_space, y1 + track_space) for y0, y1 in stubs])
            least = self.via + 2 * self.via_enc
            room = [int((end - start + track_space) / (least + track_space) + 1e-9) for start, end in free]
            if sum(room) < len(nets):
                raise CapArrayError(
                    f"array {self.name}: row {grow} needs {len(nets)} bottom-plate tracks clear of the top-plate "
                    f"stubs and has room for {sum(room)} at a unit length of {self.unit_length} um; give fewer "
                    f"bottom nets a row or a unit of at least "
                    f"{snap_up(self.unit_length + (len(nets) - sum(room)) * (least + track_space))} um")
            left = list(nets)
            for (start, end), count in zip(free, room):
                here, left = left[:count], left[count:]
                if not here:
                    continue
                width = snap_down(min(1.5, (end - start - (len(here) - 1) * track_space) / len(here)))
                used = len(here) * width + (len(here) - 1) * track_space
                y = snap_down(start + (end - start - used) / 2)
                for net in here:
                    self.tracks[(grow, net)] = (y, snap(y + width))
                    y = snap(y + width + track_space)

        # collectors on Metal3 left of the rings, one per signal net
        signal_nets = [n for n in order if n != VSS and any(k[1] == n for k in self.tracks)]
        collector_width, collector_space = COLLECTOR_WIDTH, COLLECTOR_SPACE
        x = snap(self.ring_outer[0][0] - COLLECTOR_OFFSET)
        self.collectors = {}
        for net in signal_nets:
            x0 = snap(x - collector_width)
            self.collectors[net] = x0
            x = snap(x0 - collector_space)
        right = snap(self.column_x[-2] + self.cell_width + e)

        for (grow, net), (y0, y1) in self.tracks.items():
            if net == VSS:
                x0 = snap(self.ring_outer[0][0] + 0.3)
                shapes.rect(self.top, ((x0, y0), (right, y1)), self.L["Metal4"])
                via_array(self.top, ((x0, y0), (snap(self.ring_inner[0][0] - 0.3), y1)),
                           self.L["Via4"], self.via, self.via_space, self.via_enc)
                continue
            x0 = self.collectors[net]
            shapes.rect(self.top, ((x0, y0), (right, y1)), self.L["Metal4"])
            via_array(self.top, ((x0, y0), (x0 + collector_width, y1)),
                       self.L["Via3"], self.via, self.via_space, self.via_enc)

        for net, x0 in self.collectors.items():
            spans = [v for k, v in self.tracks.items() if k[1] == net]
            y0, y1 = min(s[0] for s in spans), max(s[1] for s in spans)
            shapes.rect(self.top, ((x0, y0), (x0 + collector_width, y1)), self.L["Metal3"])
            self.top.add(gdstk.Label(net, (snap(x0 + collector_width / 2), snap((y0 + y1) / 2)),
                                     layer=self.T["Metal3"][0], texttype=self.T["Metal3"][1]))

        # each active unit's plate drops onto its track
        for unit in self.units:
            if unit["ring"]:
                continue
            y0, y1 = self.tracks[(unit["row"], unit["bottom"])]
            (px0, _), (px1, _) = self.plate_box(unit)
            via_array(self.top, ((px0, y0), (px1, y1)), self.L["Via4"], self.via, self.via_space, self.via_enc)
