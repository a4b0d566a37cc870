"""The primitive sweep that signoff/primitives.toml signs off, cell by cell."""

from functools import lru_cache

from misolt.layout.caparray import Capacitor as C

# name: (capacitors, unit width um, unit length um)
CAPARRAYS = {
    # two capacitors 1 : 1 at the smallest unit whose row leaves room for one
    # bottom-plate track clear of the stubs, found by a search of the generator
    "caparray_min": ([C("A", 1, "TA", "BOT"), C("B", 1, "TB", "BOT")], 1.715, 1.715),
    # SBLP1's C1 and C9 against a unit (the BITAS paper, Table III)
    "caparray_ref": ([C("CU", 1, "TOP", "BU"), C("C1", 2.1299, "TOP", "B1"), C("C9", 8.869, "TOP", "B9")], 12.0, 12.0),
    "caparray_pair": ([C("A", 1, "TOP", "BA"), C("B", 1.0037, "TOP", "BB")], 12.0, 12.0),
    "caparray_rem": ([C("CU", 1, "TOP", "BU"), C("R98", 2.098, "TOP", "B98"), C("R100", 2.1, "TOP", "B100")], 12.0, 12.0),
    "caparray_large": ([C("A", 99, "TA", "BA"), C("B", 101.5, "TB", "BB")], 6.0, 6.0),
    # three capacitors on one top net at the smallest unit that leaves their
    # bottom-plate tracks clear of the stubs, where fixed wiring weighs most
    "caparray_small": ([C("U", 1, "TOP", "BU"), C("K", 12, "TOP", "BK"), C("F", 6.3966, "TOP", "BF")], 3.0, 3.0),
    "caparray_rect": ([C("A", 1, "TOP", "BA"), C("B", 3.5, "TOP", "BB"), C("C", 5.25, "TOP", "BC")], 8.0, 14.0),
}

REFERENCE = "caparray_ref"

# name: (NMOS width um, PMOS width um, length um, fingers); widths are totals over the fingers
TGATES = {
    "tgate_min": (0.3, 0.3, 0.45, 1),
    "tgate_min_l1": (0.3, 0.3, 1.0, 1),
    "tgate_w2_f2": (2.0, 5.0, 0.45, 2),
    "tgate_w6_f3": (6.0, 6.0, 1.0, 3),
    "tgate_w20_f1": (20.0, 20.0, 0.45, 1),
    "tgate_w20_f4": (20.0, 20.0, 1.0, 4),
    # the switch bench's gate: 4 um and 10 um at 0.45 um in two fingers
    "tgate_ref": (4.0, 10.0, 0.45, 2),
}

TGATE_REFERENCE = "tgate_ref"

# name: (inner width um, inner height um, kind, ring width um or None for the kind's minimum)
GUARDRINGS = {
    "guardring_p_small": (2.0, 2.0, "p", None),
    "guardring_p_large": (40.0, 40.0, "p", 1.0),
    "guardring_n_small": (3.0, 3.0, "n", None),
    "guardring_n_large": (40.0, 40.0, "n", 2.0),
    "guardring_p_oblong": (60.0, 3.0, "p", 0.5),
}


@lru_cache(maxsize=None)
def filter_arrays():
    """The five arrays of the filter's capacitor table, one a cell per integrator, by cell name."""
    from misolt.filter import captable
    table = captable.design()
    return {FILTER_CELLS[name]: (capacitors, *table.unit_um)
            for name, capacitors in captable.arrays(table).items()}


# the filter's arrays by integrator
FILTER_CELLS = {"V1'": "caps_v1", "I2": "caps_i2", "V3": "caps_v3", "I4": "caps_i4", "V5'": "caps_v5"}


def all_arrays():
    """The primitive sweep's arrays and the filter's, by cell name."""
    return {**CAPARRAYS, **filter_arrays()}

# name: (device, finger width um, length um, fingers a side, pattern)
DIFFPAIRS = {
    "diffpair_n_min": ("nmos", 0.3, 0.45, 2, "abba"),
    "diffpair_p_min": ("pmos", 0.3, 0.45, 2, "cross"),
    "diffpair_n_cross": ("nmos", 2.0, 1.0, 4, "cross"),
    "diffpair_p_abba": ("pmos", 3.0, 0.5, 4, "abba"),
    # the OTA's input pair: 40 um a side at 1 um in 8 fingers
    "diffpair_ref": ("nmos", 5.0, 1.0, 8, "abba"),
}

DIFFPAIR_REFERENCE = "diffpair_ref"

# name: (device, width um, length um, fingers, cascode width um, cascode length um, cascode fingers, (n, m));
# widths are per unit, totals over the unit's fingers
MIRRORS = {
    "mirror_n_1to1": ("nmos", 4.0, 1.0, 2, 4.0, 1.0, 2, (1, 1)),
    "mirror_n_1to4": ("nmos", 2.0, 0.5, 1, 2.0, 0.5, 1, (1, 4)),
    "mirror_p_4to1": ("pmos", 4.0, 1.0, 2, 4.0, 0.5, 2, (4, 1)),
    "mirror_p_2to3_l2": ("pmos", 3.0, 2.0, 1, 3.0, 2.0, 1, (2, 3)),
    # the OTA's load: 10 um at 1 um a unit, mirror and cascode, for about 30 uA
    "mirror_ref": ("nmos", 10.0, 1.0, 2, 10.0, 1.0, 2, (1, 1)),
}

MIRROR_REFERENCE = "mirror_ref"

# the OTA cells of misolt.layout.ota, drawn at the sizes of misolt.blocks.ota_folded
OTA_CELLS = ("ota_bias", "ota_min", "ota_v1", "ota_i2", "ota_v3", "ota_i4", "ota_v5", "ota_large")
