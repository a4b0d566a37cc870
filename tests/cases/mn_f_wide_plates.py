"""Two Metal5 plates 13.2 um wide side by side: the minimal case of rule Mn.f.

Rule Mn.f asks 0.6 um between Metal5 wider than 10 um over a parallel run of
more than 10 um. The kit's DRC deck, as sign-off runs it, reports nothing for
these plates 0.3 um apart; KNOWN_ISSUES.md lists the place as
mn_f_case_drc:drc:mn_f_case/M5.f.
"""

import gdstk

PLATE = 13.2
METAL5 = (67, 0)


def write(path, gap=0.3, offset=0.0, width=PLATE):
    """Writes the case to path: the second plate gap um to the right, shifted up by offset."""
    cell = gdstk.Cell("mn_f_case")
    cell.add(gdstk.rectangle((0, 0), (width, PLATE), layer=METAL5[0], datatype=METAL5[1]))
    cell.add(gdstk.rectangle((width + gap, offset), (2 * width + gap, PLATE + offset),
                             layer=METAL5[0], datatype=METAL5[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path
