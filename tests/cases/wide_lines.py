"""A wide line and a narrow line side by side on one metal: the cases of rules M1.e, M1.f, Mn.e and Mn.f.

Each of these rules asks a larger space beside a line wider than a width,
over a parallel run of more than a length. write() draws one wide line of a
given width and a narrow line beside it at a given gap, the two overlapping
over a given run, in one of four senses (the wide line on the left, right,
below or above). The second line's width can be set too, so that both lines
are wide, as the OTA cells' bars were at commit dd0bb78.
"""

import gdstk

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
NARROW = 0.2
LENGTH = 20.0


def lines(gap, width, run, narrow=NARROW, length=LENGTH):
    """[(x0, y0, x1, y1)] of the wide line, then the narrow line, as vertical lines, the wide one on the left."""
    wide = (0.0, 0.0, width, length)
    x = width + gap
    narrow_line = (x, length - run, x + narrow, 2 * length - run)
    return [wide, narrow_line]


def turned(box, sense):
    """box in the given sense: "left" as drawn, "right" mirrored in x, "below" and "above" turned by 90 degrees."""
    x0, y0, x1, y1 = box
    if sense == "left":
        return box
    if sense == "right":
        return (-x1, y0, -x0, y1)
    if sense == "below":
        return (y0, x0, y1, x1)
    if sense == "above":
        return (y0, -x1, y1, -x0)
    raise ValueError(f"unknown sense {sense}")


def write(path, layer="Metal3", gap=0.21, width=1.0, run=5.0, sense="left", extra=(), top="wide_lines_case",
          narrow=NARROW):
    """Writes the case to path; extra adds boxes (x0, y0, x1, y1) on the same layer, turned the same way."""
    number, datatype = LAYERS[layer]
    cell = gdstk.Cell(top)
    for box in lines(gap, width, run, narrow=narrow) + list(extra):
        x0, y0, x1, y1 = turned(box, sense)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path
