"""Hand calculations of the transmission gate: on-resistance and the charge injected as it opens.

The on-resistance is estimated twice at one bias point, once from the model's
own output conductances and once from the square law with the model's
threshold voltages and a kp taken from the model in the linear region. The
charge that the NMOS leaves on a hold capacitor as it opens is estimated as
half its channel charge plus what its gate overlap couples after the channel
has gone. The decks written here use the kit's devices directly, so that the
checks do not depend on a netlist of the primitive.
"""

import math
from dataclasses import dataclass

from misolt.measure import read_figures

EPSILON_0 = 8.8541878128e-12
# epsroxo of sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp (sg13g2_moshv_mod.lib)
EPSILON_OX = 3.9


@dataclass(frozen=True)
class Sizes:
    nmos_width: float
    pmos_width: float
    length: float
    fingers: int


# Sizes of tgate_ref, the reference instance of the tgate primitive, in um.
# Widths are the total over the fingers, as the kit's w is.
REFERENCE = Sizes(nmos_width=4.0, pmos_width=10.0, length=0.45, fingers=2)

# bias of the kp extraction, grounded source and bulk
KP_VDS = 0.05

# hold capacitor and gate edges of the charge transient
HOLD_CAPACITANCE = 1e-12
EDGE_S = 2e-9
OPEN_AT_S = 20e-9
SETTLED_AT_S = 190e-9

# Bounds of the comparisons. The gds sum and dV/dI come from one operating
# point and differ only by the 1 mV step. The square law takes kp at zero
# bulk bias and misses the mobility's change with bulk bias and overdrive,
# about a tenth per device at VCM, so a quarter is allowed. The half
# split of the channel charge holds only for edges fast against the channel,
# and a 2 ns edge onto 1 pF sends somewhat less than half to the hold side.
GDS_TOLERANCE = 0.02
SQUARE_LAW_TOLERANCE = 0.25
CHARGE_FACTOR = 1.5


class HandError(ValueError):
    pass


def oxide_capacitance(tox):
    """Gate oxide capacitance per area in F/m2 of an oxide tox m thick."""
    if not tox > 0:
        raise HandError(f"oxide thickness {tox!r} m is not positive")
    return EPSILON_0 * EPSILON_OX / tox


def linear_kp(ids, width, length, vgs, vt, vds=KP_VDS):
    """kp in A/V2 from a drain current in the linear region, ids = kp W/L (vgs - vt - vds/2) vds."""
    overdrive = vgs - vt - vds / 2
    if overdrive <= 0:
        raise HandError(f"vgs {vgs} V is not above vt {vt} V, so kp cannot be taken there")
    return ids / (width / length * overdrive * vds)


def channel_conductance(kp, width, length, overdrive):
    """Square-law conductance at vds = 0; a device below threshold adds nothing."""
    return kp * width / length * max(overdrive, 0.0)


def square_law_ron(kp_n, kp_p, vt_n, vt_p, vdd, vin, sizes=REFERENCE):
    """On-resistance of the closed gate at input vin, vt_p as a magnitude."""
    g_n = channel_conductance(kp_n, sizes.nmos_width, sizes.length, vdd - vin - vt_n)
    g_p = channel_conductance(kp_p, sizes.pmos_width, sizes.length, vin - vt_p)
    if g_n + g_p <= 0:
        raise HandError(f"neither device conducts at vin = {vin} V")
    return 1 / (g_n + g_p)


def gds_ron(gds_n, gds_p):
    return 1 / (gds_n + gds_p)


def nmos_channel_half(cox, vdd, vin, vt_n, sizes=REFERENCE):
    """Half the NMOS channel charge in C, negative: W L Cox (vdd - vin - vt) / 2 of electrons."""
    width, length = sizes.nmos_width * 1e-6, sizes.length * 1e-6
    return -width * length * cox * max(vdd - vin - vt_n, 0.0) / 2


def nmos_overlap_charge(overlap_capacitance, vin, vt_n):
    """Charge in C that the gate overlap on the hold side couples onto it as the gate falls from vin + vt to 0."""
    return -overlap_capacitance * (vin + vt_n)


def ratio(measured, hand):
    """measured / hand; a hand value of zero or a result that is not finite fails."""
    if hand == 0 or not math.isfinite(hand) or not math.isfinite(measured):
        raise HandError(f"cannot compare {measured!r} with {hand!r}")
    return measured / hand


def within_tolerance(value, tolerance):
    """True where a ratio lies within tolerance of 1; a swapped sign never does."""
    return math.isfinite(value) and abs(value - 1) <= tolerance


def within_factor(value, factor):
    """True where value lies between 1/factor and factor; a negative value (a swapped sign) never does."""
    return math.isfinite(value) and 1 / factor <= value <= factor


def parse_values(text, names):
    """Figures printed as 'name = number', each exactly once and finite."""
    return read_figures(text, names, HandError, "the ngspice log")


def _devices(prefix, a, gate_n, gate_p, b, sizes):
    return [
        f"X{prefix}N {a} {gate_n} {b} 0 sg13_hv_nmos w={sizes.nmos_width:g}u l={sizes.length:g}u ng={sizes.fingers}",
        f"X{prefix}P {a} {gate_p} {b} VDD sg13_hv_pmos w={sizes.pmos_width:g}u l={sizes.length:g}u ng={sizes.fingers}",
    ]


def _op(instance, kind, name):
    """Operating-point value of the PSP device inside a kit instance; kind is nmos or pmos."""
    return f"@n.{instance}.nsg13_hv_{kind}[{name}]"


RON_FIGURES = ("ron_dvdi", "gds_n", "gds_p", "vt_n", "vt_p", "ids_kn", "vt_kn", "ids_kp", "vt_kp", "tox_n")


def ron_deck(header, vin, sizes=REFERENCE):
    """Operating point of the closed gate at vin, with a grounded-source pair for kp at |vgs| = vdd/2."""
    lines = [
        "* tgate_hand: on-resistance of the reference gate at one bias point",
        *header,
        ".param dv = 1m",
        "VDD VDD 0 {vdd}",
        "VPH PH 0 {vdd}",
        "VPHB PHB 0 0",
        "",
        "* closed gate with dv across it",
        f"VIN IN 0 {vin:g}",
        "VA A IN {dv/2}",
        "VB IN B {dv/2}",
        *_devices("T", "A", "PH", "PHB", "B", sizes),
        "",
        "* kp pair, source and bulk grounded",
        f"VKN KN 0 {KP_VDS:g}",
        f"VKP KP 0 {-KP_VDS:g}",
        "VKGN KGN 0 {vdd/2}",
        "VKGP KGP 0 {-vdd/2}",
        f"XKN KN KGN 0 0 sg13_hv_nmos w={sizes.nmos_width:g}u l={sizes.length:g}u ng={sizes.fingers}",
        f"XKP KP KGP 0 0 sg13_hv_pmos w={sizes.pmos_width:g}u l={sizes.length:g}u ng={sizes.fingers}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let ron_dvdi = (v(a) - v(b)) / -i(va)",
        f"let gds_n = {_op('xtn', 'nmos', 'gds')}",
        f"let gds_p = {_op('xtp', 'pmos', 'gds')}",
        f"let vt_n = {_op('xtn', 'nmos', 'vth')}",
        f"let vt_p = {_op('xtp', 'pmos', 'vth')}",
        f"let ids_kn = {_op('xkn', 'nmos', 'ids')}",
        f"let vt_kn = {_op('xkn', 'nmos', 'vth')}",
        f"let ids_kp = {_op('xkp', 'pmos', 'ids')}",
        f"let vt_kp = {_op('xkp', 'pmos', 'vth')}",
        f"let tox_n = {_op('xtn', 'nmos', 'lp_tox')}",
        *[f'echo "{name} = $&{name}"' for name in RON_FIGURES],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CHARGE_FIGURES = ("v_nmos", "v_gate", "vt_n", "cov_n", "tox_n")


def charge_deck(header, vin, sizes=REFERENCE):
    """Transient of two gates opening onto hold capacitors: the NMOS alone, and both devices."""
    fall = f"PULSE({{vdd}} 0 {OPEN_AT_S:g} {EDGE_S:g} {EDGE_S:g} 1 2)"
    rise = f"PULSE(0 {{vdd}} {OPEN_AT_S:g} {EDGE_S:g} {EDGE_S:g} 1 2)"
    lines = [
        "* tgate_hand: charge left on a hold capacitor as the reference gate opens",
        *header,
        "VDD VDD 0 {vdd}",
        f"VIN IN 0 {vin:g}",
        "",
        "* NMOS alone, PMOS held off",
        f"VGN GN 0 {fall}",
        "VGNB GNB 0 {vdd}",
        *_devices("N", "IN", "GN", "GNB", "HN", sizes),
        f"CHN HN 0 {HOLD_CAPACITANCE:g}",
        "",
        "* whole gate",
        f"VGG GG 0 {fall}",
        f"VGGB GGB 0 {rise}",
        *_devices("G", "IN", "GG", "GGB", "HG", sizes),
        f"CHG HG 0 {HOLD_CAPACITANCE:g}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let vt_n = {_op('xnn', 'nmos', 'vth')}",
        f"let cov_n = {_op('xnn', 'nmos', 'cgsol')}",
        f"let tox_n = {_op('xnn', 'nmos', 'lp_tox')}",
        *[f'echo "{name} = $&{name}"' for name in ("vt_n", "cov_n", "tox_n")],
        f"tran 10p {SETTLED_AT_S + 10e-9:g}",
        f"meas tran v_nmos find v(hn) at={SETTLED_AT_S:g}",
        f"meas tran v_gate find v(hg) at={SETTLED_AT_S:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
