"""Hand figure of a pair's offset sigma from the kit's mismatch parameters (Pelgrom's law).

The kit's hv models draw each instance's threshold shift with a sigma of
delvto_mm / sqrt(W L), its mobility factor with factuo_mm / sqrt(W L), and its
drawn width and length with absolute sigmas dw_mm and dl_mm, W and L in um.
A side of n equal fingers averages n such draws, so the threshold and mobility
terms follow the side's whole area while the width and length terms fall as
1 / sqrt(n). The input offset of the pair is sqrt(2) times one side's
gate-referred sigma, with the current terms scaled by Id / gm.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from misolt import kit as kitmod
from misolt.measure import run_main

MISMATCH_LIB = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
NAMES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
MODELS = {"nmos": "sg13g2_hv_nmos", "pmos": "sg13g2_hv_pmos"}
# gm/Id of the reference pair's side at tt, from the diffpair bench
GM_PER_ID_TT = 13.5
# the offset-sigma row holds the Monte Carlo figure within this factor of the hand figure
BOUND_FACTOR = math.sqrt(2)


class PelgromError(ValueError):
    pass


@dataclass(frozen=True)
class Mismatch:
    delvto_v: float     # threshold sigma times sqrt(W L / um2)
    factuo: float       # mobility factor sigma times sqrt(W L / um2)
    dw_m: float
    dl_m: float


def parse(text, device):
    """The four mismatch parameters of device ("nmos" or "pmos") in the kit's mismatch library text."""
    if device not in MODELS:
        raise PelgromError(f"device {device!r} is neither nmos nor pmos")
    values = {}
    for name in NAMES:
        key = f"{MODELS[device]}_{name}"
        found = re.findall(rf"^\s*\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise PelgromError(f"{key} is set {len(found)} times in the mismatch library, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise PelgromError(f"{key} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise PelgromError(f"{key} = {values[name]} is not a positive sigma")
    return Mismatch(values["delvto_mm"], values["factuo_mm"], values["dw_mm"], values["dl_mm"])


def kit_mismatch(device):
    path = Path(os.environ.get("PDK_ROOT", "")) / kitmod.KIT_NAME / MISMATCH_LIB
    if not path.is_file():
        raise PelgromError(f"{path} is missing")
    return parse(path.read_text(), device)


def offset_sigma(mismatch, finger_width_um, length_um, fingers, gm_per_id):
    """Sigma of the pair's input offset in V, and its terms, for fingers of one side at gm/Id in 1/V."""
    for label, value in (("finger_width_um", finger_width_um), ("length_um", length_um),
                         ("gm_per_id", gm_per_id)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PelgromError(f"{label} {value!r} is not a positive number")
    if not isinstance(fingers, int) or fingers < 1:
        raise PelgromError(f"fingers {fingers!r} is not a positive whole number")
    area = finger_width_um * length_um * fingers
    threshold = mismatch.delvto_v / math.sqrt(area)
    mobility = mismatch.factuo / math.sqrt(area)
    width = mismatch.dw_m / (finger_width_um * 1e-6) / math.sqrt(fingers)
    length = mismatch.dl_m / (length_um * 1e-6) / math.sqrt(fingers)
    beta = math.sqrt(mobility ** 2 + width ** 2 + length ** 2)
    side = math.sqrt(threshold ** 2 + (beta / gm_per_id) ** 2)
    return {
        "threshold_v": threshold,
        "beta": beta,
        "beta_v": beta / gm_per_id,
        "side_v": side,
        "offset_sigma_v": math.sqrt(2) * side,
    }


def main():
    from misolt import sweeps
    device, finger_width, length, fingers, _ = sweeps.DIFFPAIRS[sweeps.DIFFPAIR_REFERENCE]
    terms = offset_sigma(kit_mismatch(device), finger_width, length, fingers, GM_PER_ID_TT)
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    print(f"row_min_mv = {terms['offset_sigma_v'] * 1e3 / BOUND_FACTOR:.3f}")
    print(f"row_max_mv = {terms['offset_sigma_v'] * 1e3 * BOUND_FACTOR:.3f}")


if __name__ == "__main__":
    run_main(main, PelgromError, OSError)
