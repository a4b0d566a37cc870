"""kT/C noise of the SC ladder on the z-model, and the impedance levels that minimise it.

Every switched branch samples its capacitor twice a period and so leaves a
charge of variance 2kT·C at its virtual ground each period, white in the
sampled sequence. Each source is carried to VOUT through its own transfer
(ZModel.injection_response), its power integrated from 0 to the band edge
and referred to the input through the passband gain. The coefficients of the
network are in units of the unit capacitor, whose capacitance is given.
"""

import math
from dataclasses import dataclass

import numpy as np

from misolt.filter import scaling, zmodel

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


class NoiseError(ValueError):
    pass


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{what} = {value!r} is not a positive number")


@dataclass(frozen=True)
class Conditions:
    """The unit capacitor as drawn (F) at the typical corner, the temperature, and the capacitor corner."""
    unit_farad: float
    temp_c: float = 27.0
    cap_factor: float = 1.0

    def __post_init__(self):
        _positive("unit capacitance", self.unit_farad)
        _positive("capacitor corner factor", self.cap_factor)
        if isinstance(self.temp_c, bool) or not isinstance(self.temp_c, (int, float)) or \
                not math.isfinite(self.temp_c) or self.temp_c <= -CELSIUS:
            raise NoiseError(f"temperature {self.temp_c!r} C is not above absolute zero")

    @property
    def kelvin(self):
        return self.temp_c + CELSIUS

    @property
    def unit(self):
        """The unit capacitance at this corner."""
        return self.unit_farad * self.cap_factor


@dataclass(frozen=True)
class Source:
    into: str
    label: str
    source: str
    coefficient: float
    power: float  # input-referred in-band power, V^2


def switched_branches(network):
    """The branches that carry kT/C noise: every one that a switch samples."""
    return [b for b in network.branches if b.op != "unswitched"]


def branch_name(branch):
    """A branch's name by its nets and phasing, such as 'V3 from I4 (direct)'."""
    return f"{branch.into} from {branch.source} ({branch.op})"


def branch_names(network):
    """The switched branches' names in the network's order; two branches of one name are an error."""
    names = [branch_name(b) for b in switched_branches(network)]
    for name in names:
        if names.count(name) > 1:
            raise NoiseError(f"two switched branches are named {name!r}")
    return names


def band(fs, edge, points):
    """Frequencies from 0 to the band edge for the integral."""
    _positive("band edge", edge)
    if edge >= fs / 2:
        raise NoiseError(f"band edge {edge!r} Hz is not below fs/2 = {fs / 2} Hz")
    if not isinstance(points, int) or points < 3 or points % 2 == 0:
        raise NoiseError(f"points {points!r} is not an odd count of at least 3")
    return np.linspace(0.0, edge, points)


def simpson(values, freqs):
    """Simpson's rule on an odd, even-spaced grid."""
    h = freqs[1] - freqs[0]
    return h / 3 * (values[0] + values[-1] + 4 * values[1:-1:2].sum() + 2 * values[2:-1:2].sum())


def kt_c_sources(network, fs, conditions, edge=20e3, points=801, factors=None):
    """Every switched branch's input-referred in-band kT/C power, as Sources.

    factors: {branch name: factor} on some branches' charge variances, for
    noise only (the transfer keeps the drawn capacitor).
    """
    factors = dict(factors or {})
    names = branch_names(network)
    for name, factor in factors.items():
        if name not in names:
            raise NoiseError(f"noise factor for {name!r}, which is no switched branch")
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) \
                or factor < 0:
            raise NoiseError(f"noise factor {factor!r} of {name} is not a number of at least zero")
    model = zmodel.ZModel(network, fs)
    freqs = band(fs, edge, points)
    gain = abs(model.output_response([0.0])[0])
    if gain <= 0:
        raise NoiseError("the network has no passband gain to refer the noise to")
    out_index = model.nodes.index(network.output)
    kt = BOLTZMANN * conditions.kelvin
    responses = {}
    sources = []
    for b, name in zip(switched_branches(network), names):
        if b.into not in responses:
            responses[b.into] = np.abs(model.injection_response(freqs, b.into)[out_index]) ** 2
        # charge 2kT C_b a period, in units of the unit capacitor times volts: variance 2kT c / Cu
        variance = 2 * kt * b.coefficient / conditions.unit * factors.get(name, 1.0)
        psd = responses[b.into] * network.output_gain ** 2 * 2 * variance / fs
        power = simpson(psd, freqs) / gain ** 2
        sources.append(Source(b.into, b.label, b.source, b.coefficient, power))
    return sources


def total_uv(sources):
    """Root sum of the sources' powers, in uV rms."""
    if not sources:
        raise NoiseError("no noise source to add")
    return math.sqrt(sum(s.power for s in sources)) * 1e6


def shares_uv(sources):
    """{integrator: uV rms of its own switched branches}, in the network's order of first appearance."""
    powers = {}
    for s in sources:
        powers[s.into] = powers.get(s.into, 0.0) + s.power
    return {name: math.sqrt(p) * 1e6 for name, p in powers.items()}


def unit_level_noise(network, fs, conditions, edge=20e3):
    """{integrator: (n_k, a_k)}: its kT/C power with its capacitors as they are, and their sum."""
    sources = kt_c_sources(network, fs, conditions, edge)
    result = {}
    for name in network.integrators:
        n = sum(s.power for s in sources if s.into == name)
        a = sum(scaling.capacitors_of(network, name))
        result[name] = (n, a)
    return result


def white_powers(names, white):
    """{integrator: w_k} of an OTA white table that gives every integrator of names a power of at least zero."""
    if white is None:
        return {name: 0.0 for name in names}
    if not isinstance(white, dict):
        raise NoiseError(f"OTA white powers {white!r} are not a table by integrator")
    for name in white:
        if name not in names:
            raise NoiseError(f"OTA white power for {name!r}, which is no integrator")
    result = {}
    for name in names:
        if name not in white:
            raise NoiseError(f"no OTA white power for {name}")
        value = white[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise NoiseError(f"OTA white power {value!r} of {name} is not a number of at least zero")
        result[name] = float(value)
    return result


def level_rule(figures, target_power, white=None):
    """Levels g_k = c sqrt((n_k + w_k) / a_k), with c such that the kT/C power sum n_k / g_k is target_power.

    figures: {integrator: (n_k, a_k)}, the kT/C power and capacitance at unit
    level; white: {integrator: w_k}, its OTA's white power at unit level, or
    None for none. Scaling integrator k's capacitors by g_k scales both n_k and
    w_k by 1/g_k, so the least sum of g_k a_k for a given sum of
    (n_k + w_k) / g_k is at g_k proportional to sqrt((n_k + w_k) / a_k). The
    common factor is then c = sum_k n_k sqrt(a_k / (n_k + w_k)) / target_power,
    and without OTA noise g_k = sqrt(n_k / a_k) sum_j sqrt(n_j a_j) / target_power.
    """
    _positive("target power", target_power)
    white = white_powers(tuple(figures), white)
    for name, (n, a) in figures.items():
        _positive(f"capacitance of {name}", a)
        if isinstance(n, bool) or not isinstance(n, (int, float)) or not math.isfinite(n) or n < 0:
            raise NoiseError(f"kT/C power {n!r} of {name} is not a number of at least zero")
        if n + white[name] <= 0:
            raise NoiseError(f"{name} has neither kT/C nor OTA white noise to set its level by")
    factor = sum(n * math.sqrt(a / (n + white[name])) for name, (n, a) in figures.items()) / target_power
    if factor <= 0:
        raise NoiseError("no integrator carries kT/C noise to meet the target with")
    return {name: factor * math.sqrt((n + white[name]) / a) for name, (n, a) in figures.items()}


def optimal_levels(network, fs, conditions, target_uv, edge=20e3, white=None):
    """Levels that meet target_uv of kT/C with the least total capacitance, the OTAs' white noise counted.

    white: {integrator: its OTA's white power at unit level, V^2} at the
    conditions' corner, or None to level on kT/C alone (level_rule).
    """
    _positive("target", target_uv)
    return level_rule(unit_level_noise(network, fs, conditions, edge), (target_uv * 1e-6) ** 2, white)


# OTA noise

@dataclass(frozen=True)
class OtaGains:
    """How one OTA's input-referred noise reaches the input of the block.

    white: in-band input-referred power per (V^2/Hz) of a white density that
    is flat in the sampled sequence (multiply by the folding of the OTA's noise
    bandwidth, 2 f_nbw / fs); flicker: power per unit K of a density K / f
    from low to the band edge.
    """
    integrator: str
    white: float
    flicker: float


def ota_gains(network, fs, edge=20e3, low=1.0, points=4001):
    """OtaGains of every integrator's OTA, its noise at the virtual ground (Network.vg_weights)."""
    _positive("low frequency", low)
    if low >= edge:
        raise NoiseError(f"low frequency {low!r} Hz is not below the band edge {edge!r} Hz")
    model = zmodel.ZModel(network, fs)
    gain = abs(model.output_response([0.0])[0])
    out_index = model.nodes.index(network.output)
    freqs = band(fs, edge, points)
    logs = np.geomspace(low, edge, points)
    result = {}
    for name in network.integrators:
        weights = network.vg_weights(name)
        h2 = np.abs(model.injection_response(freqs, name, weights)[out_index]) ** 2 * network.output_gain ** 2
        white = simpson(h2, freqs) / gain ** 2
        h2_log = np.abs(model.injection_response(logs, name, weights)[out_index]) ** 2 * network.output_gain ** 2
        # K/f over a log grid: integral of h2 K / f df = K * integral of h2 d(ln f)
        flicker = float(np.trapezoid(h2_log, np.log(logs))) / gain ** 2
        result[name] = OtaGains(name, white, flicker)
    return result


@dataclass(frozen=True)
class OtaNoiseTarget:
    integrator: str
    white_density: float   # V/sqrt(Hz), input-referred
    flicker_k: float       # V^2, of a density K / f
    fold: float            # 2 f_nbw / fs

    @property
    def corner_hz(self):
        """Where the allowed flicker density meets the allowed white one."""
        return self.flicker_k / self.white_density ** 2


def ota_share_uv(ktc_uv, total_uv, ota_uv):
    """The OTA share that keeps both its own budget and the total's: min(ota, sqrt(total^2 - ktc^2))."""
    for what, value in (("kT/C share", ktc_uv), ("total budget", total_uv), ("OTA budget", ota_uv)):
        _positive(what, value)
    if ktc_uv >= total_uv:
        raise NoiseError(f"the kT/C share of {ktc_uv} uV leaves no room in a total of {total_uv} uV")
    return min(ota_uv, math.sqrt(total_uv ** 2 - ktc_uv ** 2))


def ota_noise_targets(network, fs, taus, share_uv, flicker_fraction=0.5, edge=20e3, low=1.0):
    """Per OTA, the white density and flicker K that spend an equal part of share_uv.

    Each OTA gets share^2 / (number of OTAs) of input-referred power, flicker_fraction
    of it for flicker from low to the edge and the rest for white noise. The white
    noise reaches the sampled sequence over the loop's noise bandwidth 1/(4 tau),
    folded into 0 to fs/2, so its density in the sequence is 2 f_nbw / fs times
    the OTA's own.
    """
    _positive("OTA share", share_uv)
    if not 0 < flicker_fraction < 1:
        raise NoiseError(f"flicker fraction {flicker_fraction!r} is not inside 0 to 1")
    gains = ota_gains(network, fs, edge, low)
    missing = [name for name in gains if name not in taus]
    if missing:
        raise NoiseError(f"no loop time constant for the OTA of {missing[0]}")
    each = (share_uv * 1e-6) ** 2 / len(gains)
    targets = {}
    for name, g in gains.items():
        _positive(f"time constant of {name}", taus[name])
        fold = 2 * (1 / (4 * taus[name])) / fs
        white = math.sqrt((1 - flicker_fraction) * each / (g.white * fold))
        targets[name] = OtaNoiseTarget(name, white, flicker_fraction * each / g.flicker, fold)
    return targets
