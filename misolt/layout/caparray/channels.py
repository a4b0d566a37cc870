"""The channels between the columns, and the grid's geometry in um.

channel_plan gives each channel its top nets. GridSteps is the part of the
array's drawer that places the columns with their channels, the rows and
the lanes inside each channel.
"""

from misolt.kit import snap, snap_up
from misolt.layout.caparray.units import CapArrayError, ring_depth


def channel_plan(cols, top_nets, sides=None):
    """The nets of every channel ({boundary: [net, ...]}) and the channel each column's net uses.

    With two top nets the first always goes left and the second right; with one,
    the left half of the columns goes left and the right half right. With three
    (sides from net_sides), every column's left net goes left, and its right net,
    the centre column's own, goes right. A channel left empty keeps the width of
    its mirror's, so the array stays symmetric.
    """
    connect = {}
    channels = {b: [] for b in range(cols + 1)}
    if len(top_nets) == 3:
        left, right, centre = sides
        if cols % 2 == 0:
            raise CapArrayError(f"three top nets need an odd count of columns, not {cols}")
        for col in range(cols):
            own = centre if col == cols // 2 else right
            connect[(col, left)] = col
            connect[(col, own)] = col + 1
        for b in range(cols + 1):
            if b >= 1:
                channels[b].append(centre if b - 1 == cols // 2 else right)
            if b <= cols - 1:
                channels[b].append(left)
    elif len(top_nets) == 2:
        for b in range(cols + 1):
            if b >= 1:
                channels[b].append(top_nets[1])
            if b <= cols - 1:
                channels[b].append(top_nets[0])
        for col in range(cols):
            connect[(col, top_nets[0])] = col
            connect[(col, top_nets[1])] = col + 1
    else:
        for col in range(cols):
            b = col if col < cols / 2 else col + 1
            channels[b] = [top_nets[0]]
            connect[(col, top_nets[0])] = b
    for b in range(cols + 1):
        mirror = cols - b
        if channels[b] == [] and channels[mirror]:
            channels[b] = [None] * len(channels[mirror])
    return channels, connect


class GridSteps:
    """Columns, rows and lanes of the drawer, from its plan, its devices' top plates and the kit's rules."""

    def geometry(self):
        ext = 0.0
        for size in self._device_sizes():
            (x0, y0), (x1, y1) = self._tm1_box(size)
            ext = max(ext, -x0, -y0, x1 - size[0], y1 - size[1])
        self.tm1_ext = snap_up(ext)
        self.gap_min = snap_up(max(2 * self.m5_enclosure + self.wide_space, self.tm1_space + 2 * self.tm1_ext))

        self.channels, self.connect = channel_plan(self.cols, self.top_nets, self.sides)
        channels = self.channels
        self.lane = self.tm1  # lane width and spacing inside a channel
        self.channel_width = {
            b: (snap(2 * self.tm1_ext + (4 * len(v) + 3) * self.lane) if v else self.gap_min)
            for b, v in channels.items()
        }

        # cell columns: ring column 0, active 1..cols, ring column cols+1
        # boundary b lies right of grid column b (ring column 0 is grid column 0)
        depth_x, depth_y = ring_depth(self.unit_width, self.unit_length)
        self.col_w = [depth_x] + [self.cell_width] * self.cols + [depth_x]
        self.row_h = [depth_y] + [self.cell_length] * self.rows + [depth_y]
        xs = [0.0]
        for b in range(self.cols + 1):
            xs.append(snap(xs[-1] + self.col_w[b] + self.channel_width[b]))
        self.column_x = xs
        self.row_pitch = snap(self.cell_length + self.gap_min)
        ys = [0.0]
        for r in range(self.rows + 1):
            ys.append(snap(ys[-1] + self.row_h[r] + self.gap_min))
        self.row_y = ys

    def lane_x(self, boundary, element):
        """Left edge of lane element (0-based) of the channel at boundary."""
        left_col = boundary  # the grid column left of this boundary (ring column 0 for boundary 0)
        start = self.column_x[left_col] + self.col_w[left_col] + self.tm1_ext
        return snap(start + element * self.lane)

    def route_element(self, boundary, net):
        nets = self.channels[boundary]
        return 3 + 4 * nets.index(net)

    def cell_origin(self, gcol, grow, piece):
        x = self.column_x[gcol] + (self.col_w[gcol] - piece.width) / 2
        y = self.row_y[grow] + (self.row_h[grow] - piece.length) / 2
        return snap(x), snap(y)

    def plate_box(self, unit):
        e = self.m5_enclosure
        return ((unit["x"] - e, unit["y"] - e), (unit["x"] + unit["width"] + e, unit["y"] + unit["length"] + e))
