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
# (1 + k) / (2 (1 - k)) times gm1 over the load's gm. stage2_ua and k are set
# so that the OTA's transconductance A1 gm11 comes out near gm1, which keeps the
# loop's noise bandwidth that of gm1. ota_min and ota_large bracket the range of
# the five filter OTAs.
OTAS = {
    "ota_v1": OtaSize(side_ua=27.0, pair_width_um=1600.0, stage2_ua=12.5, mirror_fraction=0.62, load_length_um=1.0),
    "ota_i2": OtaSize(side_ua=10.5, pair_width_um=900.0, stage2_ua=4.3, mirror_fraction=0.66, load_length_um=1.2),
    "ota_v3": OtaSize(side_ua=56.0, pair_width_um=1300.0, stage2_ua=23.0, mirror_fraction=0.66, load_length_um=1.45),
    "ota_i4": OtaSize(side_ua=9.0, pair_width_um=720.0, stage2_ua=3.7, mirror_fraction=0.66, load_length_um=1.25),
    "ota_v5": OtaSize(side_ua=40.0, pair_width_um=900.0, stage2_ua=16.4, mirror_fraction=0.66, load_length_um=1.7),
    "ota_min": OtaSize(side_ua=5.0, pair_width_um=100.0, stage2_ua=2.0, mirror_fraction=0.66),
    "ota_large": OtaSize(side_ua=100.0, pair_width_um=2400.0, stage2_ua=41.0, mirror_fraction=0.66),
}

# the integrators of the filter, in the order of the ladder
FILTER_OTAS = {"V1'": "ota_v1", "I2": "ota_i2", "V3": "ota_v3", "I4": "ota_i4", "V5'": "ota_v5"}

# Bias cell: IBIAS into an NMOS diode, whose gate line is every OTA's VBN, and
# two 10 uA branches. VBP is a PMOS diode at a low density, about 0.75 V below
# VDD, for the pair's cascodes. VBNC is an NMOS diode at a higher density than
# the sink's cascode, so that the sink keeps about 0.1 V over its saturation
# voltage.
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


def check_size(name, size):
    for key, (low, high) in LIMITS.items():
        value = getattr(size, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OtaError(f"{name}: {key} = {value!r} is not a number")
        if not low <= value <= high:
            raise OtaError(f"{name}: {key} = {value!r} is outside {low} to {high}")


def _mos(circuit, name, role, width_um, d, g, s):
    bulk = "VSS" if role.model == NMOS else "VDD"
    circuit.add(name, role.model, (d, g, s, bulk), w=format_um(width_um), l=format_um(role.length_um),
                ng=str(fingers_for(width_um)))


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
    for instance, (role, width) in devices(size).items():
        _mos(circuit, instance, roles_of(size)[role], width, *NETS[instance])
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


def bias_schematic(name=BIAS_CELL):
    circuit = Subcircuit(name, list(BIAS_PORTS), comment=f"{name}: written by misolt.blocks.ota_folded, fed by {IBIAS_UA:g} uA into IBIAS")
    for instance, (role, width) in bias_devices().items():
        _mos(circuit, instance, role, width, *BIAS_NETS[instance])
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
