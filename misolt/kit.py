"""SG13G2 layers and design rules, read from the kit's technology files.

The generators never hard-code a rule value: they ask this module, which reads
the KLayout DRC deck's rule table and the layer properties file of the kit
under PDK_ROOT. A kit name other than the one on this machine is refused.
"""

import json
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# cap_cmim model constants (capacitors_mod.lib, cmim_core)
CMIM_CJ_FF_PER_UM2 = 1.5
CMIM_CJSW_FF_PER_UM = 0.04

# layer purposes used by the generators
DRAWING = 0
TEXT = 25


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    rules: dict
    layers: dict
    pcells: dict

    def rule(self, key):
        try:
            return float(self.rules[key])
        except KeyError:
            raise KitError(f"rule {key} is not in the {self.name} rule table") from None

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the {self.name} layer table")
        return self.layers[key]

    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def grid(self):
        return self.rule("grid")

    def pcell_limit(self, key):
        """A PCell's size limit in um from the kit's PCell table, such as nmosHV_minW."""
        try:
            text = str(self.pcells[key]).strip()
        except KeyError:
            raise KitError(f"{key} is not in the {self.name} PCell table") from None
        match = re.fullmatch(r"([0-9.eE+-]+)\s*([unm]?)", text)
        if not match:
            raise KitError(f"{key} = {text!r} in the {self.name} PCell table is not a length")
        scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match.group(2)]
        return round(float(match.group(1)) * scale, 6)


def _pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _read_layers(lyp):
    text = lyp.read_text()
    layers = {}
    for name, layer, datatype in re.findall(
        r"<name>([A-Za-z0-9_]+\.[A-Za-z0-9_]+)</name>\s*<source>(\d+)/(\d+)</source>", text
    ):
        layers[name] = (int(layer), int(datatype))
    return layers


@lru_cache(maxsize=None)
def load(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported; only {KIT_NAME} is on this machine")
    root = _pdk_root() / name
    tech = root / "libs.tech" / "klayout" / "tech"
    rule_file = tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    lyp = tech / "sg13g2.lyp"
    pcell_file = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    for path in (rule_file, lyp, pcell_file):
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
    rules = json.loads(rule_file.read_text())["drc_rules"]
    layers = _read_layers(lyp)
    if not layers:
        raise KitError(f"no layers could be read from {lyp}")
    pcells = json.loads(pcell_file.read_text())["pcells"]
    return Kit(name=name, root=root, rules=rules, layers=layers, pcells=pcells)


def snap(value, grid=0.005):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid=0.005):
    return round(math.floor(value / grid + 1e-9) * grid, 6)


def snap_up(value, grid=0.005):
    steps = value / grid
    whole = int(steps)
    if steps - whole > 1e-9:
        whole += 1
    return round(whole * grid, 6)


def cmim_capacitance_ff(width, length):
    """cap_cmim capacitance in fF of a width x length plate (um), by the model's CJ and CJSW."""
    return CMIM_CJ_FF_PER_UM2 * width * length + CMIM_CJSW_FF_PER_UM * 2 * (width + length)


def cap_corner_factor(corner, kit=None):
    """Factor on the cap_cmim area term at a capacitor corner, read from cornerCAP.lib."""
    kit = kit or load()
    path = kit.root / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    text = path.read_text()
    section = re.search(rf"^\.LIB\s+cap_{re.escape(corner)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not section:
        raise KitError(f"capacitor corner {corner!r} is not in {path.name}")
    match = re.search(r"cap_carea\s*=\s*([0-9.eE+*-]+)", section.group(1))
    if not match:
        raise KitError(f"cap_carea of corner {corner} could not be read")
    value = 1.0
    for factor in match.group(1).split("*"):
        value *= float(factor)
    return value / (CMIM_CJ_FF_PER_UM2 * 1e-15)
