"""Dynamic-range scaling and impedance levels of a ladder network.

Multiplying node j's output by k_j multiplies every branch from j into
integrator i by k_i / k_j (the input counts as k = 1), and leaves the
integrating capacitors and the damping branches as they were. The output
gain is divided by the output node's k, so VOUT is unchanged. Multiplying all
capacitors of one integrator by one level changes no response.
"""

import math
from dataclasses import replace

from misolt.filter import zmodel


class ScalingError(ValueError):
    pass


def _check_factor(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ScalingError(f"{what} = {value!r} is not a positive number")


def scale_nodes(network, factors):
    """The network with node j's output multiplied by factors[j]; every node needs a factor."""
    missing = [name for name in network.integrators if name not in factors]
    if missing:
        raise ScalingError(f"no scale factor for node {missing[0]}")
    for name, value in factors.items():
        if name not in network.integrators:
            raise ScalingError(f"scale factor for {name!r}, which is no node")
        _check_factor(f"scale factor of {name}", value)
    branches = []
    for b in network.branches:
        source = 1.0 if b.source == zmodel.INPUT else factors[b.source]
        branches.append(replace(b, coefficient=b.coefficient * factors[b.into] / source))
    return zmodel.Network(dict(network.integrators), tuple(branches), network.output,
                          network.output_gain / factors[network.output])


def scale_levels(network, levels):
    """The network with every capacitor of integrator i multiplied by levels[i] (1 where not given)."""
    for name, value in levels.items():
        if name not in network.integrators:
            raise ScalingError(f"impedance level for {name!r}, which is no integrator")
        _check_factor(f"impedance level of {name}", value)
    integrators = {name: value * levels.get(name, 1.0) for name, value in network.integrators.items()}
    branches = tuple(replace(b, coefficient=b.coefficient * levels.get(b.into, 1.0)) for b in network.branches)
    return zmodel.Network(integrators, branches, network.output, network.output_gain)


def capacitors_of(network, name):
    """Every capacitor of integrator name: its integrating capacitor first, then its branches."""
    if name not in network.integrators:
        raise ScalingError(f"{name!r} is no integrator")
    return [network.integrators[name]] + [b.coefficient for b in network.branches if b.into == name]


def smallest(values):
    """The least of a sequence of positive numbers; an empty or bad one is an error."""
    values = list(values)
    if not values:
        raise ScalingError("nothing to pick a least value from")
    for value in values:
        _check_factor("capacitor", value)
    return min(values)


def unit_smallest(network):
    """The network with the smallest capacitor of every integrator equal to one."""
    levels = {name: 1.0 / smallest(capacitors_of(network, name)) for name in network.integrators}
    return scale_levels(network, levels)


def node_peaks(network, fs):
    """Greatest |response| of every integrator output over 0 to fs/2, by node."""
    return {name: peak for name, (_, peak) in zmodel.ZModel(network, fs).peaks().items()}


def equal_peaks(network, fs, target):
    """The network with every node's peak scaled to target, and the factors used."""
    _check_factor("target peak", target)
    peaks = node_peaks(network, fs)
    factors = {name: target / peak for name, peak in peaks.items()}
    return scale_nodes(network, factors), factors
