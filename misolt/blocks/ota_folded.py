"""The filter's two-stage OTA and its shared bias cell, written as SPICE subcircuits.

Stage 1 is an NMOS pair with cascodes into PMOS loads: a diode on the inverting
side, and on the output side a mirror of it in parallel with a diode, which
sets stage 1's gain low and its output pole high. Stage 2 is a class-A PMOS
common source with a cascoded NMOS sink. There is no Miller capacitance, so
the integrator's own capacitors at the output make the dominant pole. Every
device is sized from its current at a fixed current density per role, so the
five OTAs and the bias cell take their gate voltages from one bias network.
"""

import math
from dataclasses import dataclass, replace

from misolt import kit as kitmod
from misolt.circuit import Subcircuit, format_um

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBP", "VBNC")
BIAS_PORTS = ("VDD", "VSS", "IBIAS", "VBP", "VBNC")
BIAS_CELL = "ota_bias"
IBIAS_UA = 10.0


@dataclass(frozen=True)
class Role:
    model: str
    length_um: float
    density_ua_per_sq: float


# Current densities in uA per square, chosen from a sweep of the kit's models at
# ss and 85 C. Devices that share a bias line share their role's density, so
# that the bias cell's diode sets their current. The loads and the stage-2
# PMOS share one density, so stage 2's current is a mirror ratio of stage 1's.
# The stage-2 PMOS stays at L = 1 um at a low density, because its output
# resistance near Vsd = 0.6 V sets the top of the output range. The tail and
# the sink are long for flicker, and the pair's cascodes short and weak for a
# high pole at the pair's drains.
ROLES = {
    "tail": Role(NMOS, 8.0, 2.0),
    "pcasc": Role(NMOS, 0.5, 0.3),
    "load": Role(PMOS, 1.0, 0.3),
    "drive": Role(PMOS, 1.0, 0.3),
    "sink": Role(NMOS, 8.0, 2.0),
    "scasc": Role(NMOS, 1.0, 1.0),
}

# the input pair, whose width is the table's
PAIR = Role(NMOS, 1.0, 0.0)

FINGER_UM = 10.0

# Drawn sizes. The layout draws every device as equal fingers on the 5 nm grid,
# and the schematic carries exactly what is drawn. The pair stands in rows of
# ABBA units, so its fingers a side are a multiple of twice its rows, and the
# rows are about sqrt(PAIR_ASPECT * fingers), which keeps a pair of 10 um
# fingers at L = 1 um close to square. The loads are one group of equal units,
# 2p for M3, 2q for M4 and 2(p - q) for M5, so that their common centroid is
# exact and M4 + M5 equals M3. k is drawn as q / p: the first p whose q / p
# lies within MIRROR_TOLERANCE of the table's k at fingers of LOAD_FINGER_MIN_UM
# to FINGER_UM, else the nearest q / p at such fingers, else the nearest that
# the PCell's least finger allows. Narrower load fingers raise X: a tolerance of
# 0.25 %, which narrows the loads of ota_v3 from 6.13 um to 5.23 um, took its X
# at ss above 1.4.
PAIR_ASPECT = 0.38
MIRROR_TOLERANCE = 0.005
LOAD_FINGER_MIN_UM = 2.0
# devices drawn as a matched pair, each with an even count of fingers
MATCHED_PAIRS = (("M1C", "M2C"), ("MB0", "MB1"), ("MB2", "MB3"))


@dataclass(frozen=True)
class OtaSize:
    side_ua: float
    pair_width_um: float
    stage2_ua: float
    mirror_fraction: float
    load_length_um: float = 1.0


# Sizes per OTA. side_ua is one input device's current and stage 1 draws twice
# it. mirror_fraction is the part of the load that mirrors the inverting side
# into stage 1's output, the rest being a diode there, so stage 1's gain is
# (1 + k) / (2 (1 - k)) times gm1 over the load's gm, whatever the side current.
# stage2_ua and k set the OTA's transconductance A1 gm11 and so the loop's
# bandwidth. The side current is set above what gm_eff needs, 1.35 to 2.2 times
# the current at which A1 gm11 equals gm1: stage 1's white noise then reaches
# the sampled charge through a loop slower than gm1, and the wider loads are
# quieter in flicker, until X (taken against gm1) nears 1.4. load_length_um is
# the loads' length, the longest that keeps 60 deg of phase margin at the
# lightest load at ff. ota_min and ota_large bracket the range of the five
# filter OTAs.
OTAS = {
    "ota_v1": OtaSize(side_ua=50.6, pair_width_um=1930.0, stage2_ua=15.09, mirror_fraction=0.62, load_length_um=1.2),
    "ota_i2": OtaSize(side_ua=32.2, pair_width_um=1250.0, stage2_ua=5.99, mirror_fraction=0.66, load_length_um=1.75),
    "ota_v3": OtaSize(side_ua=78.0, pair_width_um=1390.0, stage2_ua=24.62, mirror_fraction=0.66, load_length_um=1.65),
    "ota_i4": OtaSize(side_ua=27.8, pair_width_um=1010.0, stage2_ua=5.19, mirror_fraction=0.66, load_length_um=1.7),
    "ota_v5": OtaSize(side_ua=64.5, pair_width_um=970.0, stage2_ua=17.63, mirror_fraction=0.66, load_length_um=2.0),
    "ota_min": OtaSize(side_ua=5.0, pair_width_um=100.0, stage2_ua=2.0, mirror_fraction=0.66),
    "ota_large": OtaSize(side_ua=100.0, pair_width_um=2400.0, stage2_ua=41.0, mirror_fraction=0.66),
}

# the integrators of the filter, in the order of the ladder
FILTER_OTAS = {"V1'": "ota_v1", "I2": "ota_i2", "V3": "ota_v3", "I4": "ota_i4", "V5'": "ota_v5"}

# Bias cell: IBIAS into an NMOS diode, whose gate line is every OTA's VBN, and
# two 10 uA branches. VBP is a PMOS diode at a low density, about 0.75 V below
# VDD, for the pair's cascodes. VBNC is an NMOS diode at a higher density than
# the sink's cascode, so that the sink keeps 0.04 to 0.06 V over its saturation
# voltage. A higher VBNC raises the gain at VCM more than at the range's ends and
# so fails the output range at ss.
BIAS_DIODES = {
    "vbp": Role(PMOS, 4.0, 0.2),
    "vbnc": Role(NMOS, 2.0, 10.0),
}

LIMITS = {
    "side_ua": (1.0, 200.0),
    "pair_width_um": (1.0, 5000.0),
    "stage2_ua": (1.0, 1000.0),
    "mirror_fraction": (0.1, 0.9),
    "load_length_um": (0.45, 10.0),
}


class OtaError(ValueError):
    pass


def width_for(role, current_ua):
    """Total width that carries current_ua at the role's density."""
    return role.length_um * current_ua / role.density_ua_per_sq


def fingers_for(width_um):
    return max(1, math.ceil(width_um / FINGER_UM - 1e-9))


@dataclass(frozen=True)
class Drawn:
    """One device as drawn: fingers of one width at the role's length."""
    role: str
    model: str
    length_um: float
    finger_um: float
    fingers: int

    @property
    def width_um(self):
        return round(self.finger_um * self.fingers, 6)


def snap(value):
    return kitmod.snap(value)


def least_finger_um(model):
    pcell = "nmosHV" if model == NMOS else "pmosHV"
    return kitmod.load().pcell_limit(f"{pcell}_minW")


def pair_rows(width_um):
    """(rows, fingers a side) of the input pair drawn in rows of ABBA units."""
    fingers = width_um / FINGER_UM
    rows = max(1, math.floor(math.sqrt(PAIR_ASPECT * fingers) + 0.5))
    return rows, 2 * rows * max(1, math.floor(fingers / (2 * rows) + 0.5))


def load_units(width_um, fraction, least_um):
    """(p, q) of the load group: M3 in 2p units, M4 in 2q, M5 in 2(p - q); None if no unit fits."""
    wide, narrow = [], []
    p = 1
    while width_um / (2 * p) >= least_um - 1e-9:
        q = math.floor(fraction * p + 0.5)
        if 1 <= q <= p - 1 and width_um / (2 * p) <= FINGER_UM + 1e-9:
            error = abs(q / p - fraction) / fraction
            is_wide = width_um / (2 * p) >= LOAD_FINGER_MIN_UM - 1e-9
            if is_wide and error <= MIRROR_TOLERANCE:
                return p, q
            (wide if is_wide else narrow).append((error, p, q))
        p += 1
    if not wide and not narrow:
        return None
    _, p, q = min(wide or narrow)
    return p, q


def _even(count):
    return count + count % 2


def drawn_devices(name, size):
    """{instance: Drawn} of one OTA, in the order of devices()."""
    roles = roles_of(size)
    designed = devices(size)
    drawn = {}
    for instance, (role, width) in designed.items():
        fingers = fingers_for(width)
        if role == "pair":
            fingers = pair_rows(width)[1]
        elif any(instance in pair for pair in MATCHED_PAIRS):
            fingers = _even(fingers)
        drawn[instance] = Drawn(role, roles[role].model, roles[role].length_um, snap(width / fingers), fingers)

    # the load group in units of one width
    loads = [i for i, (role, _) in designed.items() if role == "load"]
    if loads == ["M3", "M4", "M5"]:
        model, length = roles["load"].model, roles["load"].length_um
        units = load_units(designed["M3"][1], size.mirror_fraction, least_finger_um(model))
        if units is None:
            raise OtaError(f"{name}: the loads of {designed['M3'][1]:.4g} um cannot be drawn in units of "
                           f"{least_finger_um(model)} um or more at k = {size.mirror_fraction}")
        p, q = units
        finger = snap(designed["M3"][1] / (2 * p))
        for instance, count in (("M3", 2 * p), ("M4", 2 * q), ("M5", 2 * (p - q))):
            drawn[instance] = Drawn("load", model, length, finger, count)

    for instance, device in drawn.items():
        least = least_finger_um(device.model)
        if device.finger_um < least - 1e-9:
            raise OtaError(f"{name}: {instance} of {designed[instance][1]:.4g} um in {device.fingers} fingers is "
                           f"{device.finger_um:g} um a finger, below the PCell's {least} um")
    return drawn


def drawn_k(name, size=None):
    """The mirror fraction as drawn, M4 over M3."""
    size = size or OTAS[name]
    drawn = drawn_devices(name, size)
    return drawn["M4"].fingers / drawn["M3"].fingers


def check_size(name, size):
    for key, (low, high) in LIMITS.items():
        value = getattr(size, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OtaError(f"{name}: {key} = {value!r} is not a number")
        if not low <= value <= high:
            raise OtaError(f"{name}: {key} = {value!r} is outside {low} to {high}")


def _mos(circuit, name, device, d, g, s):
    bulk = "VSS" if device.model == NMOS else "VDD"
    circuit.add(name, device.model, (d, g, s, bulk), w=format_um(device.width_um), l=format_um(device.length_um),
                ng=str(device.fingers))


def roles_of(size):
    """The roles of one OTA: stage 1's loads take the OTA's own length."""
    roles = dict(ROLES)
    roles["load"] = replace(ROLES["load"], length_um=size.load_length_um)
    roles["pair"] = PAIR
    return roles


def devices(size):
    """{instance: (role, width um)} of one OTA."""
    side, k = size.side_ua, size.mirror_fraction
    roles = roles_of(size)
    load = width_for(roles["load"], side)
    return {
        "M0": ("tail", width_for(roles["tail"], 2 * side)),
        "M1": ("pair", size.pair_width_um),
        "M2": ("pair", size.pair_width_um),
        "M1C": ("pcasc", width_for(roles["pcasc"], side)),
        "M2C": ("pcasc", width_for(roles["pcasc"], side)),
        "M3": ("load", load),
        "M4": ("load", k * load),
        "M5": ("load", (1 - k) * load),
        "M11": ("drive", width_for(roles["drive"], size.stage2_ua)),
        "M12": ("sink", width_for(roles["sink"], size.stage2_ua)),
        "M13": ("scasc", width_for(roles["scasc"], size.stage2_ua)),
    }


NETS = {
    # stage 1, INN on the diode side
    "M0": ("TAIL", "VBN", "VSS"),
    "M1": ("D1", "INN", "TAIL"),
    "M2": ("D2", "INP", "TAIL"),
    "M1C": ("A", "VBP", "D1"),
    "M2C": ("OUT1", "VBP", "D2"),
    "M3": ("A", "A", "VDD"),
    "M4": ("OUT1", "A", "VDD"),
    "M5": ("OUT1", "OUT1", "VDD"),
    # stage 2
    "M11": ("OUT", "OUT1", "VDD"),
    "M13": ("OUT", "VBNC", "S2"),
    "M12": ("S2", "VBN", "VSS"),
}


def schematic(name, size=None):
    """The OTA cell as a Subcircuit; size defaults to the table's entry for name."""
    if size is None:
        if name not in OTAS:
            raise OtaError(f"{name} is not an OTA of the parameter table")
        size = OTAS[name]
    check_size(name, size)
    circuit = Subcircuit(name, list(OTA_PORTS), comment=f"{name}: written by misolt.blocks.ota_folded from its parameters")
    for instance, device in drawn_devices(name, size).items():
        _mos(circuit, instance, device, *NETS[instance])
    return circuit


def bias_devices():
    """{instance: (role, width um)} of the bias cell."""
    return {
        "MB0": (ROLES["sink"], width_for(ROLES["sink"], IBIAS_UA)),
        "MB1": (ROLES["sink"], width_for(ROLES["sink"], IBIAS_UA)),
        "MB2": (BIAS_DIODES["vbp"], width_for(BIAS_DIODES["vbp"], IBIAS_UA)),
        "MB3": (BIAS_DIODES["vbp"], width_for(BIAS_DIODES["vbp"], IBIAS_UA)),
        "MB4": (BIAS_DIODES["vbnc"], width_for(BIAS_DIODES["vbnc"], IBIAS_UA)),
    }


BIAS_NETS = {
    "MB0": ("IBIAS", "IBIAS", "VSS"),
    "MB1": ("VBP", "IBIAS", "VSS"),
    "MB2": ("VBP", "VBP", "VDD"),
    "MB3": ("VBNC", "VBP", "VDD"),
    "MB4": ("VBNC", "VBNC", "VSS"),
}


def drawn_bias_devices():
    """{instance: Drawn} of the bias cell; the role is the bias role's name."""
    names = {id(role): key for key, role in {**ROLES, **BIAS_DIODES}.items()}
    drawn = {}
    for instance, (role, width) in bias_devices().items():
        fingers = fingers_for(width)
        if any(instance in pair for pair in MATCHED_PAIRS):
            fingers = _even(fingers)
        label = names.get(id(role), "bias")
        drawn[instance] = Drawn(label, role.model, role.length_um, snap(width / fingers), fingers)
    return drawn


def bias_schematic(name=BIAS_CELL):
    circuit = Subcircuit(name, list(BIAS_PORTS), comment=f"{name}: written by misolt.blocks.ota_folded, fed by {IBIAS_UA:g} uA into IBIAS")
    for instance, device in drawn_bias_devices().items():
        _mos(circuit, instance, device, *BIAS_NETS[instance])
    return circuit


def cells():
    """Every cell of the generator: the bias cell and each OTA of the table."""
    return [BIAS_CELL, *OTAS]


def write(out_dir="build", names=None):
    """Writes build/spice/CELL.spice of each cell; returns the names written."""
    from pathlib import Path

    folder = Path(out_dir) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in cells():
        if names and name not in names:
            continue
        circuit = bias_schematic() if name == BIAS_CELL else schematic(name)
        (folder / f"{name}.spice").write_text(circuit.spice())
        written.append(name)
    return written
