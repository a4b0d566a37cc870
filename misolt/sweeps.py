"""The primitive sweep that signoff/primitives.toml signs off, cell by cell."""

from misolt.layout.caparray import Capacitor as C

# name: (capacitors, unit width um, unit length um)
CAPARRAYS = {
    # two capacitors 1 : 1 at the smallest unit that MIM.a and MIM.f allow
    "caparray_min": ([C("A", 1, "TA", "BOT"), C("B", 1, "TB", "BOT")], 1.145, 1.145),
    # SBLP1's C1 and C9 against a unit (the BITAS paper, Table III)
    "caparray_ref": ([C("CU", 1, "TOP", "BU"), C("C1", 2.1299, "TOP", "B1"), C("C9", 8.869, "TOP", "B9")], 12.0, 12.0),
    "caparray_pair": ([C("A", 1, "TOP", "BA"), C("B", 1.0037, "TOP", "BB")], 12.0, 12.0),
    "caparray_rem": ([C("CU", 1, "TOP", "BU"), C("R98", 2.098, "TOP", "B98"), C("R100", 2.1, "TOP", "B100")], 12.0, 12.0),
    "caparray_large": ([C("A", 99, "TA", "BA"), C("B", 101.5, "TB", "BB")], 6.0, 6.0),
    "caparray_rect": ([C("A", 1, "TOP", "BA"), C("B", 3.5, "TOP", "BB"), C("C", 5.25, "TOP", "BC")], 8.0, 14.0),
}

REFERENCE = "caparray_ref"
