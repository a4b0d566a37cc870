"""The OTAs' noise at the filter's input, through each phase's coupled network and the z-model.

Each OTA is a transconductor whose input noise drives the linear network of the capacitors connected
in its phase. At the end of the phase the network leaves noisy values on the virtual grounds that
settle and on the outputs that I2 and I4 hold, whose covariance follows from the phase's own modes,
and the z-model carries these samples to VOUT as it carries the kT/C charges. Flicker lies far
below the loops' bandwidth, so it reaches the samples unchanged.
`python -m misolt.filter.ota_noise` prints the report.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg

from misolt.filter import noise, noise_time, ota, zmodel
from misolt.measure import ngspice
from misolt.filter.extrema import greatest, least

FS_HZ = ota.FS_HZ
EDGE_HZ = 20e3
FLICKER_LOW_HZ = 1.0
WHITE_POINTS = 801
FLICKER_POINTS = 4001

# shares of the noise budget (architecture, Noise budget)
KTC_SHARE_UV = 50.0
WHITE_SHARE_UV = 45.0
FLICKER_SHARE_UV = 20.0
TOTAL_SHARE_UV = 72.0

# X = S gm / 8kT of the input pair, and the gate capacitance at each virtual ground, for the report
X_VALUES = (1.0, 1.4)
GATE_PF = (0.0, 1.0, 2.0, 3.0)

# One device's flicker density at 1 kHz times the square root of its gate area: 55.5 nV/rtHz for
# 100 um x 2 um (kit notes, sg13_hv_nmos at ss and 85 C). A pair reads sqrt(2) times one device.
FLICKER_NV_UM = 55.5 * math.sqrt(200.0)
FLICKER_REFERENCE_HZ = 1e3
OXIDE_F_PER_UM2 = 4.65e-15

# phase 2 ends half a period after phase 1 in the same period of the z-model
PHASE_DELAY = {"phase 1": 0.0, "phase 2": 0.5}
# The samples of one period count as independent of the next where the slowest mode of every
# phase decays below MEMORY_LIMIT over PHASE_S, the settling window.
PHASE_S = ota.WINDOW_S
MEMORY_LIMIT = 0.01

# A density array must reach this factor above the fastest mode's corner, because its excess over
# the white floor is integrated only as far as the array goes.
TOP_FACTOR = 10.0
EXCESS_POINTS_PER_DECADE = 200

# time-domain flicker check: the study's counts and the tests' short form
SEED = 20260301
STUDY_PERIODS, STUDY_RUNS = 1 << 20, 32
TEST_PERIODS, TEST_RUNS = 1 << 13, 32
BATCH = 4
SPREAD_LIMIT = 0.03
BOUND_SIGMAS = 2.0


class OtaNoiseError(ValueError):
    pass


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise OtaNoiseError(f"{what} = {value!r} is not a positive number")


def _at_least_zero(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value < 0:
        raise OtaNoiseError(f"{what} = {value!r} is not a number of at least zero")


def _per_ota(what, values, names):
    """values as {name: value} for every OTA; one number stands for all of them."""
    if not isinstance(values, dict):
        values = {name: values for name in names}
    for name in values:
        if name not in names:
            raise OtaNoiseError(f"{what} for {name!r}, which is no OTA of the network")
    missing = [name for name in names if name not in values]
    if missing:
        raise OtaNoiseError(f"no {what} for {missing[0]}")
    return dict(values)


def white_density(x, gm, temp_c):
    """The input-referred white density X 8kT / gm, in V^2/Hz."""
    _positive("X", x)
    _positive("gm", gm)
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c) \
            or temp_c <= -noise.CELSIUS:
        raise OtaNoiseError(f"temperature {temp_c!r} C is not above absolute zero")
    return x * 8 * noise.BOLTZMANN * (temp_c + noise.CELSIUS) / gm


# one phase's network

def with_gates(circuit, gate_caps):
    """The phase circuit with gate_caps[name] (F) from each OTA's virtual ground to AC ground."""
    c = circuit.capacitance.copy()
    for name in circuit.otas:
        _at_least_zero(f"gate capacitance of {name}", gate_caps[name])
        k = circuit.index(ota._ground(name))
        c[k, k] += gate_caps[name]
    return ota.PhaseCircuit(circuit.otas, circuit.nodes, c)


@dataclass(frozen=True)
class Loop:
    """One phase's network over the charges of the OTAs' outputs: dx/dt = a x + b e, node voltages w x.

    Each virtual ground holds its charge through the phase, so the OTAs' input noise e moves only
    the outputs' charges.
    """
    circuit: ota.PhaseCircuit
    a: np.ndarray
    b: np.ndarray
    w: np.ndarray
    taus: tuple

    def ota_index(self, name):
        return self.circuit.otas.index(name)

    def state_covariance(self, name):
        """Covariance of the outputs' charges per V^2/Hz of one OTA's input noise, stationary."""
        column = self.b[:, self.ota_index(name)]
        return linalg.solve_continuous_lyapunov(self.a, -0.5 * np.outer(column, column))

    def covariance(self, name):
        """Node voltages' covariance at the phase's end per V^2/Hz of one OTA's input noise, stationary."""
        return self.w @ self.state_covariance(name) @ self.w.T

    def windowed(self, name, length):
        """The same after a phase of the given length that starts free of this noise."""
        p = self.state_covariance(name)
        decay = linalg.expm(self.a * length)
        return self.w @ (p - decay @ p @ decay.T) @ self.w.T

    def memory(self, length):
        """The slowest mode's decay over a phase of the given length."""
        return math.exp(-length / max(self.taus))

    def slow_gains(self):
        """Node voltages per volt of each OTA's input noise at frequencies far below the modes."""
        return -self.w @ np.linalg.solve(self.a, self.b)

    def responses(self, freqs, transconductances=None):
        """Node voltages per volt of each OTA's input noise, shape (frequencies, nodes, OTAs).

        transconductances, shape (frequencies, OTAs), replaces each OTA's gm by its complex value at
        each frequency; without it every OTA keeps its gm.
        """
        eye = np.eye(len(self.a))
        if transconductances is None:
            return np.array([self.w @ np.linalg.solve(2j * np.pi * f * eye - self.a, self.b) for f in freqs])
        values = np.asarray(transconductances, dtype=complex)
        if values.shape != (len(freqs), len(self.circuit.otas)):
            raise OtaNoiseError(f"transconductances of shape {values.shape} for {len(freqs)} frequencies and "
                                f"{len(self.circuit.otas)} OTAs")
        grounds = -np.linalg.solve(self.b, self.a)
        result = []
        for f, g in zip(freqs, values):
            drive = np.diag(g)
            result.append(self.w @ np.linalg.solve(2j * np.pi * f * eye + drive @ grounds, drive))
        return np.array(result)


def loop(circuit, gms):
    """The Loop of a phase circuit; an OTA drives -gm (v_vg - e) into its output."""
    taus = ota.time_constants(circuit, gms)
    grounds = [circuit.index(ota._ground(name)) for name in circuit.otas]
    outputs = [circuit.index(ota._out(name)) for name in circuit.otas]
    gm = np.array([gms[name] for name in circuit.otas], dtype=float)
    w = np.linalg.solve(circuit.capacitance, np.eye(len(circuit.nodes))[:, outputs])
    a = -gm[:, None] * w[grounds, :]
    return Loop(circuit, a, np.diag(gm), w, tuple(taus))


# the samples that a phase leaves, and how the z-model takes them

@dataclass(frozen=True)
class Sample:
    """A node's noise at the end of a phase, entering the z-model's rows as now + before q."""
    phase: str
    node: str
    now: np.ndarray
    before: np.ndarray


def _hold_factor(circuit, name):
    """Output move per virtual-ground move of an OTA that holds: its charge is conserved."""
    row = circuit.capacitance[circuit.index(ota._ground(name))]
    out = circuit.index(ota._out(name))
    ground = circuit.index(ota._ground(name))
    others = [k for k in range(len(row)) if k not in (out, ground) and row[k] != 0]
    if others:
        raise OtaNoiseError(f"the virtual ground of {name}, which holds, has capacitors to other nodes; "
                            "its output is not modelled")
    return -row[ground] / row[out]


def samples(network, circuits, phases, unit, gate_caps):
    """Every Sample of every phase, in the phases' order, with the z-model's rows in network order.

    A settling virtual ground at e enters its own charge balance as (switched + held (1 - q)) e,
    where held counts the gate capacitance. An output that an OTA holds is read by its direct
    branches at the end of the other phase, so its move since its own phase's end enters their
    integrators' balances like the output itself: the holding phase adds the output's noise, and
    the OTA's own phase takes back its virtual ground's, times the hold factor.
    """
    nodes = network.order()
    result = []
    for phase, group in phases.items():
        circuit = circuits[phase]
        holding = [name for name in circuit.otas if name not in group]
        for b in network.branches:
            if b.into in group and b.source != zmodel.INPUT and b.source not in circuit.otas \
                    and b.op != "delayed":
                raise OtaNoiseError(f"{b.into} reads {b.source} in {phase}, where {b.source} has no OTA "
                                    "in the network")
            if b.into in group and b.source in holding and b.op == "unswitched":
                raise OtaNoiseError(f"an unswitched branch from {b.source}, which holds in {phase}, is not "
                                    "modelled")
        for name in group:
            switched, held = network.vg_weights(name)
            held += gate_caps[name] / unit
            now, before = np.zeros(len(nodes)), np.zeros(len(nodes))
            now[nodes.index(name)] += switched + held
            before[nodes.index(name)] -= held
            for other, other_group in phases.items():
                if other != phase and name in circuits[other].otas and name not in other_group:
                    factor = _hold_factor(circuits[other], name)
                    for b in network.branches:
                        if b.source == name and b.into in other_group and b.op == "direct":
                            now[nodes.index(b.into)] -= b.sign * b.coefficient * factor
            result.append(Sample(phase, ota._ground(name), now, before))
        for name in holding:
            now, before = np.zeros(len(nodes)), np.zeros(len(nodes))
            for b in network.branches:
                if b.source == name and b.into in group and b.op == "direct":
                    now[nodes.index(b.into)] += b.sign * b.coefficient
            result.append(Sample(phase, ota._out(name), now, before))
    return result


def sample_responses(model, chosen, freqs):
    """VOUT per unit of each sample's sequence, shape (samples, frequencies)."""
    freqs = np.asarray(freqs, dtype=float)
    now = np.array([s.now for s in chosen]).T
    before = np.array([s.before for s in chosen]).T
    out = model.nodes.index(model.network.output)
    result = np.empty((len(chosen), len(freqs)), dtype=complex)
    for k, zi in enumerate(np.exp(-2j * np.pi * freqs / model.fs)):
        result[:, k] = np.linalg.solve(model.m - zi * model.n_matrix, now + zi * before)[out]
    return model.network.output_gain * result


# the analysis at one corner

@dataclass(frozen=True)
class Fold:
    """How much of a white density one OTA's own sampled virtual ground carries, and its whole power.

    own: the variance of its own sample over S fs / 2; effective: its input-referred power over
    S fs / 2 times the white gain of its virtual ground alone (noise.ota_gains), which is the fold
    that a one-time-constant model would need to give the same power.
    """
    name: str
    own: float
    effective: float


class Analysis:
    """The OTAs' noise in the drawn network at one corner, for given gm and gate capacitance."""

    def __init__(self, network, conditions, gms, gate_caps, fs=FS_HZ, edge=EDGE_HZ, low=FLICKER_LOW_HZ,
                 phases=None, holding=None, output_load=ota.OUTPUT_LOAD_F):
        self.network = network
        self.conditions = conditions
        self.fs = fs
        self.edge = edge
        self.low = low
        self.phases = dict(phases or ota.PHASES)
        holding = dict(ota.HOLDING if holding is None else holding)
        for phase in self.phases:
            if phase not in PHASE_DELAY:
                raise OtaNoiseError(f"{phase!r} is not one of the phases {tuple(PHASE_DELAY)}")
        names = tuple(network.integrators)
        self.gms = _per_ota("gm", gms, names)
        for name, gm in self.gms.items():
            _positive(f"gm of {name}", gm)
        self.gate_caps = _per_ota("gate capacitance", gate_caps, names)
        for name, value in self.gate_caps.items():
            _at_least_zero(f"gate capacitance of {name}", value)
        _positive("flicker band's low edge", low)
        if low >= edge:
            raise OtaNoiseError(f"low frequency {low!r} Hz is not below the band edge {edge!r} Hz")
        levels = {name: conditions.unit for name in names}
        self.loops = {}
        for phase, group in self.phases.items():
            circuit = ota.phase_circuit(network, levels, group, holding.get(phase, ()), output_load)
            circuit = with_gates(circuit, self.gate_caps)
            self.loops[phase] = loop(circuit, {name: self.gms[name] for name in circuit.otas})
        for name in names:
            if not any(name in group for group in self.phases.values()):
                raise OtaNoiseError(f"{name} settles in no phase")
        self.samples = samples(network, {p: lp.circuit for p, lp in self.loops.items()}, self.phases,
                               conditions.unit, self.gate_caps)
        self.model = zmodel.ZModel(network, fs)
        self.gain = abs(self.model.output_response([0.0])[0])
        if self.gain <= 0:
            raise OtaNoiseError("the network has no passband gain to refer the noise to")
        self.white_freqs = noise.band(fs, edge, WHITE_POINTS)
        self.white_responses = sample_responses(self.model, self.samples, self.white_freqs)
        self.flicker_freqs = np.geomspace(low, edge, FLICKER_POINTS)
        self.flicker_responses = sample_responses(self.model, self.samples, self.flicker_freqs)
        self.names = names

    def _rows(self, phase):
        return [k for k, s in enumerate(self.samples) if s.phase == phase]

    def sample_covariance(self, name, phase):
        """Covariance of one phase's samples per V^2/Hz of one OTA's white noise (zero if not in the phase)."""
        rows = self._rows(phase)
        lp = self.loops[phase]
        if name not in lp.circuit.otas:
            return np.zeros((len(rows), len(rows)))
        index = [lp.circuit.index(self.samples[k].node) for k in rows]
        return lp.covariance(name)[np.ix_(index, index)]

    def power_of_covariances(self, covariances):
        """Input-referred in-band power (V^2) of samples white from period to period, {phase: covariance}."""
        density = np.zeros(len(self.white_freqs))
        for phase, covariance in covariances.items():
            g = self.white_responses[self._rows(phase)]
            density += np.einsum("mf,mn,nf->f", g, covariance, g.conj()).real * 2 / self.fs
        return noise.simpson(density, self.white_freqs) / self.gain ** 2

    def white_unit(self, name):
        """Input-referred in-band power per V^2/Hz of one OTA's white input noise."""
        return self.power_of_covariances({phase: self.sample_covariance(name, phase) for phase in self.phases})

    def white_powers(self, densities):
        """{OTA: input-referred in-band power (V^2)} for white densities {OTA: V^2/Hz}."""
        densities = _per_ota("white density", densities, self.names)
        for name, value in densities.items():
            _at_least_zero(f"white density of {name}", value)
        return {name: densities[name] * self.white_unit(name) for name in self.names}

    def white_powers_for_x(self, x):
        """white_powers with S = X 8kT / gm at the corner's temperature; x one number or {OTA: X}."""
        x = _per_ota("X", x, self.names)
        return self.white_powers({name: white_density(x[name], self.gms[name], self.conditions.temp_c)
                                  for name in self.names})

    def flicker_response(self, name, freqs, responses):
        """VOUT per volt of one OTA's slow input noise at freqs, its samples taken with their phase's delay."""
        total = np.zeros(len(freqs), dtype=complex)
        for phase, lp in self.loops.items():
            if name not in lp.circuit.otas:
                continue
            gains = lp.slow_gains()[:, lp.ota_index(name)]
            delay = np.exp(2j * np.pi * np.asarray(freqs) / self.fs * PHASE_DELAY[phase])
            for k in self._rows(phase):
                total += gains[lp.circuit.index(self.samples[k].node)] * delay * responses[k]
        return total

    def flicker_unit(self, name):
        """Input-referred power per unit K of a density K / f at one OTA's input, low to edge."""
        h2 = np.abs(self.flicker_response(name, self.flicker_freqs, self.flicker_responses)) ** 2
        return float(np.trapezoid(h2, np.log(self.flicker_freqs))) / self.gain ** 2

    def flicker_gain(self, name):
        """The rms gain from one OTA's input to the filter's input that a 1/f density sees over the band."""
        return math.sqrt(self.flicker_unit(name) / math.log(self.edge / self.low))

    def folds(self):
        """Fold of every OTA (Fold)."""
        alone = noise.ota_gains(self.network, self.fs, self.edge, self.low)
        result = {}
        for name in self.names:
            phase = next(p for p, group in self.phases.items() if name in group)
            lp = self.loops[phase]
            k = lp.circuit.index(ota._ground(name))
            own = lp.covariance(name)[k, k]
            effective = self.white_unit(name) / alone[name].white
            result[name] = Fold(name, own / (self.fs / 2), effective)
        return result

    def whiteness(self, length=PHASE_S):
        """(largest memory, largest relative change of a sampled variance) over the phases.

        The memory is the slowest mode's decay over the phase, which bounds the correlation of one
        period's samples with the next. The change is that of the variances after a phase of that
        length that starts free of the noise, against the stationary ones.
        """
        _positive("phase length", length)
        memory, change = [], []
        for phase, lp in self.loops.items():
            memory.append(lp.memory(length))
            index = [lp.circuit.index(self.samples[k].node) for k in self._rows(phase)]
            for name in lp.circuit.otas:
                stationary = np.diag(lp.covariance(name))[index]
                short = np.diag(lp.windowed(name, length))[index]
                change.append(float(np.max(np.abs(short - stationary) / stationary.max())))
        return greatest(memory)[1], greatest(change)[1]

    def check_whiteness(self, length=PHASE_S, limit=MEMORY_LIMIT):
        """The whiteness figures; a memory at or above the limit fails, since the samples are then not white."""
        memory, change = self.whiteness(length)
        if not memory < limit:
            raise OtaNoiseError(f"the slowest mode keeps {memory:.3g} of a state over a {length * 1e9:g} ns "
                                f"phase, not below {limit:g}, so the samples are not white from period to period")
        return memory, change


# totals

def uv(power):
    return math.sqrt(power) * 1e6


def total_uv(*powers):
    """Root sum of powers (V^2) in uV rms; every power must be a number of at least zero."""
    if not powers:
        raise OtaNoiseError("no power to add")
    for value in powers:
        _at_least_zero("noise power", value)
    return uv(sum(powers))


# flicker areas

@dataclass(frozen=True)
class PairArea:
    """An input pair's gate area per device for its share of the flicker total."""
    name: str
    gain: float           # rms gain from the OTA's input to the filter's input over the band
    device_um2: float     # gate area of one input device
    density_1k: float     # the pair's input-referred density at the reference frequency, V/rtHz
    power: float          # its input-referred flicker power, V^2

    @property
    def pair_um2(self):
        return 2 * self.device_um2

    @property
    def oxide_f(self):
        """Oxide capacitance of one device's gate, an upper bound of what it adds at the virtual ground."""
        return self.device_um2 * OXIDE_F_PER_UM2


def pair_areas(flicker_units, target_uv=FLICKER_SHARE_UV, density_nv_um=FLICKER_NV_UM,
               reference_hz=FLICKER_REFERENCE_HZ, band=(FLICKER_LOW_HZ, EDGE_HZ)):
    """Gate area per device of each OTA's pair that meets target_uv of flicker with the least total area.

    flicker_units: {OTA: input-referred power per unit K}. A pair of devices of area A each reads
    2 rho^2 / A at the reference frequency, so its power is u 2 rho^2 f_ref / A, and the least sum of
    areas under a fixed total is at A_k proportional to sqrt(u_k), the rms gain.
    """
    _positive("flicker target", target_uv)
    _positive("flicker density times root area", density_nv_um)
    _positive("reference frequency", reference_hz)
    if not flicker_units:
        raise OtaNoiseError("no OTA to size")
    for name, value in flicker_units.items():
        _positive(f"flicker gain of {name}", value)
    rho = density_nv_um * 1e-9
    budget = (target_uv * 1e-6) ** 2
    scale = 2 * rho ** 2 * reference_hz
    roots = sum(math.sqrt(u) for u in flicker_units.values())
    log_band = math.log(band[1] / band[0])
    result = {}
    for name, u in flicker_units.items():
        area = scale * math.sqrt(u) * roots / budget
        k = scale / area
        result[name] = PairArea(name, math.sqrt(u / log_band), area, math.sqrt(k / reference_hz), u * k)
    return result


# densities as arrays: what the OTA benches feed

def _spectrum(name, spectrum):
    try:
        freqs, density = spectrum
        freqs = np.asarray(freqs, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise OtaNoiseError(f"the noise spectrum of {name} is not two arrays of numbers") from None
    if freqs.ndim != 1 or density.ndim != 1:
        raise OtaNoiseError(f"the noise spectrum of {name} is not two one-dimensional arrays")
    if len(freqs) != len(density):
        raise OtaNoiseError(f"the noise spectrum of {name} has {len(freqs)} frequencies and "
                            f"{len(density)} densities")
    if len(freqs) < 3:
        raise OtaNoiseError(f"the noise spectrum of {name} has fewer than 3 points")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise OtaNoiseError(f"the frequencies of {name}'s noise spectrum are not positive, finite and rising")
    bad = np.flatnonzero(~np.isfinite(density) | (density <= 0))
    if len(bad):
        raise OtaNoiseError(f"the noise density of {name} at {freqs[bad[0]]:g} Hz is {float(density[bad[0]])!r}, "
                            "not a positive number")
    return freqs, density


def floor(freqs, density, fs=FS_HZ):
    """The white floor of a density array: its least value at or above fs/2."""
    above = np.flatnonzero(np.asarray(freqs) >= fs / 2)
    if not len(above):
        raise OtaNoiseError(f"the noise spectrum does not reach fs/2 = {fs / 2:g} Hz")
    return least(np.asarray(density)[above])[1]


def _log_interpolate(freqs, density, at):
    return np.exp(np.interp(np.log(at), np.log(freqs), np.log(density)))


@dataclass(frozen=True)
class Result:
    """Input-referred noise of the block at one corner: kT/C and each OTA's white and flicker powers (V^2)."""
    corner: str
    ktc: float
    white: dict
    flicker: dict

    @property
    def white_uv(self):
        return uv(sum(self.white.values()))

    @property
    def flicker_uv(self):
        return uv(sum(self.flicker.values()))

    @property
    def total_uv(self):
        return total_uv(self.ktc, *self.white.values(), *self.flicker.values())


def transconductance_at(name, value, grid):
    """One OTA's complex transconductance (Hz, S) on grid, interpolated in log frequency."""
    try:
        freqs, gm = value
        freqs = np.asarray(freqs, dtype=float)
        gm = np.asarray(gm, dtype=complex)
    except (TypeError, ValueError):
        raise OtaNoiseError(f"the transconductance of {name} is not two arrays of numbers") from None
    if freqs.ndim != 1 or gm.shape != freqs.shape or len(freqs) < 2:
        raise OtaNoiseError(f"the transconductance of {name} is not two arrays of the same length, at least 2")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0) \
            or not np.all(np.isfinite(gm)):
        raise OtaNoiseError(f"the transconductance of {name} is not finite on positive, rising frequencies")
    if freqs[0] > grid[0] * (1 + 1e-9) or freqs[-1] < grid[-1] * (1 - 1e-9):
        raise OtaNoiseError(f"the transconductance of {name} covers {freqs[0]:g} to {freqs[-1]:g} Hz, not "
                            f"{grid[0]:g} to {grid[-1]:g} Hz")
    at = np.log(np.clip(grid, freqs[0], freqs[-1]))
    return np.interp(at, np.log(freqs), gm.real) + 1j * np.interp(at, np.log(freqs), gm.imag)


def spectrum_powers(analysis, spectra, transconductances=None):
    """({OTA: white power}, {OTA: flicker power}) of input-referred density arrays {OTA: (Hz, V^2/Hz)}.

    The least density at or above fs/2 is the white floor, folded through the phase's modes. The
    excess above fs/2 is integrated through the same modes and taken as white from period to period
    too, and the excess below fs/2 is sampled unchanged and carried as flicker from the band's low
    edge. Above the array's last frequency the density is taken at the floor.

    With transconductances {OTA: (Hz, complex S)}, every OTA of a phase, holding ones too, drives
    the network with its own transconductance from fs/2 to the array's last frequency, and there the
    whole density goes through those responses in place of the floor's share of the modes.
    """
    spectra = _per_ota("noise spectrum", spectra, analysis.names)
    if transconductances is not None:
        transconductances = _per_ota("transconductance", transconductances, analysis.names)
    fastest = min(min(lp.taus) for lp in analysis.loops.values())
    top = TOP_FACTOR / (2 * math.pi * fastest)
    white, flicker = {}, {}
    for name in analysis.names:
        freqs, density = _spectrum(name, spectra[name])
        if freqs[0] > analysis.low:
            raise OtaNoiseError(f"the noise spectrum of {name} starts at {freqs[0]:g} Hz, above the band's "
                                f"low edge of {analysis.low:g} Hz")
        if freqs[-1] < top:
            raise OtaNoiseError(f"the noise spectrum of {name} ends at {freqs[-1]:g} Hz, below {top:g} Hz, "
                                f"{TOP_FACTOR:g} times the fastest mode's corner")
        base = floor(freqs, density, analysis.fs)

        # excess above fs/2, through the modes
        decades = math.log10(freqs[-1] / (analysis.fs / 2))
        grid = np.geomspace(analysis.fs / 2, freqs[-1], max(3, math.ceil(decades * EXCESS_POINTS_PER_DECADE)))
        whole = _log_interpolate(freqs, density, grid)
        covariances = {}
        for phase, lp in analysis.loops.items():
            if name not in lp.circuit.otas:
                continue
            index = [lp.circuit.index(analysis.samples[k].node) for k in analysis._rows(phase)]
            flat = lp.responses(grid)[:, index, lp.ota_index(name)]
            cross = np.einsum("fm,fn->fmn", flat, flat.conj()).real * (whole - base)[:, None, None]
            if transconductances is not None:
                values = np.column_stack([transconductance_at(other, transconductances[other], grid)
                                          for other in lp.circuit.otas])
                h = lp.responses(grid, values)[:, index, lp.ota_index(name)]
                cross = np.einsum("fm,fn->fmn", h, h.conj()).real * whole[:, None, None] \
                    - np.einsum("fm,fn->fmn", flat, flat.conj()).real * base
            covariances[phase] = base * analysis.sample_covariance(name, phase) + np.trapezoid(cross, grid, axis=0)
        white[name] = analysis.power_of_covariances(covariances)

        # excess in the band, unfolded
        low = _log_interpolate(freqs, density, analysis.flicker_freqs) - base
        h2 = np.abs(analysis.flicker_response(name, analysis.flicker_freqs, analysis.flicker_responses)) ** 2
        flicker[name] = float(np.trapezoid(h2 * low, analysis.flicker_freqs)) / analysis.gain ** 2
    return white, flicker


def input_noise(network, unit_farad, corner, spectra, gms, gate_caps, transconductances=None, **options):
    """Result of the drawn network at a corner (name, temperature C, capacitor factor) from each OTA's
    density arrays {OTA: (Hz, V^2/Hz)}, with its kT/C share; transconductances as in spectrum_powers."""
    name, temp_c, cap_factor = corner
    conditions = noise.Conditions(unit_farad, temp_c, cap_factor)
    analysis = Analysis(network, conditions, gms, gate_caps, **options)
    analysis.check_whiteness()
    white, flicker = spectrum_powers(analysis, spectra, transconductances)
    ktc = sum(s.power for s in noise.kt_c_sources(network, analysis.fs, conditions, analysis.edge))
    return Result(name, ktc, white, flicker)


def worst_input_noise(network, corners, unit_farad, spectra, gms, gate_caps, **options):
    """The Result of the greatest total over corners [(name, temperature C, capacitor factor)]."""
    if not corners:
        raise OtaNoiseError("no corner to take the worst of")
    results = [input_noise(network, unit_farad, corner, spectra, gms, gate_caps, **options) for corner in corners]
    return results[greatest([r.total_uv for r in results])[0]]


# second method: ngspice .noise of each phase's linear network

SPICE_LIMIT = 1e-3
SPICE_SWEEP = (1.0, 1e12, 50)
SPICE_SOURCE_OHM = 1e3
SPICE_OFF_OHM = 1e-9


def capacitor_lines(c, names, form=".12e"):
    """Capacitor elements of a nodal capacitance matrix c over the nodes names, each to ground included."""
    lines = []
    for i in range(len(c)):
        for j in range(i + 1, len(c)):
            if c[i, j] != 0:
                lines.append(f"c{len(lines) + 1} {names[i]} {names[j]} {-c[i, j]:{form}}")
        to_ground = c[i].sum()
        if abs(to_ground) > 1e-9 * abs(c[i, i]):
            lines.append(f"c{len(lines) + 1} {names[i]} 0 {to_ground:{form}}")
    return lines


def spice_deck(lp, title="ota_noise phase network"):
    """(deck text, [(tag, source, node, other node or None)]) of .noise runs over one phase's network.

    Every OTA is a VCCS from its virtual ground and a noise node, whose only element is a resistor to
    ground, so that node carries 4kTR. One source at a time keeps its resistor, and the others are
    set near zero. Each node's variance, and each pair's through the variance of their difference,
    is the integrated output noise; the first run of each source reads its own density over 1 Hz to
    1 MHz for the calibration. Leak resistors of 1e15 ohm without noise give every node a DC path.
    """
    circuit = lp.circuit
    labels = {node: f"n{k}" for k, node in enumerate(circuit.nodes)}
    lines = [f"* {title}", "* written by misolt.filter.ota_noise.spice_deck", ""]
    lines += capacitor_lines(circuit.capacitance, [labels[node] for node in circuit.nodes])
    for k, name in enumerate(circuit.otas):
        vg, out = labels[ota._ground(name)], labels[ota._out(name)]
        lines.append(f"g{k} {out} 0 {vg} e{k} {lp.b[k, k]:.12e}")
        lines.append(f"r{k} e{k} 0 {SPICE_SOURCE_OHM:g}")
    for node in circuit.nodes:
        lines.append(f"rleak_{labels[node]} {labels[node]} 0 1e15 noisy=0")
    lines.append("vref ref 0 dc 0 ac 1")
    lines.append("rref ref 0 1k noisy=0")
    start, stop, per_decade = SPICE_SWEEP
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    runs = []
    nodes = list(circuit.nodes)
    for k, name in enumerate(circuit.otas):
        for m in range(len(circuit.otas)):
            lines.append(f"alter r{m} = {SPICE_SOURCE_OHM if m == k else SPICE_OFF_OHM:g}")
        tag = f"s{k}_own"
        runs.append((tag, name, None, None))
        lines += [f"noise v(e{k}) vref dec {per_decade} {start:g} 1e6", f"echo tag {tag}", "print onoise_total"]
        for i, a in enumerate(nodes):
            for b in nodes[i:]:
                tag = f"s{k}_{labels[a]}_{labels[b]}"
                runs.append((tag, name, a, None if a == b else b))
                what = f"v({labels[a]})" if a == b else f"v({labels[a]},{labels[b]})"
                lines += [f"noise {what} vref dec {per_decade} {start:g} {stop:g}", f"echo tag {tag}",
                          "print onoise_total"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), runs


def parse_spice(text, runs):
    """{tag: integrated rms} of every run in an ngspice log; each tag exactly once with a finite number."""
    found = {}
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("tag "):
            tag = line[4:].strip()
            following = lines[k + 1] if k + 1 < len(lines) else ""
            if not following.startswith("onoise_total = "):
                raise OtaNoiseError(f"no onoise_total after tag {tag} in the ngspice log")
            try:
                value = float(following.split("=", 1)[1])
            except ValueError:
                raise OtaNoiseError(f"onoise_total of {tag} in the ngspice log is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise OtaNoiseError(f"onoise_total of {tag} in the ngspice log is {value}")
            if tag in found:
                raise OtaNoiseError(f"tag {tag} appears twice in the ngspice log")
            found[tag] = value
    missing = [tag for tag, *_ in runs if tag not in found]
    if missing:
        raise OtaNoiseError(f"the ngspice log has no figure for {missing[0]}")
    return found


def run_spice(deck, folder):
    """Runs ngspice on a deck in folder and returns its log; any error or warning fails the run."""
    try:
        return ngspice.run(deck, folder)
    except ngspice.SpiceError as error:
        raise OtaNoiseError(f"the second method cannot run: {error}") from None


def spice_covariances(lp, folder):
    """{OTA: node covariance per V^2/Hz of its input noise} from ngspice .noise of the loop's network."""
    deck, runs = spice_deck(lp)
    found = parse_spice(run_spice(deck, folder), runs)
    start = SPICE_SWEEP[0]
    nodes = list(lp.circuit.nodes)
    result = {}
    for name in lp.circuit.otas:
        own = next(tag for tag, source, a, _ in runs if source == name and a is None)
        density = found[own] ** 2 / (1e6 - start)
        variance = {}
        for tag, source, a, b in runs:
            if source == name and a is not None:
                variance[(a, b)] = found[tag] ** 2 / density
        cov = np.zeros((len(nodes), len(nodes)))
        for i, a in enumerate(nodes):
            cov[i, i] = variance[(a, None)]
        for i, a in enumerate(nodes):
            for j in range(i + 1, len(nodes)):
                b = nodes[j]
                cov[i, j] = cov[j, i] = (cov[i, i] + cov[j, j] - variance[(a, b)]) / 2
        result[name] = cov
    return result


def spice_comparison(analysis, folder):
    """Largest difference of a sample's variance or covariance, ngspice against the Lyapunov solution.

    Each difference is taken relative to the largest sampled variance of its source.
    Returns (largest difference, [(phase, OTA, sample, sample, ngspice, analysis)]).
    """
    rows = []
    worst = []
    for phase, lp in analysis.loops.items():
        spice = spice_covariances(lp, Path(folder) / phase.replace(" ", "_"))
        index = [lp.circuit.index(analysis.samples[k].node) for k in analysis._rows(phase)]
        for name in lp.circuit.otas:
            ours = lp.covariance(name)
            scale = greatest(np.diag(ours)[index])[1]
            for i in index:
                for j in index:
                    if j < i:
                        continue
                    rows.append((phase, name, lp.circuit.nodes[i], lp.circuit.nodes[j], spice[name][i, j], ours[i, j]))
                    worst.append(abs(spice[name][i, j] - ours[i, j]) / scale)
    return greatest(worst)[1], rows


# time-domain check of the flicker share

def flicker_band_powers(periods, k_value, low, edge, fs=FS_HZ):
    """Power of K / f in each bin of a record of periods, over the bin's own band cut to low to edge.

    The record runs at two samples a period (the ends of phase 1 and phase 2), so its bins lie at
    k fs / periods up to fs. The first bin must lie above low's half bin, since a DC bin carries no
    tone.
    """
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 4:
        raise OtaNoiseError(f"periods {periods!r} is not a count of at least 4")
    _at_least_zero("flicker K", k_value)
    bin_hz = fs / periods
    if low < bin_hz / 2:
        raise OtaNoiseError(f"a record of {periods} periods has bins of {bin_hz:g} Hz, too coarse for a "
                            f"low edge of {low:g} Hz")
    centres = np.arange(periods + 1) * bin_hz
    lower = np.clip(centres - bin_hz / 2, low, edge)
    upper = np.clip(centres + bin_hz / 2, low, edge)
    powers = k_value * np.log(upper / lower)
    powers[0] = 0.0
    return centres, powers


def _flicker_sequence(rng, band_powers):
    # each bin a cos + b sin with a, b normal of variance p, so its mean square is p
    count = len(band_powers) - 1
    size = 2 * count
    deviation = np.sqrt(band_powers)
    spectrum = (rng.standard_normal(len(band_powers)) - 1j * rng.standard_normal(len(band_powers))) * deviation
    spectrum *= size / 2
    spectrum[0] = 0.0
    spectrum[-1] = 0.0
    return np.fft.irfft(spectrum, size)


def flicker_time(analysis, k_values, periods, seeds):
    """Each run's input-referred power of VOUT from every OTA's 1/f sequence, and the expectation.

    Every OTA gets a periodic 1/f sequence of the record's length at two samples a period, read at
    the end of phase 1 and of phase 2. Its samples enter the z-model recursion M y[n] = N y[n-1] +
    now r[n] + before r[n-1] with the phase networks' slow gains. The recursion runs the record's
    last stretch first and then the whole record, so its output is the periodic steady state, whose
    mean square is the in-band power because nothing outside the band drives it.
    """
    k_values = _per_ota("flicker K", k_values, analysis.names)
    for name, value in k_values.items():
        _at_least_zero(f"flicker K of {name}", value)
    if not any(k_values.values()):
        raise OtaNoiseError("every flicker K is zero")
    if not seeds:
        raise OtaNoiseError("no seed, so no run")
    model = analysis.model
    nodes = model.nodes
    out = nodes.index(analysis.network.output)
    centres, unit_bands = flicker_band_powers(periods, 1.0, analysis.low, analysis.edge, analysis.fs)
    band_powers = {name: k_values[name] * unit_bands for name in analysis.names}

    # the injections of each OTA's phase-1 and phase-2 samples
    drives = {}
    for name in analysis.names:
        vectors = {phase: (np.zeros(len(nodes)), np.zeros(len(nodes))) for phase in analysis.phases}
        for phase, lp in analysis.loops.items():
            if name not in lp.circuit.otas:
                continue
            gains = lp.slow_gains()[:, lp.ota_index(name)]
            for k in analysis._rows(phase):
                s = analysis.samples[k]
                vectors[phase][0][:] += gains[lp.circuit.index(s.node)] * s.now
                vectors[phase][1][:] += gains[lp.circuit.index(s.node)] * s.before
        drives[name] = vectors

    # expectation from the analysis' transfer at the bins' centres
    used = unit_bands > 0
    responses = sample_responses(model, analysis.samples, centres[used])
    expected = 0.0
    for name in analysis.names:
        h2 = np.abs(analysis.flicker_response(name, centres[used], responses)) ** 2
        expected += float(np.sum(h2 * band_powers[name][used]))
    expected /= analysis.gain ** 2

    prefix = noise_time.startup_periods(model)
    if prefix > periods:
        raise OtaNoiseError(f"a record of {periods} periods is shorter than the start-up of {prefix}")
    step = np.linalg.solve(model.m, model.n_matrix)
    powers = []
    for first in range(0, len(seeds), BATCH):
        batch = seeds[first:first + BATCH]
        drive = np.zeros((periods, len(nodes), len(batch)))
        for column, seed in enumerate(batch):
            rng = np.random.default_rng(seed)
            for name in analysis.names:
                x = _flicker_sequence(rng, band_powers[name])
                for phase, offset in PHASE_DELAY.items():
                    if phase not in analysis.phases:
                        continue
                    now, before = drives[name][phase]
                    e = x[int(round(2 * offset))::2]
                    drive[:, :, column] += np.outer(e, now) + np.outer(np.roll(e, 1), before)
        drive = np.linalg.solve(model.m, drive.transpose(1, 0, 2).reshape(len(nodes), -1)) \
            .reshape(len(nodes), periods, len(batch)).transpose(1, 0, 2)
        y = np.zeros((len(nodes), len(batch)))
        for n in range(periods - prefix, periods):
            y = step @ y + drive[n]
        record = np.empty((periods, len(batch)))
        for n in range(periods):
            y = step @ y + drive[n]
            record[n] = y[out]
        powers.extend((analysis.network.output_gain ** 2 * np.mean(record ** 2, axis=0) / analysis.gain ** 2)
                      .tolist())
    return np.array(powers), expected


@dataclass(frozen=True)
class TimeCheck:
    """The time-domain flicker power: mean of the runs and its spread, against the expectation and the analysis."""
    mean: float
    spread: float
    expected: float
    analysis: float
    runs: int
    periods: int

    @property
    def relative(self):
        return self.spread / self.mean

    @property
    def sigmas(self):
        return (self.mean - self.expected) / self.spread

    def passed(self, bound=BOUND_SIGMAS, spread_limit=SPREAD_LIMIT):
        for what, value in (("bound", bound), ("spread limit", spread_limit)):
            _positive(what, value)
        return math.isfinite(self.mean) and self.relative < spread_limit and \
            abs(self.mean - self.expected) <= bound * self.spread


def flicker_check(analysis, k_values, periods, runs, seed=SEED):
    """TimeCheck of the flicker of every OTA with densities {OTA: K}."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise OtaNoiseError(f"runs {runs!r} is not a count of at least 2")
    powers, expected = flicker_time(analysis, k_values, periods, [seed + k for k in range(runs)])
    k_values = _per_ota("flicker K", k_values, analysis.names)
    reference = sum(k_values[name] * analysis.flicker_unit(name) for name in analysis.names)
    return TimeCheck(float(powers.mean()), float(powers.std(ddof=1) / math.sqrt(runs)), expected, reference,
                     runs, periods)


# report

@dataclass(frozen=True)
class Settling:
    """The OTA targets' setting: the scaled ladder, its levels from the table's drawn capacitance, the residual."""
    ladder: zmodel.Network
    levels: dict
    residual: float


def settling_of(table, residual=None):
    """Settling of a capacitor table; the residual is the settling share's unless given."""
    from misolt.filter import captable
    ladder = ota.scaled_ladder()
    totals = {name: pf * 1e-12 for name, pf in captable.capacitance_pf(table).items()}
    levels = ota.levels_for_totals(ladder, totals)
    return Settling(ladder, levels, ota.residual_for_share(ladder, FS_HZ) if residual is None else residual)


def present_gms(settling):
    """({OTA: gm}, {OTA: its own time constant}) of the OTA targets, I2 and I4 holding in phase 2."""
    targets, _ = ota.settling_targets(settling.ladder, settling.levels, settling.residual, holding=ota.HOLDING)
    return {t.name: t.gm for t in targets}, {t.name: t.isolated_tau for t in targets}


def retargeted_gms(settling, gate_caps):
    """The OTA targets' gm with gate capacitance at the virtual grounds: each phase's gm in proportion to
    C_eff / beta with the slowest mode at the residual's time constant, and the greater of two phases."""
    tau = ota.time_constant_for(settling.residual)
    gate_caps = _per_ota("gate capacitance", gate_caps, tuple(settling.ladder.integrators))
    asked = {}
    for phase, group in ota.PHASES.items():
        circuit = ota.phase_circuit(settling.ladder, settling.levels, group, ota.HOLDING.get(phase, ()))
        for name, gm in ota.gms_for(with_gates(circuit, gate_caps), tau).items():
            asked.setdefault(name, []).append(gm)
    return {name: greatest(asked[name])[1] for name in settling.ladder.integrators}


def corners_of(kit):
    """[(name, temperature C, capacitor factor)] of the worst crossing and the signed-off corners."""
    from misolt import kit as kitmod
    from misolt.filter import captable
    return [(name, temp, kitmod.cap_corner_factor(cap, kit)) for name, temp, cap in
            (captable.WORST,) + captable.CORNERS]


def _white_rows(say, analyses, corners, ktc, x_values, gate_pf):
    """Print the white-noise rows; return the (gate, corner) pairs whose samples are not white."""
    failed = []
    say(f"  {'X':>4} {'gate':>5}  {'corner':15s} " + " ".join(f"{n:>6s}" for n in analyses[(gate_pf[0],
        corners[0][0])].names) + f" {'white':>7} {'kT/C':>7} {'total':>7}  white samples")
    for x in x_values:
        for pf in gate_pf:
            for name, _, _ in corners:
                a = analyses[(pf, name)]
                memory, _ = a.whiteness()
                white = memory < MEMORY_LIMIT
                if not white and (pf, name) not in failed:
                    failed.append((pf, name))
                powers = a.white_powers_for_x(x)
                total = total_uv(sum(powers.values()), (ktc[name] * 1e-6) ** 2, (FLICKER_SHARE_UV * 1e-6) ** 2)
                say(f"  {x:4.2f} {pf:4g}p  {name:15s} " + " ".join(f"{uv(p):6.2f}" for p in powers.values())
                    + f" {uv(sum(powers.values())):7.2f} {ktc[name]:7.2f} {total:7.2f}  "
                    + ("yes" if white else f"NO, memory {memory:.4f}"))
    return failed


def report(out=sys.stdout, x_values=X_VALUES, gate_pf=GATE_PF, spice=None):
    """Print the report; True where the samples are white at every corner and ngspice agrees."""
    from misolt import kit as kitmod
    from misolt.filter import captable

    def say(text=""):
        print(text, file=out)

    kit = kitmod.load()
    table = captable.design(kit=kit)
    network = captable.drawn_network(table)
    settling = settling_of(table)
    gms, alone = present_gms(settling)
    corners = corners_of(kit)
    ktc = {name: total for name, (total, _) in captable.noise_report(table, kit).items()}
    worst = corners[0]

    say(f"OTA noise of bitas_lowpass through the phase networks and the z-model (commit {noise_time.commit()})")
    say(f"drawn capacitor table, unit {table.unit_farad * 1e15:.2f} fF, output load "
        f"{ota.OUTPUT_LOAD_F * 1e12:g} pF; gm of the OTA targets (settling residual {settling.residual:.3e}): "
        + ", ".join(f"{k} {v * 1e3:.3f} mS" for k, v in gms.items()))
    say("corners: " + ", ".join(f"{n} ({t:g} C, capacitors x{f:g})" for n, t, f in corners))
    say(f"the samples count as white where every phase's slowest mode decays below {MEMORY_LIMIT:g} over "
        f"{PHASE_S * 1e9:.0f} ns")
    say()

    def analyses_for(chosen):
        return {(pf, name): Analysis(network, noise.Conditions(table.unit_farad, temp, factor), chosen[pf],
                                     pf * 1e-12)
                for pf in gate_pf for name, temp, factor in corners}

    analyses = analyses_for({pf: gms for pf in gate_pf})
    say(f"Modes with these gm at {worst[0]}, and at the corner of the slowest mode its decay over the phase "
        "and the sampled variances' change from stationary")
    for pf in gate_pf:
        figures = {name: analyses[(pf, name)].whiteness() for name, _, _ in corners}
        corner = list(figures)[greatest([memory for memory, _ in figures.values()])[0]]
        memory, change = figures[corner]
        modes = "; ".join(f"{phase} " + ", ".join(f"{t * 1e9:.1f}" for t in lp.taus) + " ns"
                          for phase, lp in analyses[(pf, worst[0])].loops.items())
        say(f"  gate {pf:g} pF: {modes}; at {corner} decay {memory:.1e}, variance change {change:.1e}")
    say()

    say(f"White noise with these gm, input-referred uV rms, 0 to {EDGE_HZ / 1e3:g} kHz (share "
        f"{WHITE_SHARE_UV:g} uV); total with kT/C and the flicker share of {FLICKER_SHARE_UV:g} uV "
        f"(budget {TOTAL_SHARE_UV:g} uV)")
    failed = _white_rows(say, analyses, corners, ktc, x_values, gate_pf)
    say()

    retargeted = {pf: retargeted_gms(settling, pf * 1e-12) for pf in gate_pf}
    say("gm retargeted with the gate capacitance, so that the slowest mode is again "
        f"{ota.time_constant_for(settling.residual) * 1e9:.1f} ns at the typical capacitors")
    for pf in gate_pf:
        total = sum(retargeted[pf].values())
        say(f"  gate {pf:g} pF: " + ", ".join(f"{k} {v * 1e3:.3f}" for k, v in retargeted[pf].items())
            + f" mS; OTAs {total / ota.GM_PER_ID * ota.SUPPLY_PER_ID * 1e3:.3f} mA at gm/Id = "
              f"{ota.GM_PER_ID:g} /V")
    again = analyses_for(retargeted)
    say("White noise with the retargeted gm")
    failed += [(f"retargeted {pf:g}", name) for pf, name in _white_rows(say, again, corners, ktc, x_values, gate_pf)]
    say()

    say(f"Each phase's part at {worst[0]}, X = 1, the targets' gm (uV)")
    for pf in gate_pf:
        a = analyses[(pf, worst[0])]
        parts = []
        for n in a.names:
            density = white_density(1.0, gms[n], worst[1])
            parts.append(f"{n} " + " / ".join(
                f"{uv(density * a.power_of_covariances({p: a.sample_covariance(n, p)})):.2f}" for p in a.phases))
        say(f"  gate {pf:g} pF ({' / '.join(a.phases)}): " + ", ".join(parts))
    say()

    fs = FS_HZ
    say(f"Folds at {worst[0]} with the targets' gm: the one-time-constant model's 2 f_nbw / fs with each "
        "OTA's own time constant, the own virtual ground's sampled variance over S fs/2, and the fold that "
        "the one-time-constant model would need for the same power")
    alone_gains = noise.ota_gains(network, fs, EDGE_HZ, FLICKER_LOW_HZ)
    for pf in gate_pf:
        folds = analyses[(pf, worst[0])].folds()
        say(f"  gate {pf:g} pF: " + ", ".join(
            f"{n} {2 / (4 * alone[n]) / fs:.1f} / {f.own:.1f} / {f.effective:.1f}" for n, f in folds.items()))
    power = sum(alone_gains[n].white * 2 / (4 * alone[n]) / fs *
                white_density(1.0, gms[n], worst[1]) for n in network.integrators)
    say(f"  the one-time-constant model at X = 1 and no gate capacitance gives {uv(power):.2f} uV")
    say()

    say(f"Flicker: rms gain from each OTA's input to the filter's input over {FLICKER_LOW_HZ:g} Hz to "
        f"{EDGE_HZ / 1e3:g} kHz, and the pair areas for {FLICKER_SHARE_UV:g} uV at "
        f"{FLICKER_NV_UM:.1f} nV/rtHz um per device at {FLICKER_REFERENCE_HZ:g} Hz")
    say("  virtual-ground model alone (noise.ota_gains): " + ", ".join(
        f"{n} {math.sqrt(g.flicker / math.log(EDGE_HZ / FLICKER_LOW_HZ)):.3f}" for n, g in alone_gains.items()))
    for pf in gate_pf:
        a = analyses[(pf, worst[0])]
        areas = pair_areas({n: a.flicker_unit(n) for n in a.names})
        say(f"  gate {pf:g} pF at {worst[0]}:")
        say(f"    {'OTA':4s} {'gain':>6s} {'device um2':>10s} {'pair um2':>9s} {'nV/rtHz':>8s} {'uV':>6s} "
            f"{'Cox WL pF':>9s}")
        for n, p in areas.items():
            say(f"    {n:4s} {p.gain:6.3f} {p.device_um2:10.0f} {p.pair_um2:9.0f} {p.density_1k * 1e9:8.1f} "
                f"{uv(p.power):6.2f} {p.oxide_f * 1e12:9.2f}")
        say(f"    pairs in all {sum(p.pair_um2 for p in areas.values()):.0f} um2")

    agreed = True
    if spice is not None:
        say()
        pf = 2.0 if 2.0 in gate_pf else gate_pf[0]
        difference, rows = spice_comparison(analyses[(pf, worst[0])], spice)
        agreed = difference < SPICE_LIMIT
        say(f"ngspice .noise of the phase networks at {worst[0]}, gate {pf:g} pF: the largest difference of a "
            f"sampled variance or covariance is {difference:.2e} of its source's largest sampled variance "
            f"({len(rows)} figures, limit {SPICE_LIMIT:g}, in {spice}): {'pass' if agreed else 'FAIL'}")
    if failed:
        say()
        say("samples not white from period to period: " + ", ".join(f"gate {pf} pF at {name}" for pf, name in failed))
    return agreed and not failed


def flicker_report(out=sys.stdout, periods=STUDY_PERIODS, runs=STUDY_RUNS, gate_pf=2.0, seed=SEED):
    """The time-domain flicker run at the worst crossing with the pair areas for the flicker share."""
    from misolt import kit as kitmod
    from misolt.filter import captable

    def say(text=""):
        print(text, file=out)

    kit = kitmod.load()
    table = captable.design(kit=kit)
    network = captable.drawn_network(table)
    gms, _ = present_gms(settling_of(table))
    name, temp, factor = corners_of(kit)[0]
    a = Analysis(network, noise.Conditions(table.unit_farad, temp, factor), gms, gate_pf * 1e-12)
    areas = pair_areas({n: a.flicker_unit(n) for n in a.names})
    k_values = {n: p.density_1k ** 2 * FLICKER_REFERENCE_HZ for n, p in areas.items()}
    check = flicker_check(a, k_values, periods, runs, seed)
    say(f"Flicker share at {name}, gate {gate_pf:g} pF, pair areas for {FLICKER_SHARE_UV:g} uV (commit {noise_time.commit()})")
    say(f"{runs} runs of {periods} periods, seeds {seed} to {seed + runs - 1}, "
        f"{FLICKER_LOW_HZ:g} Hz to {EDGE_HZ / 1e3:g} kHz")
    say(f"  analysis      {check.analysis * 1e12:9.3f} uV2 ({uv(check.analysis):.3f} uV)")
    say(f"  expectation   {check.expected * 1e12:9.3f} uV2 (the analysis' transfer on the record's bins)")
    say(f"  time domain   {check.mean * 1e12:9.3f} +- {check.spread * 1e12:.3f} uV2 ({check.relative:.2%}), "
        f"{check.sigmas:+.2f} sigma: {'pass' if check.passed() else 'FAIL'}")
    return check.passed()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--x", type=float, nargs="+", default=list(X_VALUES))
    parser.add_argument("--gate-pf", type=float, nargs="+", default=list(GATE_PF))
    parser.add_argument("--spice", metavar="DIR", help="also run the ngspice comparison in DIR")
    parser.add_argument("--flicker-time", action="store_true", help="run the time-domain flicker check only")
    parser.add_argument("--periods", type=int, default=STUDY_PERIODS)
    parser.add_argument("--runs", type=int, default=STUDY_RUNS)
    args = parser.parse_args(argv)
    try:
        if args.flicker_time:
            return 0 if flicker_report(periods=args.periods, runs=args.runs) else 1
        return 0 if report(x_values=args.x, gate_pf=args.gate_pf, spice=args.spice) else 1
    except (ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
