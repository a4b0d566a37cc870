"""The filter's two-stage OTA and its shared bias cell, written as SPICE subcircuits.

Stage 1 is an NMOS-input folded cascode whose output drives only the gate of
stage 2, a class-A PMOS common source with an NMOS sink. A cap_cmim from the
output, in series with a PMOS in triode, is the Miller capacitance. Every
device is sized from its current at a fixed current density per role, so the
five OTAs and the bias cell take their gate voltages from one bias network.
"""

import math
from dataclasses import dataclass

from misolt.circuit import Subcircuit, format_um

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBP", "VBPC", "VBNC")
BIAS_PORTS = ("VDD", "VSS", "IBIAS", "VBP", "VBPC", "VBNC")
BIAS_CELL = "ota_bias"
IBIAS_UA = 10.0


@dataclass(frozen=True)
class Role:
    model: str
    length_um: float
    density_ua_per_sq: float


# Current densities in uA per square, chosen from a sweep of the kit's models at
# ss and 85 C. Devices that share a bias line share their role's density, so
# that the bias cell's diode sets their current.
ROLES = {
    "tail": Role(NMOS, 2.0, 2.0),
    "fold": Role(PMOS, 4.0, 2.5),
    "pcasc": Role(PMOS, 0.5, 0.2),
    "ncasc": Role(NMOS, 1.0, 2.0),
    "load": Role(NMOS, 4.0, 8.0),
    "drive": Role(PMOS, 0.5, 0.3),
    "sink": Role(NMOS, 2.0, 2.0),
}

# the input pair, whose width is the table's
PAIR = Role(NMOS, 1.0, 0.0)

# The nulling resistor is a PMOS in triode with its gate at VSS, in squares per
# uA of stage 2. It sits above 1/gm2 at ss, so its zero is in the left half-plane
# there, and near 1/gm2 at ff, where the triode device is strongest.
NULL_LENGTH_UM = 1.0
NULL_SQUARES_PER_UA = 0.12

# Miller capacitance in whole cap_cmim units. A MOS capacitor between OUT and
# stage 1's output leaves inversion over VCM +- 0.9 V (an sg13_hv_pmos with its
# well at 2.1 V falls from 0.43 to 0.17 pF per 100 um2 at ss), and the loop's
# unity-gain frequency would follow it, so the MIM's linearity is taken.
CC_UNIT_UM = 30.0
# cap_cmim's CJ of 1.5 fF/um2 and CJSW of 40 aF/um
CC_UNIT_PF = 1.5e-3 * CC_UNIT_UM ** 2 + 40e-6 * 4 * CC_UNIT_UM

FINGER_UM = 10.0
CASCODE_FRACTION = 0.5


@dataclass(frozen=True)
class OtaSize:
    side_ua: float
    pair_width_um: float
    stage2_ua: float
    cc_units: int


# Sizes per OTA. side_ua is one input device's current, stage 1 draws three
# times it, and the folded branches carry half of it through the cascodes.
# The pair is L = 1 um at about 1.3 times the first proposal's gate area, for
# flicker. stage2_ua sets gm2 for the heaviest load, and cc_units the Miller
# capacitance at beta * gm1 * 34.9 ns of the lag model. ota_min and ota_large
# bracket the range of the five filter OTAs.
OTAS = {
    "ota_v1": OtaSize(side_ua=30.0, pair_width_um=1600.0, stage2_ua=112.0, cc_units=11),
    "ota_i2": OtaSize(side_ua=11.0, pair_width_um=900.0, stage2_ua=61.0, cc_units=6),
    "ota_v3": OtaSize(side_ua=61.0, pair_width_um=1300.0, stage2_ua=231.0, cc_units=23),
    "ota_i4": OtaSize(side_ua=10.0, pair_width_um=720.0, stage2_ua=53.0, cc_units=5),
    "ota_v5": OtaSize(side_ua=44.0, pair_width_um=900.0, stage2_ua=124.0, cc_units=12),
    "ota_min": OtaSize(side_ua=5.0, pair_width_um=100.0, stage2_ua=20.0, cc_units=1),
    "ota_large": OtaSize(side_ua=100.0, pair_width_um=2400.0, stage2_ua=400.0, cc_units=30),
}

# the integrators of the filter, in the order of the ladder
FILTER_OTAS = {"V1'": "ota_v1", "I2": "ota_i2", "V3": "ota_v3", "I4": "ota_i4", "V5'": "ota_v5"}

# Bias cell: IBIAS into an NMOS diode, whose gate line is every OTA's VBN, and
# three 10 uA branches. The cascode diodes run at a higher density than their
# cascodes, so that each gate stands one Vdsat and about 0.1 V beyond the
# cascode's own Vgs with its body effect.
BIAS_DIODES = {
    "pcasc": Role(PMOS, 2.0, 5.0),
    "ncasc": Role(NMOS, 2.0, 36.0),
}

LIMITS = {
    "side_ua": (1.0, 200.0),
    "pair_width_um": (1.0, 5000.0),
    "stage2_ua": (1.0, 1000.0),
    "cc_units": (1, 60),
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
        if key == "cc_units" and value != int(value):
            raise OtaError(f"{name}: cc_units = {value!r} is not a whole number")
        if not low <= value <= high:
            raise OtaError(f"{name}: {key} = {value!r} is outside {low} to {high}")


def _mos(circuit, name, role, width_um, d, g, s):
    bulk = "VSS" if role.model == NMOS else "VDD"
    circuit.add(name, role.model, (d, g, s, bulk), w=format_um(width_um), l=format_um(role.length_um),
                ng=str(fingers_for(width_um)))


def devices(size):
    """{instance: (role, width um)} of one OTA, and the nulling device's width."""
    side = size.side_ua
    cascode = CASCODE_FRACTION * side
    table = {
        "M0": ("tail", width_for(ROLES["tail"], 2 * side)),
        "M1": ("pair", size.pair_width_um),
        "M2": ("pair", size.pair_width_um),
        "M3": ("fold", width_for(ROLES["fold"], side + cascode)),
        "M4": ("fold", width_for(ROLES["fold"], side + cascode)),
        "M5": ("pcasc", width_for(ROLES["pcasc"], cascode)),
        "M6": ("pcasc", width_for(ROLES["pcasc"], cascode)),
        "M7": ("ncasc", width_for(ROLES["ncasc"], cascode)),
        "M8": ("ncasc", width_for(ROLES["ncasc"], cascode)),
        "M9": ("load", width_for(ROLES["load"], cascode)),
        "M10": ("load", width_for(ROLES["load"], cascode)),
        "M11": ("drive", width_for(ROLES["drive"], size.stage2_ua)),
        "M12": ("sink", width_for(ROLES["sink"], size.stage2_ua)),
    }
    return table, NULL_LENGTH_UM * NULL_SQUARES_PER_UA * size.stage2_ua


def schematic(name, size=None):
    """The OTA cell as a Subcircuit; size defaults to the table's entry for name."""
    if size is None:
        if name not in OTAS:
            raise OtaError(f"{name} is not an OTA of the parameter table")
        size = OTAS[name]
    check_size(name, size)
    table, null_width = devices(size)
    circuit = Subcircuit(name, list(OTA_PORTS), comment=f"{name}: written by misolt.blocks.ota_folded from its parameters")
    nets = {
        # stage 1, INN on the mirror's diode side
        "M0": ("TAIL", "VBN", "VSS"),
        "M1": ("X1", "INN", "TAIL"),
        "M2": ("X2", "INP", "TAIL"),
        "M3": ("X1", "VBP", "VDD"),
        "M4": ("X2", "VBP", "VDD"),
        "M5": ("Y1", "VBPC", "X1"),
        "M6": ("OUT1", "VBPC", "X2"),
        "M7": ("Y1", "VBNC", "Z1"),
        "M8": ("OUT1", "VBNC", "Z2"),
        "M9": ("Z1", "Y1", "VSS"),
        "M10": ("Z2", "Y1", "VSS"),
        # stage 2
        "M11": ("OUT", "OUT1", "VDD"),
        "M12": ("OUT", "VBN", "VSS"),
    }
    for instance, (role, width) in table.items():
        _mos(circuit, instance, PAIR if role == "pair" else ROLES[role], width, *nets[instance])

    # Miller capacitance behind the nulling PMOS
    _mos(circuit, "MZ", Role(PMOS, NULL_LENGTH_UM, 0.0), null_width, "CCN", "VSS", "OUT1")
    for k in range(int(size.cc_units)):
        circuit.add_cmim(f"CC{k + 1}", "CCN", "OUT", CC_UNIT_UM, CC_UNIT_UM)
    return circuit


def bias_devices():
    """{instance: (role, width um)} of the bias cell."""
    return {
        "MB0": (ROLES["sink"], width_for(ROLES["sink"], IBIAS_UA)),
        "MB1": (ROLES["sink"], width_for(ROLES["sink"], IBIAS_UA)),
        "MB2": (ROLES["fold"], width_for(ROLES["fold"], IBIAS_UA)),
        "MB3": (ROLES["sink"], width_for(ROLES["sink"], IBIAS_UA)),
        "MB4": (BIAS_DIODES["pcasc"], width_for(BIAS_DIODES["pcasc"], IBIAS_UA)),
        "MB5": (ROLES["fold"], width_for(ROLES["fold"], IBIAS_UA)),
        "MB6": (BIAS_DIODES["ncasc"], width_for(BIAS_DIODES["ncasc"], IBIAS_UA)),
    }


def bias_schematic(name=BIAS_CELL):
    circuit = Subcircuit(name, list(BIAS_PORTS), comment=f"{name}: written by misolt.blocks.ota_folded, fed by {IBIAS_UA:g} uA into IBIAS")
    nets = {
        "MB0": ("IBIAS", "IBIAS", "VSS"),
        "MB1": ("VBP", "IBIAS", "VSS"),
        "MB2": ("VBP", "VBP", "VDD"),
        "MB3": ("VBPC", "IBIAS", "VSS"),
        "MB4": ("VBPC", "VBPC", "VDD"),
        "MB5": ("VBNC", "VBP", "VDD"),
        "MB6": ("VBNC", "VBNC", "VSS"),
    }
    for instance, (role, width) in bias_devices().items():
        _mos(circuit, instance, role, width, *nets[instance])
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
