"""The ideal z-domain model of the SC ladder, one sample per clock period.

Each integrator k obeys C_k (1 - q) y_k = sum of sign * c * op(y_source) over
its branches, where q is one clock period of delay (the BITAS paper's z^-2)
and op is 1 for a non-delayed switched branch, q for a delayed one and 1 - q
for an unswitched capacitor. The node integrators are coupled within one
period through their unswitched capacitors, so each step solves them
together. The network of eqs. 8 to 10 is built by `ladder`; any other table of
coefficients (scaled or drawn) uses the same description.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import signal

from misolt.filter import bitas
from misolt.filter.extrema import greatest_on, least_on

INPUT = "VIN"
OPS = ("direct", "delayed", "unswitched")
NODES = ("V1'", "I2", "V3", "I4", "V5'")
OUTPUT = "V5'"


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Branch:
    into: str
    source: str
    coefficient: float
    op: str
    sign: int
    label: str = ""


@dataclass(frozen=True)
class Network:
    """Integrators (name: integrating coefficient) and the branches into them."""
    integrators: dict
    branches: tuple
    output: str = OUTPUT
    output_gain: float = 1.0
    names: tuple = field(default=())

    def __post_init__(self):
        if not self.integrators:
            raise ModelError("the network has no integrator")
        for name, value in self.integrators.items():
            _check_coefficient(f"integrating coefficient of {name}", value)
        for b in self.branches:
            if b.into not in self.integrators:
                raise ModelError(f"branch {b.label or b} goes into {b.into!r}, which is no integrator")
            if b.source != INPUT and b.source not in self.integrators:
                raise ModelError(f"branch {b.label or b} comes from {b.source!r}, which is no node")
            if b.op not in OPS:
                raise ModelError(f"branch {b.label or b} has op {b.op!r}, not one of {OPS}")
            if b.sign not in (1, -1):
                raise ModelError(f"branch {b.label or b} has sign {b.sign!r}, not +1 or -1")
            _check_coefficient(f"branch {b.label or b.into + ' from ' + b.source}", b.coefficient)
        if self.output not in self.integrators:
            raise ModelError(f"output {self.output!r} is no integrator")
        _check_coefficient("output gain", self.output_gain)

    def order(self):
        return tuple(self.integrators)

    def vg_weights(self, name):
        """(switched, held) sums of the capacitors at integrator name's virtual ground.

        A voltage e at the virtual ground (the OTA's input noise, or -y/A of a
        finite gain A) enters the integrator's charge balance as
        (switched + held (1 - q)) e, where held is the integrating capacitor
        plus the unswitched branches and switched the switched branches, each
        of which takes its top plate from ground to the virtual ground once a
        period.
        """
        if name not in self.integrators:
            raise ModelError(f"{name!r} is no integrator")
        switched = sum(b.coefficient for b in self.branches if b.into == name and b.op != "unswitched")
        held = self.integrators[name] + sum(b.coefficient for b in self.branches
                                            if b.into == name and b.op == "unswitched")
        return switched, held


def _check_coefficient(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ModelError(f"{what} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} = {value!r} is not a positive number")


def ladder(alphas, output_gain=1.0):
    """The sign-inverted network of eqs. 8 to 10 for a table of alpha1 to alpha9.

    The input enters with the sign inversion of Fig. 4 (V0 = -VIN), so VOUT =
    V5' follows VIN with the prototype's DC gain. The inductor integrators' outputs
    are I2 = alpha5 z^-2 (V1' + V3) / (1 - z^-2) and likewise I4.
    """
    a = alphas
    v1, i2, v3, i4, v5 = NODES
    integrators = {v1: a.a3, i2: 1.0, v3: a.a6, i4: 1.0, v5: a.a8}
    branches = (
        Branch(v1, v1, 2 * a.a1, "direct", -1, "2alpha1"),
        Branch(v1, INPUT, a.a1, "direct", +1, "alpha1"),
        Branch(v1, INPUT, a.a1, "delayed", +1, "alpha1 z^-2"),
        Branch(v1, v3, a.a2, "unswitched", -1, "alpha2"),
        Branch(v1, i2, 1.0, "direct", -1, "unit"),
        Branch(i2, v1, a.a5, "delayed", +1, "alpha5"),
        Branch(i2, v3, a.a5, "delayed", +1, "alpha5"),
        Branch(v3, v1, a.a2, "unswitched", -1, "alpha2"),
        Branch(v3, i2, 1.0, "direct", -1, "unit"),
        Branch(v3, v5, a.a4, "unswitched", -1, "alpha4"),
        Branch(v3, i4, 1.0, "direct", -1, "unit"),
        Branch(i4, v3, a.a7, "delayed", +1, "alpha7"),
        Branch(i4, v5, a.a7, "delayed", +1, "alpha7"),
        Branch(v5, v5, 2 * a.a9, "direct", -1, "2alpha9"),
        Branch(v5, v3, a.a4, "unswitched", -1, "alpha4"),
        Branch(v5, i4, 1.0, "direct", -1, "unit"),
    )
    return Network(integrators, branches, OUTPUT, output_gain)


class ZModel:
    """State-space model of a network, sampled once per clock period at fs."""

    def __init__(self, network, fs, gain=None):
        """gain: the OTAs' DC gain, one number or {integrator: gain}; None for ideal OTAs."""
        if isinstance(fs, bool) or not isinstance(fs, (int, float)) or not math.isfinite(fs) or fs <= 0:
            raise ModelError(f"fs = {fs!r} is not a positive clock frequency")
        self.network = network
        self.fs = float(fs)
        self.nodes = network.order()
        index = {name: k for k, name in enumerate(self.nodes)}
        n = len(self.nodes)
        m = np.zeros((n, n))
        nn = np.zeros((n, n))
        p = np.zeros(n)
        q = np.zeros(n)
        for name, value in network.integrators.items():
            m[index[name], index[name]] += value
            nn[index[name], index[name]] += value
        for b in network.branches:
            i = index[b.into]
            value = b.sign * b.coefficient
            now = p if b.source == INPUT else m[:, index[b.source]]
            before = q if b.source == INPUT else nn[:, index[b.source]]
            # terms at the present sample move to the left-hand side
            sign_now = 1 if b.source == INPUT else -1
            if b.op == "direct":
                now[i] += sign_now * value
            elif b.op == "delayed":
                before[i] += value
            else:
                now[i] += sign_now * value
                before[i] -= value
        # a finite gain leaves -y/A on each virtual ground
        if gain is not None:
            gains = gain if isinstance(gain, dict) else {name: gain for name in self.nodes}
            for name, value in gains.items():
                if name not in index:
                    raise ModelError(f"gain for {name!r}, which is no integrator")
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                        or not math.isfinite(value):
                    raise ModelError(f"gain {value!r} of {name} is not a positive finite number")
                switched, held = network.vg_weights(name)
                m[index[name], index[name]] += (switched + held) / value
                nn[index[name], index[name]] += held / value
        if abs(np.linalg.det(m)) < 1e-12 * max(1.0, np.abs(m).max()) ** n:
            raise ModelError("the network's present-sample equations are singular")
        self.m, self.n_matrix, self.p, self.q = m, nn, p, q
        minv = np.linalg.inv(m)
        a_top = np.hstack([minv @ nn, (minv @ q)[:, None]])
        a = np.vstack([a_top, np.zeros((1, n + 1))])
        b = np.concatenate([minv @ p, [1.0]])[:, None]
        c = a_top
        d = (minv @ p)[:, None]
        self.system = signal.StateSpace(a, b, c, d, dt=1 / self.fs)

    def response(self, freqs):
        """Complex node responses per volt of VIN at the frequencies freqs (Hz), one row per node.

        These are the integrator outputs themselves; the output gain applies
        to VOUT only (output_response).
        """
        freqs = np.asarray(freqs, dtype=float)
        if np.any(freqs < 0) or np.any(freqs > self.fs / 2 * (1 + 1e-12)):
            raise ModelError("a frequency lies outside 0 to fs/2")
        z_inv = np.exp(-2j * np.pi * freqs / self.fs)
        out = np.empty((len(self.nodes), len(freqs)), dtype=complex)
        for k, zi in enumerate(z_inv):
            out[:, k] = np.linalg.solve(self.m - zi * self.n_matrix, self.p + zi * self.q)
        return out

    def injection_response(self, freqs, name, weights=(1.0, 0.0)):
        """Responses of every node to a sequence injected into integrator name's charge balance.

        The injection enters through a + b (1 - q) for weights (a, b): (1, 0) for a
        charge in units of the capacitors' unit times volts, network.vg_weights(name)
        for a voltage at the virtual ground.
        """
        freqs = np.asarray(freqs, dtype=float)
        if name not in self.nodes:
            raise ModelError(f"{name!r} is no integrator")
        if np.any(freqs < 0) or np.any(freqs > self.fs / 2 * (1 + 1e-12)):
            raise ModelError("a frequency lies outside 0 to fs/2")
        row = np.zeros(len(self.nodes))
        row[self.nodes.index(name)] = 1.0
        a, b = weights
        z_inv = np.exp(-2j * np.pi * freqs / self.fs)
        out = np.empty((len(self.nodes), len(freqs)), dtype=complex)
        for k, zi in enumerate(z_inv):
            out[:, k] = np.linalg.solve(self.m - zi * self.n_matrix, row * (a + b * (1 - zi)))
        return out

    def output_response(self, freqs):
        """VOUT per volt of VIN: the output gain times the output integrator's response."""
        return self.network.output_gain * self.response(freqs)[self.nodes.index(self.network.output)]

    def simulate(self, u):
        """Node outputs for the input sequence u from the zero state, one row per node."""
        u = np.asarray(u, dtype=float)
        if u.ndim != 1 or len(u) == 0 or not np.all(np.isfinite(u)):
            raise ModelError("the input sequence must be a non-empty finite 1-D array")
        _, y, _ = signal.dlsim(self.system, u)
        return y.T

    def output(self, u):
        """VOUT for the input sequence u from the zero state."""
        return self.network.output_gain * self.simulate(u)[self.nodes.index(self.network.output)]

    def impulse(self, count):
        if not isinstance(count, int) or count < 1:
            raise ModelError(f"impulse length {count!r} is not a positive count")
        u = np.zeros(count)
        u[0] = 1.0
        return self.simulate(u)

    def dc_gain(self):
        """VOUT per volt of VIN at DC."""
        return float(self.output_response([0.0])[0].real)

    def poles(self):
        return np.linalg.eigvals(self.system.A)

    def peaks(self, points=8193):
        """Greatest |response| of each integrator output over 0 to fs/2, as {node: (frequency, peak)}."""
        grid = np.linspace(0.0, self.fs / 2, points)
        result = {}
        for k, name in enumerate(self.nodes):
            result[name] = greatest_on(lambda f, k=k: float(np.abs(self.response([f])[k, 0])), grid)
        return result

    def passband_ripple_db(self, fc, points=4001):
        """Greatest minus least loss of VOUT from 0 to fc."""
        grid = np.linspace(0.0, fc, points)
        top = greatest_on(self._loss_db, grid)[1]
        bottom = least_on(self._loss_db, grid)[1]
        return top - bottom

    def stopband_loss_db(self, edge, points=8001):
        """Least loss of VOUT from the stopband edge to fs/2, as (frequency, loss)."""
        if not 0 < edge < self.fs / 2:
            raise ModelError(f"stopband edge {edge!r} Hz is not inside 0 to fs/2")
        # fs/2 itself is a transmission zero, so the grid stops just short of it
        grid = np.linspace(edge, self.fs / 2 * (1 - 1e-9), points)
        return least_on(self._loss_db, grid)

    def _loss_db(self, f):
        # loss against the largest gain a doubly terminated ladder can have (1/2, times the output gain)
        h = abs(self.output_response([f])[0])
        return float(20 * np.log10(0.5 * self.network.output_gain / h)) if h > 0 else math.inf


def lc_bilinear(proto, t, freqs, fs):
    """The prototype's V5/Vs under the prewarped bilinear map, Omega = tan(pi f / fs) / t."""
    from misolt.filter import prototype
    freqs = np.asarray(freqs, dtype=float)
    omega = np.tan(np.pi * freqs / fs) / t
    return prototype.transfer(proto, omega)


def design(proto, fc, fs, output_gain=1.0):
    """The z-model of eqs. 8 to 10 for a prototype, a cutoff and a clock."""
    t = bitas.warp(fc, fs)
    return ZModel(ladder(bitas.alphas(proto, t), output_gain), fs)
