"""Boxes on the grid and arrays of square vias, for every drawing step of an array."""

from misolt.kit import snap, snap_down, snap_up
from misolt.layout import shapes
from misolt.layout.caparray.units import CapArrayError


def centred(centre, width):
    """An interval of at least width about centre, on the grid."""
    width = snap_up(width)
    start = snap(centre - width / 2)
    return start, snap(start + width)


def via_boxes(box, size, space, enclosure):
    """Square vias of the given size filling box, enclosure kept on every side, centred."""
    (x0, y0), (x1, y1) = box
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure
    pitch = size + space
    nx = int((x1 - x0 + space) / pitch + 1e-9)
    ny = int((y1 - y0 + space) / pitch + 1e-9)
    if nx < 1 or ny < 1:
        return []
    sx = snap_down(x0 + (x1 - x0 - (nx * pitch - space)) / 2)
    sy = snap_down(y0 + (y1 - y0 - (ny * pitch - space)) / 2)
    boxes = []
    for i in range(nx):
        for j in range(ny):
            xa, ya = snap(sx + i * pitch), snap(sy + j * pitch)
            boxes.append(((xa, ya), (snap(xa + size), snap(ya + size))))
    return boxes


def via_array(cell, box, layer, size, space, enclosure):
    """Fills box with square vias of the given size, enclosure kept on every side."""
    boxes = via_boxes(box, size, space, enclosure)
    if not boxes:
        raise CapArrayError(f"no room for a via of layer {layer} in {box}")
    for via in boxes:
        shapes.rect(cell, via, layer)
    return boxes


def open_spans(span, gaps):
    """The parts of span left between gaps, in order."""
    pieces = []
    start, end = span
    for g0, g1 in sorted(gaps):
        if g1 <= start or g0 >= end:
            continue
        if g0 > start:
            pieces.append((start, g0))
        start = max(start, g1)
    if end > start:
        pieces.append((start, end))
    return pieces
