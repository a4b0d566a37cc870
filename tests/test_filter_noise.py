"""kT/C noise analysis on the z-model: a hand check, the levels, and input checks."""

import math

import numpy as np
import pytest

from misolt.filter import noise, scaling, zmodel
from misolt.filter.noise import Conditions, NoiseError
from misolt.filter.zmodel import Branch, Network

FS = 1.024e6
UNIT = 217.92e-15


def lossy(c_int=20.0, damping=2.0, gain_in=3.0):
    return Network({"A": c_int}, (Branch("A", "A", damping, "direct", -1, "damping"),
                                  Branch("A", "VIN", gain_in, "direct", +1, "input")), output="A")


def test_one_branch_by_hand():
    # y (C + c) - C y q = w: the output variance of a white charge w (variance s2 in units of the
    # unit capacitor times volts) is s2 / (c (2C + c)). The damping switch gives s2 = 2kT c / Cu,
    # so the output variance is 2kT / (Cu (2C + c)), all of it below fs/2.
    c_int, damping, gain_in = 20.0, 2.0, 3.0
    net = lossy(c_int, damping, gain_in)
    conditions = Conditions(UNIT, 85.0, 0.9)
    sources = noise.kt_c_sources(net, FS, conditions, edge=FS / 2 * (1 - 1e-9), points=200001)
    by_label = {s.label: s for s in sources}
    gain = gain_in / damping
    kt = noise.BOLTZMANN * (85.0 + 273.15)
    hand = 2 * kt / (UNIT * 0.9 * (2 * c_int + damping))
    assert by_label["damping"].power * gain ** 2 == pytest.approx(hand, rel=1e-4)
    # the input branch samples a capacitor of 3 units, so 1.5 times the damping's power
    assert by_label["input"].power == pytest.approx(1.5 * by_label["damping"].power, rel=1e-9)
    assert noise.total_uv(sources) == pytest.approx(math.sqrt(2.5 * hand) / gain * 1e6, rel=1e-4)


def test_noise_falls_as_one_over_the_level():
    net = lossy()
    conditions = Conditions(UNIT)
    base = noise.total_uv(noise.kt_c_sources(net, FS, conditions))
    doubled = noise.total_uv(noise.kt_c_sources(scaling.scale_levels(net, {"A": 2.0}), FS, conditions))
    assert doubled == pytest.approx(base / math.sqrt(2), rel=1e-9)


def test_optimal_levels_meet_the_target_and_follow_the_square_root():
    from misolt.filter import captable
    network, _ = captable.block_network()
    conditions = Conditions(UNIT, 85.0, 0.9)
    levels = noise.optimal_levels(network, FS, conditions, 55.0)
    sized = scaling.scale_levels(network, levels)
    assert noise.total_uv(noise.kt_c_sources(sized, FS, conditions)) == pytest.approx(55.0, rel=1e-6)
    figures = noise.unit_level_noise(network, FS, conditions)
    ratios = [levels[k] / math.sqrt(n / a) for k, (n, a) in figures.items()]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-9)
    # moving capacitance from one integrator to another at the same total only adds noise
    a_v1, a_v3 = figures["V1'"][1], figures["V3"][1]
    shifted = dict(levels)
    shifted["V1'"] *= 1.05
    shifted["V3"] -= (levels["V1'"] * 0.05) * a_v1 / a_v3
    assert noise.total_uv(noise.kt_c_sources(scaling.scale_levels(network, shifted), FS, conditions)) > 55.0


@pytest.mark.parametrize("values, expected", [([1.0, 4.0], 2.0), ([4.0, 1.0], 2.0)])
def test_total_in_both_orders(values, expected):
    sources = [noise.Source("A", "x", "VIN", 1.0, v * 1e-12) for v in values]
    assert noise.total_uv(sources) == pytest.approx(math.sqrt(5.0), rel=1e-12)


@pytest.mark.parametrize("kwargs, says", [
    (dict(unit_farad=0.0), "unit capacitance"), (dict(unit_farad=UNIT, cap_factor=-1), "corner factor"),
    (dict(unit_farad=UNIT, temp_c=-300.0), "absolute zero"), (dict(unit_farad="2e-13"), "unit capacitance"),
])
def test_bad_conditions(kwargs, says):
    with pytest.raises(NoiseError, match=says):
        Conditions(**kwargs)


@pytest.mark.parametrize("edge, points, says", [(FS / 2, 801, "not below fs/2"), (20e3, 800, "odd count"),
                                                (-1.0, 801, "band edge"), (20e3, 1, "odd count")])
def test_bad_band(edge, points, says):
    with pytest.raises(NoiseError, match=says):
        noise.kt_c_sources(lossy(), FS, Conditions(UNIT), edge, points)


def test_no_source_and_bad_target():
    with pytest.raises(NoiseError, match="no noise source"):
        noise.total_uv([])
    with pytest.raises(NoiseError, match="target"):
        noise.optimal_levels(lossy(), FS, Conditions(UNIT), 0.0)


def test_a_noise_factor_adds_exactly_that_branch_power():
    net = lossy()
    conditions = Conditions(UNIT)
    base = noise.kt_c_sources(net, FS, conditions)
    doubled = noise.kt_c_sources(net, FS, conditions, factors={"A from A (direct)": 2.0})
    by_label = {s.label: s.power for s in base}
    assert sum(s.power for s in doubled) == pytest.approx(sum(by_label.values()) + by_label["damping"], rel=1e-12)
    assert noise.branch_names(net) == ["A from A (direct)", "A from VIN (direct)"]


@pytest.mark.parametrize("factors, says", [({"A from B (direct)": 2.0}, "no switched branch"),
                                           ({"A from A (direct)": -1.0}, "at least zero"),
                                           ({"A from A (direct)": "2"}, "at least zero")])
def test_bad_noise_factors(factors, says):
    with pytest.raises(NoiseError, match=says):
        noise.kt_c_sources(lossy(), FS, Conditions(UNIT), factors=factors)


def test_two_branches_of_one_name():
    net = Network({"A": 20.0}, (Branch("A", "A", 2.0, "direct", -1), Branch("A", "A", 1.0, "direct", -1)),
                  output="A")
    with pytest.raises(NoiseError, match=r"named 'A from A \(direct\)'"):
        noise.branch_names(net)
