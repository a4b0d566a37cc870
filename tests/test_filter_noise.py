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


# OTA noise targets

@pytest.mark.parametrize("ktc, total, ota, expected", [
    (54.95, 60.0, 25.0, math.sqrt(60.0 ** 2 - 54.95 ** 2)),  # the total binds
    (40.0, 60.0, 25.0, 25.0),                                # the OTA's own budget binds
    (25.0, 60.0, 25.0, 25.0),
])
def test_ota_share(ktc, total, ota, expected):
    assert noise.ota_share_uv(ktc, total, ota) == pytest.approx(expected, rel=1e-12)


def test_ota_share_without_room_fails():
    with pytest.raises(NoiseError, match="leaves no room"):
        noise.ota_share_uv(60.0, 60.0, 25.0)
    with pytest.raises(NoiseError, match="OTA budget"):
        noise.ota_share_uv(50.0, 60.0, -1.0)


def test_ota_targets_spend_the_share_by_hand():
    # one integrator: the white part (1 - f) P at density e_w with fold 2 f_nbw / fs, the flicker part f P
    net = lossy()
    tau = 35e-9
    target = noise.ota_noise_targets(net, FS, {"A": tau}, 10.0, 0.5)["A"]
    gains = noise.ota_gains(net, FS)["A"]
    assert target.fold == pytest.approx(2 / (4 * tau) / FS, rel=1e-12)
    power = 1e-10
    assert target.white_density ** 2 * target.fold * gains.white == pytest.approx(0.5 * power, rel=1e-12)
    assert target.flicker_k * gains.flicker == pytest.approx(0.5 * power, rel=1e-12)
    # a voltage at the virtual ground of this integrator enters through its two switched branches
    # (2 + 3) and its integrating capacitor, 5 + 20 (1 - q), against 2 + 20 (1 - q): 2.5 at DC, so
    # over a narrow band the input-referred gain is (2.5 / 1.5)^2 per Hz and the flicker gain that
    # times ln(edge / low)
    narrow = noise.ota_gains(net, FS, edge=200.0, low=1.0)["A"]
    assert narrow.white == pytest.approx((2.5 / 1.5) ** 2 * 200.0, rel=1e-3)
    assert narrow.flicker == pytest.approx((2.5 / 1.5) ** 2 * math.log(200.0), rel=1e-3)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.5])
def test_ota_targets_refuse_a_bad_fraction(fraction):
    with pytest.raises(NoiseError, match="flicker fraction"):
        noise.ota_noise_targets(lossy(), FS, {"A": 35e-9}, 10.0, fraction)


def test_ota_targets_need_every_time_constant():
    with pytest.raises(NoiseError, match="no loop time constant for the OTA of A"):
        noise.ota_noise_targets(lossy(), FS, {}, 10.0)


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


# levels with the OTAs' white noise

def test_level_rule_by_hand_on_two_integrators():
    # n = (1, 4), a = (1, 1), w = (0, 5): g is proportional to sqrt(1) and sqrt(9), so g = (c, 3c), and the
    # kT/C power 1/c + 4/(3c) = 1 gives c = 7/3, g = (7/3, 7); the OTA white power is 5/7
    figures = {"A": (1.0, 1.0), "B": (4.0, 1.0)}
    levels = noise.level_rule(figures, 1.0, {"A": 0.0, "B": 5.0})
    assert levels["A"] == pytest.approx(7 / 3, rel=1e-12)
    assert levels["B"] == pytest.approx(7.0, rel=1e-12)
    assert sum(n / levels[k] for k, (n, _) in figures.items()) == pytest.approx(1.0, rel=1e-12)
    # Their power (n + w)/g is 3/7 + 9/7 = 12/7, and the least capacitance for it is
    # (sqrt(1) + sqrt(9))^2 / (12/7) = 28/3, which they reach. The kT/C rule alone gives g = (3, 6), and
    # scaled to the same power, (1/1 + 9/2)/s = 12/7, it takes s (1 + 2) = 77/8 of capacitance.
    assert levels["A"] + levels["B"] == pytest.approx(28 / 3, rel=1e-12)
    alone = noise.level_rule(figures, 1.0)
    assert alone["A"] == pytest.approx(3.0, rel=1e-12) and alone["B"] == pytest.approx(6.0, rel=1e-12)
    s = (1 / alone["A"] + 9 / alone["B"]) / (12 / 7)
    assert s * (alone["A"] + alone["B"]) == pytest.approx(77 / 8, rel=1e-12)


def test_levels_with_ota_noise_on_a_two_integrator_network():
    # a lossy integrator A that feeds a second lossy integrator B through a delayed branch
    net = Network({"A": 20.0, "B": 30.0}, (Branch("A", "A", 2.0, "direct", -1, "damping"),
                                            Branch("A", "VIN", 3.0, "direct", +1, "input"),
                                            Branch("B", "A", 4.0, "delayed", +1, "coupling"),
                                            Branch("B", "B", 4.0, "direct", -1, "damping B")), output="B")
    conditions = Conditions(UNIT, 85.0, 0.9)
    figures = noise.unit_level_noise(net, FS, conditions)
    white = {"A": 2 * figures["A"][0], "B": 0.5 * figures["B"][0]}
    levels = noise.optimal_levels(net, FS, conditions, 30.0, white=white)
    budget = (30e-6) ** 2
    factor = sum(n * math.sqrt(a / (n + white[k])) for k, (n, a) in figures.items()) / budget
    for k, (n, a) in figures.items():
        assert levels[k] == pytest.approx(factor * math.sqrt((n + white[k]) / a), rel=1e-12)
    sized = scaling.scale_levels(net, levels)
    assert noise.total_uv(noise.kt_c_sources(sized, FS, conditions)) == pytest.approx(30.0, rel=1e-6)
    # with no OTA noise the rule is the kT/C-only one
    assert noise.optimal_levels(net, FS, conditions, 30.0, white={"A": 0.0, "B": 0.0}) == pytest.approx(
        noise.optimal_levels(net, FS, conditions, 30.0))


@pytest.mark.parametrize("white, larger", [({"A": 0.0, "B": 3.0}, "B"), ({"A": 3.0, "B": 0.0}, "A")])
def test_the_larger_ota_noise_gets_the_larger_level(white, larger):
    levels = noise.level_rule({"A": (1.0, 1.0), "B": (1.0, 1.0)}, 1.0, white)
    smaller = "A" if larger == "B" else "B"
    assert levels[larger] == pytest.approx(2 * levels[smaller], rel=1e-12)
    # kT/C 1/g + 1/(2g) = 1
    assert levels[smaller] == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize("white, says", [
    ({"A": 1.0}, "no OTA white power for B"), ({"A": 1.0, "B": "1.0"}, "of B is not a number"),
    ({"A": float("nan"), "B": 1.0}, "of A is not a number"), ({"A": -1.0, "B": 1.0}, "at least zero"),
    ({"A": True, "B": 1.0}, "of A is not a number"), ({"A": 1.0, "B": 1.0, "C": 1.0}, "which is no integrator"),
    ([1.0, 1.0], "not a table"),
])
def test_a_missing_or_garbled_ota_figure_fails(white, says):
    with pytest.raises(NoiseError, match=says):
        noise.level_rule({"A": (1.0, 1.0), "B": (1.0, 1.0)}, 1.0, white)
