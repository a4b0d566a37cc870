"""The Metal5 VSS ring, the p+ guard ring under it, and the ties of the dummies' top plates to VSS."""

import gdstk

from misolt.kit import snap
from misolt.layout import guardring, shapes
from misolt.layout.caparray.boxes import centred, via_array
from misolt.layout.caparray.units import VSS

# Metal5 ring, in um
RING_WIDTH = 3.0


class RingSteps:
    """The ring steps of the drawer, on the grid that GridSteps has placed."""

    def draw_ring(self):
        e = self.m5_enclosure
        left = self.column_x[0] - e
        right = self.column_x[-1] + self.col_w[-1] + e
        bottom = self.row_y[0] - e
        top = self.row_y[-1] + self.row_h[-1] + e
        self.ring_inner = ((left, bottom), (right, top))
        width = self.ring_width = RING_WIDTH
        self.ring_outer = ((snap(left - width), snap(bottom - width)), (snap(right + width), snap(top + width)))
        shapes.ring(self.top, self.ring_outer, self.ring_inner, self.L["Metal5"])

        # ring dummies' plates reach the ring
        for unit in self.units:
            if not unit["ring"]:
                continue
            (x0, y0), (x1, y1) = self.plate_box(unit)
            if unit["col"] == 0:
                x0 = left
            if unit["col"] == self.cols + 1:
                x1 = right
            if unit["row"] == 0:
                y0 = bottom
            if unit["row"] == self.rows + 1:
                y1 = top
            shapes.rect(self.top, ((x0, y0), (x1, y1)), self.L["Metal5"])

        self.top.add(gdstk.Label(VSS, (snap((self.ring_outer[0][0] + left) / 2), snap((bottom + top) / 2)),
                                 layer=self.T["Metal5"][0], texttype=self.T["Metal5"][1]))

    def draw_guard_ring(self):
        """A p+ guard ring under the Metal5 ring, tied to it by via stacks at the corners."""
        (left, bottom), (right, top) = self.ring_inner
        active_width = 1.0
        mid = self.ring_width / 2
        outer = ((snap(left - mid - active_width / 2), snap(bottom - mid - active_width / 2)),
                 (snap(right + mid + active_width / 2), snap(top + mid + active_width / 2)))
        inner = ((snap(left - mid + active_width / 2), snap(bottom - mid + active_width / 2)),
                 (snap(right + mid - active_width / 2), snap(top + mid - active_width / 2)))
        guardring.ptap_ring(self.top, outer, inner, self.kit)
        corners = [(outer[0][0], outer[0][1]), (inner[1][0], outer[0][1]),
                   (outer[0][0], inner[1][1]), (inner[1][0], inner[1][1])]
        for cx, cy in corners:
            box = ((snap(cx), snap(cy)), (snap(cx + active_width), snap(cy + active_width)))
            for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", None)):
                via_array(self.top, box, self.L[via], self.via, self.via_space, self.via_enc)
                if metal:
                    shapes.rect(self.top, box, self.L[metal])

    def _tv1_tie(self, tm1_box, m5_box):
        """TopMetal1 over Metal5 with a TopVia1 array; both boxes already drawn or drawn here."""
        shapes.rect(self.top, tm1_box, self.L["TopMetal1"])
        shapes.rect(self.top, m5_box, self.L["Metal5"])
        (x0, y0), (x1, y1) = tm1_box
        (mx0, my0), (mx1, my1) = m5_box
        inner = ((max(x0 + self.tv1_tm1, mx0 + self.tv1_m5), max(y0 + self.tv1_tm1, my0 + self.tv1_m5)),
                 (min(x1 - self.tv1_tm1, mx1 - self.tv1_m5), min(y1 - self.tv1_tm1, my1 - self.tv1_m5)))
        self.tv1_boxes += via_array(self.top, inner, self.L["TopVia1"], self.tv1, self.tv1_space, 0.0)

    def draw_dummy_ties(self):
        """Top plates of the dummies to VSS through TopVia1 onto Metal5 outside the MIM."""
        (rl, rb), (rr, rt) = self.ring_outer
        (il, ib), (ir, it) = self.ring_inner
        w = self.tm1
        for unit in self.units:
            if unit["kind"] != "dummy":
                continue
            (tx0, ty0), (tx1, ty1) = unit["tm1"]
            cx = snap((tx0 + tx1) / 2)
            hx0, hx1 = centred((tx0 + tx1) / 2, w)
            hy0, hy1 = centred((ty0 + ty1) / 2, w)
            margin = 0.5
            if unit["row"] == self.rows + 1:
                self._tv1_tie(((hx0, ty0), (hx1, snap(rt - margin))), ((hx0, snap(it + margin)), (hx1, rt)))
            elif unit["row"] == 0:
                self._tv1_tie(((hx0, snap(rb + margin)), (hx1, ty1)), ((hx0, rb), (hx1, snap(ib - margin))))
            elif unit["col"] == 0:
                self._tv1_tie(((snap(rl + margin), hy0), (tx1, hy1)), ((rl, hy0), (snap(il - margin), hy1)))
            elif unit["col"] == self.cols + 1:
                self._tv1_tie(((tx0, hy0), (snap(rr - margin), hy1)), ((snap(ir + margin), hy0), (rr, hy1)))
            else:
                # an inner dummy ties in its own channel, on the lanes next to it
                acol = unit["col"] - 1
                boundary = acol if acol < self.cols / 2 or len(self.top_nets) == 2 else acol + 1
                if boundary == acol:
                    lane_edge = self.lane_x(boundary, len(self.channels[boundary]) * 4 + 1)
                    plate_edge = unit["x"] - self.m5_enclosure
                    self._tv1_tie(((lane_edge, hy0), (cx, hy1)), ((lane_edge, hy0), (plate_edge, hy1)))
                else:
                    lane_edge = self.lane_x(boundary, 2)
                    plate_edge = unit["x"] + unit["width"] + self.m5_enclosure
                    self._tv1_tie(((cx, hy0), (lane_edge, hy1)), ((plate_edge, hy0), (lane_edge, hy1)))
