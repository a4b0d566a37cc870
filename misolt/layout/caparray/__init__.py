"""Ratioed cap_cmim arrays in common centroid, with a dummy ring and a guard ring.

Each capacitor is split into whole units and at most one trimmed unit. The
units are placed on a grid, point-symmetric about the array centre, singles
and trimmed units nearest the centre. Singles exchange places where they
would pull a centroid more than half a pitch out, and an array that still
breaks the placement rules is refused. One ring of dummy units with both
plates on VSS surrounds them, a Metal5 VSS ring holds the dummies' plates,
and a p+ guard ring runs under it. Top plates are joined on TopMetal1 through
vertical routes in the channels between columns, and bottom plates drop
through Via4 to Metal4 tracks under each row, which Metal3 collectors join at
the left edge.
"""

from misolt.layout.caparray.units import (
    MAX_TOP_NETS, RING_DEPTH, SNAP_TOLERANCE, VSS, CapArrayError, Capacitor, Piece, device_sizes, drawn_ratio,
    needed_devices, plan, plan_capacitor, ring_depth, ring_piece, scaled_unit, split_ratio, trimmed_width,
    unit_capacitance_ff, validate)
from misolt.layout.caparray.placement import (
    GRID_TRIES, HALF_PITCH, OFFSET_TOLERANCE, allowed_columns, arrange, balance_singles, centroid_offsets,
    choose_grid, grid_for, hold_singles_at_centre, net_sides, place, refuse_stray_centroids, symmetric_slots,
    three_net_grid)
from misolt.layout.caparray.channels import channel_plan
from misolt.layout.caparray.ring import RING_WIDTH
from misolt.layout.caparray.routes import BUS_HEIGHT, COLLECTOR_OFFSET, COLLECTOR_SPACE, COLLECTOR_WIDTH
from misolt.layout.caparray.shields import SHIELD_OVERHANG
from misolt.layout.caparray.netlist import schematic
from misolt.layout.caparray.drawer import build, footprint

__all__ = [
    "MAX_TOP_NETS", "RING_DEPTH", "SNAP_TOLERANCE", "VSS", "CapArrayError", "Capacitor", "Piece", "device_sizes",
    "drawn_ratio", "needed_devices", "plan", "plan_capacitor", "ring_depth", "ring_piece", "scaled_unit",
    "split_ratio", "trimmed_width", "unit_capacitance_ff", "validate",
    "GRID_TRIES", "HALF_PITCH", "OFFSET_TOLERANCE", "allowed_columns", "arrange", "balance_singles",
    "centroid_offsets", "choose_grid", "grid_for", "hold_singles_at_centre", "net_sides", "place",
    "refuse_stray_centroids", "symmetric_slots", "three_net_grid",
    "channel_plan", "RING_WIDTH", "BUS_HEIGHT", "COLLECTOR_OFFSET", "COLLECTOR_SPACE", "COLLECTOR_WIDTH",
    "SHIELD_OVERHANG", "schematic", "build", "footprint",
]
