"""The doubly terminated elliptic LC prototype and its ABCD analysis.

The ladder has a shunt capacitor at nodes 1, 3 and 5 and a parallel L-C branch
between them (the BITAS paper, Fig. 3(a)), normalised to a passband edge of
1 rad/s. Its transfer is V5/Vs with the source behind rs and rl at node 5, and
its loss is the transducer loss, 0 dB where the load takes all the available
power.
"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize

from misolt.filter.extrema import greatest, least, polish


class PrototypeError(ValueError):
    pass


@dataclass(frozen=True)
class Prototype:
    c1: float
    c2: float
    l2: float
    c3: float
    c4: float
    l4: float
    c5: float
    rs: float = 1.0
    rl: float = 1.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None:
                raise PrototypeError(f"prototype element {item.name} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise PrototypeError(f"prototype element {item.name} = {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise PrototypeError(f"prototype element {item.name} = {value!r} is not a positive number")

    @classmethod
    def from_mapping(cls, values):
        """A prototype from a mapping of element names; a missing or unknown name is an error."""
        names = [item.name for item in fields(cls)]
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise PrototypeError(f"unknown prototype element {unknown[0]}")
        for name in names[:7]:
            if name not in values:
                raise PrototypeError(f"prototype element {name} is missing")
        return cls(**values)

    def zeros(self):
        """Transmission zeros (rad/s) of the two parallel L-C branches, lowest first."""
        return sorted((1 / math.sqrt(self.l2 * self.c2), 1 / math.sqrt(self.l4 * self.c4)))


# CC 052548 of the BITAS paper, Table III
CC052548 = Prototype(c1=1.28329, c2=0.21771, l2=1.11477, c3=1.77253, c4=0.64069, l4=0.80597, c5=0.99832)


def transfer(proto, omega):
    """V5/Vs at the normalised angular frequencies omega, by an ABCD cascade."""
    s = 1j * np.asarray(omega, dtype=float)
    one, zero = np.ones_like(s), np.zeros_like(s)

    def shunt(y):
        return (one, zero, y, one)

    def series(z):
        return (one, z, zero, one)

    def cascade(p, q):
        a1, b1, c1, d1 = p
        a2, b2, c2, d2 = q
        return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)

    def branch(l, c):
        # parallel L and C; infinite at its zero, where the transfer is set to 0 below
        return s * l / (1 + s * s * l * c)

    with np.errstate(divide="ignore", invalid="ignore"):
        chain = shunt(s * proto.c1)
        chain = cascade(chain, series(branch(proto.l2, proto.c2)))
        chain = cascade(chain, shunt(s * proto.c3))
        chain = cascade(chain, series(branch(proto.l4, proto.c4)))
        chain = cascade(chain, shunt(s * proto.c5))
        a, b, c, d = chain
        h = proto.rl / (a * proto.rl + b + proto.rs * (c * proto.rl + d))
    return np.where(np.isfinite(h), h, 0)


def loss_db(proto, omega):
    """Transducer loss in dB: 20 log10(sqrt(rl/rs) / (2 |V5/Vs|))."""
    h = np.abs(transfer(proto, omega))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(math.sqrt(proto.rl / proto.rs) / (2 * h))


def _loss(proto):
    return lambda w: float(loss_db(proto, np.array([w]))[0])


def passband_ripple_db(proto, edge=1.0, points=20001):
    """Greatest minus least loss from 0 to the passband edge."""
    grid = np.linspace(0.0, edge, points)
    loss = loss_db(proto, grid)
    func = _loss(proto)
    top = polish(func, grid, greatest(loss)[0], +1)[1]
    bottom = polish(func, grid, least(loss)[0], -1)[1]
    return top - bottom


def stopband_minima(proto, points=20001, top_factor=20.0):
    """Local minima of the loss above the lowest transmission zero, as (omega, loss) pairs."""
    zeros = proto.zeros()
    grid = np.linspace(zeros[0], zeros[-1] * top_factor, points)
    loss = loss_db(proto, grid)
    func = _loss(proto)
    minima = []
    for k in range(1, points - 1):
        if np.isfinite(loss[k]) and loss[k] <= loss[k - 1] and loss[k] < loss[k + 1]:
            minima.append(polish(func, grid, k, -1))
    if not minima:
        raise PrototypeError("the prototype has no loss minimum in its stopband")
    return minima


@dataclass(frozen=True)
class Analysis:
    ripple_db: float
    stopband_loss_db: float
    stopband_edge: float
    dc_gain: float


def analyse(proto):
    """Passband ripple, least stopband loss above the stopband edge, and that edge.

    The stopband edge is the frequency below the lowest transmission zero at
    which the loss first rises to the least loss of the stopband, so the loss
    stays at or above that figure from the edge upward.
    """
    minima = stopband_minima(proto)
    stop = least([loss for _, loss in minima])[1]
    func = _loss(proto)
    lowest_zero = proto.zeros()[0]
    grid = np.linspace(1.0, lowest_zero, 20001)[:-1]
    loss = loss_db(proto, grid)
    above = np.nonzero(loss >= stop)[0]
    if len(above) == 0 or above[0] == 0:
        raise PrototypeError("the loss does not cross the stopband figure between the passband edge and the first zero")
    k = above[0]
    edge = optimize.brentq(lambda w: func(w) - stop, grid[k - 1], grid[k], xtol=1e-13)
    dc = float(np.abs(transfer(proto, np.array([0.0]))[0]))
    return Analysis(passband_ripple_db(proto), stop, edge, dc)
