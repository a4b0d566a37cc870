"""Recovery of t = tan(wc tau) from a published capacitor column.

Every label of the column is held against the branches of eqs. 8 to 10 at one
impedance level (every integrator in units of Cr, as eq. 7 gives them). A
label maps to a branch when their values agree within TOLERANCE; t is then
fitted by least squares over the labels that map to branches which depend on
t. Labels that map nowhere are listed with their nearest branches.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from misolt.filter import bitas, zmodel

# relative agreement for a mapped label: about twice the rounding of a
# four-digit entry such as 1.065
TOLERANCE = 1e-3
# first search: coarser agreement on a grid of t
SCAN_TOLERANCE = 1e-2
SCAN_GRID = np.geomspace(0.005, 3.0, 2401)
ROUNDS = 20
INTEGRATING = {"V1'": "alpha3", "I2": "unit", "V3": "alpha6", "I4": "unit", "V5'": "alpha8"}


class RecoveryError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    integrator: str
    value: float
    depends_on_t: bool


def branch_values(network):
    """(name, integrator, value) of every capacitor of a ladder network, integrating capacitors first."""
    found = []
    for name, value in network.integrators.items():
        found.append((f"{name} integrating ({INTEGRATING[name]})", name, value))
    for b in network.branches:
        if b.source == b.into:
            what = f"{b.into} damping ({b.label})"
        else:
            delay = ", delayed" if b.op == "delayed" and b.source == zmodel.INPUT else ""
            what = f"{b.into} from {b.source}{delay} ({b.label})"
        found.append((what, b.into, b.coefficient))
    return found


def candidates(proto, t, level=None):
    """Every capacitor of the network of eqs. 8 to 10 at t, as Candidates.

    level maps an integrator to the impedance level of its capacitors (1 when
    not given).
    """
    level = level or {}
    here = branch_values(zmodel.ladder(bitas.alphas(proto, t)))
    there = branch_values(zmodel.ladder(bitas.alphas(proto, t * 1.01)))
    result = []
    for (name, integrator, value), (_, _, other) in zip(here, there):
        scale = level.get(integrator, 1.0)
        result.append(Candidate(name, integrator, value * scale, not math.isclose(value, other, rel_tol=1e-12)))
    return result


def check_column(column):
    if not column:
        raise RecoveryError("the capacitor column is empty")
    for label, value in column.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RecoveryError(f"label {label} = {value!r} is not a positive number")


def relative(value, target):
    return (value - target) / target


def nearest(value, pool, count=3):
    """The count candidates of pool nearest to value in ratio, nearest first."""
    if not pool:
        raise RecoveryError("no candidate to compare with")
    return sorted(pool, key=lambda c: abs(math.log(c.value / value)))[:count]


@dataclass(frozen=True)
class LabelFit:
    label: str
    value: float
    branches: tuple
    model: float
    residual: float
    depends_on_t: bool


@dataclass(frozen=True)
class Recovery:
    t: float
    fc_over_fs: float
    mapped: tuple
    unmapped: tuple
    rounds: int

    def worst(self):
        """The mapped label of greatest |relative residual|."""
        if not self.mapped:
            raise RecoveryError("no label is mapped")
        return max(self.mapped, key=lambda fit: abs(fit.residual))


def map_labels(column, proto, t, tolerance=TOLERANCE, level=None):
    """(mapped, unmapped) at t: mapped as LabelFits, unmapped as (label, value, nearest candidates)."""
    pool = candidates(proto, t, level)
    mapped, unmapped = [], []
    for label, value in column.items():
        close = [c for c in pool if abs(relative(c.value, value)) <= tolerance]
        if not close:
            unmapped.append((label, value, tuple(nearest(value, pool))))
            continue
        best = min(close, key=lambda c: abs(relative(c.value, value)))
        # every candidate of the best one's value is a branch the label may be
        same = tuple(c.name for c in close if math.isclose(c.value, best.value, rel_tol=1e-9))
        mapped.append(LabelFit(label, value, same, best.value, relative(best.value, value), best.depends_on_t))
    return mapped, unmapped


def _fit_t(column, proto, t, names, level):
    def residuals(x):
        pool = {c.name: c.value for c in candidates(proto, x, level)}
        return [relative(pool[name], column[label]) for label, name in names]

    result = optimize.minimize_scalar(lambda x: float(np.sum(np.square(residuals(x)))),
                                      bounds=(t / 1.05, t * 1.05), method="bounded",
                                      options={"xatol": 1e-12})
    if not result.success:
        raise RecoveryError(f"the fit of t did not converge: {result.message}")
    return float(result.x)


def scan(column, proto, level=None):
    """The t of the grid that maps most t-dependent labels at the scan tolerance."""
    best = None
    for t in SCAN_GRID:
        mapped, _ = map_labels(column, proto, float(t), SCAN_TOLERANCE, level)
        dependent = [fit for fit in mapped if fit.depends_on_t]
        if not dependent:
            continue
        score = (len(dependent), -sum(fit.residual ** 2 for fit in dependent))
        if best is None or score > best[0]:
            best = (score, float(t))
    if best is None:
        raise RecoveryError("no label of the column maps to a branch that depends on t")
    return best[1]


def recover(column, proto, level=None):
    """Fit of t over the labels that map to t-dependent branches, repeated until the mapping holds."""
    check_column(column)
    t = scan(column, proto, level)
    previous = None
    for round_number in range(1, ROUNDS + 1):
        mapped, unmapped = map_labels(column, proto, t, TOLERANCE if previous is not None else SCAN_TOLERANCE, level)
        dependent = [fit for fit in mapped if fit.depends_on_t]
        if not dependent:
            raise RecoveryError(f"no label maps to a t-dependent branch at t = {t:.6f}")
        names = [(fit.label, fit.branches[0]) for fit in dependent]
        t = _fit_t(column, proto, t, names, level)
        key = tuple(names)
        if key == previous:
            mapped, unmapped = map_labels(column, proto, t, TOLERANCE, level)
            return Recovery(t, bitas.ratio_from_warp(t), tuple(mapped), tuple(unmapped), round_number)
        previous = key
    raise RecoveryError(f"the mapping of labels did not settle in {ROUNDS} rounds")
