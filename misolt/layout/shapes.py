"""Boxes, rectangles, rings and the written views that every layout primitive shares."""

import json
import math
from pathlib import Path

import gdstk

from misolt.kit import snap


class DrawError(ValueError):
    pass


def is_real(value):
    """An int or a float, not a bool; infinities and NaN included."""
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_number(value):
    """A finite int or float, not a bool: what a primitive's size parameter must be."""
    return is_real(value) and math.isfinite(value)


def bbox(polygons):
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return ((min(xs), min(ys)), (max(xs), max(ys)))


def shift(box, dx, dy):
    (x0, y0), (x1, y1) = box
    return ((snap(x0 + dx), snap(y0 + dy)), (snap(x1 + dx), snap(y1 + dy)))


def union(*boxes):
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


def grow(box, amount):
    (x0, y0), (x1, y1) = box
    return ((snap(x0 - amount), snap(y0 - amount)), (snap(x1 + amount), snap(y1 + amount)))


def rect(cell, box, layer):
    """A rectangle on the grid; an empty one is a generator fault."""
    (x0, y0), (x1, y1) = box
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    if x1 <= x0 or y1 <= y0:
        raise DrawError(f"empty rectangle {box} on layer {layer}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def ring(cell, outer, inner, layer):
    """Draws outer minus inner on one layer."""
    for polygon in gdstk.boolean(gdstk.rectangle(*outer), gdstk.rectangle(*inner), "not",
                                 layer=layer[0], datatype=layer[1]):
        cell.add(polygon)


def write_cell(out_dir, name, library, circuit, intent):
    """GDS, SPICE and intent of one cell into out_dir/gds, spice and intent."""
    out_dir = Path(out_dir)
    for sub in ("gds", "spice", "intent"):
        (out_dir / sub).mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_dir / "gds" / f"{name}.gds"))
    (out_dir / "spice" / f"{name}.spice").write_text(circuit.spice())
    (out_dir / "intent" / f"{name}.json").write_text(json.dumps(intent, indent=1) + "\n")
    return intent
