"""p+ substrate tap rings (Activ, pSD, Cont, Metal1) around a box."""

import gdstk

from misolt.kit import snap


def ring(cell, outer, inner, layer):
    """Draws outer minus inner on one layer."""
    for polygon in gdstk.boolean(gdstk.rectangle(*outer), gdstk.rectangle(*inner), "not",
                                 layer=layer[0], datatype=layer[1]):
        cell.add(polygon)


def _grow(box, amount):
    (x0, y0), (x1, y1) = box
    return ((snap(x0 - amount), snap(y0 - amount)), (snap(x1 + amount), snap(y1 + amount)))


def ptap_ring(cell, outer, inner, kit):
    """Draws a closed p+ tap ring whose Activ fills outer minus inner, with one row of contacts."""
    layer = kit.layer
    ring(cell, outer, inner, layer("Activ"))
    ring(cell, outer, inner, layer("Metal1"))
    psd = kit.rule("pSD_c")
    ring(cell, _grow(outer, psd), _grow(inner, -psd), layer("pSD"))

    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b1")
    pitch = size + space
    width = inner[0][0] - outer[0][0]
    offset = (width - size) / 2
    end_margin = 0.2
    sides = (
        ((inner[0][0], outer[0][1]), (inner[1][0], inner[0][1]), True),
        ((inner[0][0], inner[1][1]), (inner[1][0], outer[1][1]), True),
        ((outer[0][0], inner[0][1]), (inner[0][0], inner[1][1]), False),
        ((inner[1][0], inner[0][1]), (outer[1][0], inner[1][1]), False),
    )
    for (x0, y0), (x1, y1), horizontal in sides:
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 2 * end_margin + space) / pitch)
        start = (length - (count * pitch - space)) / 2
        for i in range(count):
            if horizontal:
                xa, ya = snap(x0 + start + i * pitch), snap(y0 + offset)
            else:
                xa, ya = snap(x0 + offset), snap(y0 + start + i * pitch)
            cell.add(gdstk.rectangle((xa, ya), (snap(xa + size), snap(ya + size)),
                                     layer=layer("Cont")[0], datatype=layer("Cont")[1]))
