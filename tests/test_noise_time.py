"""The time-domain kT/C check: agreement with the analysis, the doubled source, the bound and bad inputs."""

import math

import numpy as np
import pytest

from misolt import kit as kitmod
from misolt.filter import captable, noise, noise_time
from misolt.filter.noise import Conditions, NoiseError
from misolt.filter.zmodel import Branch, Network

FS = captable.FS_HZ
UNIT = 217.92e-15
RUNS, PERIODS, SEGMENT = noise_time.TEST_RUNS, noise_time.TEST_PERIODS, noise_time.TEST_SEGMENT


def lossy(c_int=20.0, damping=2.0, gain_in=3.0):
    return Network({"A": c_int}, (Branch("A", "A", damping, "direct", -1, "damping"),
                                  Branch("A", "VIN", gain_in, "direct", +1, "input")), output="A")


@pytest.fixture(scope="module")
def worst():
    kit = kitmod.load()
    table = captable.design(kit=kit)
    _, temp, cap = captable.WORST
    return captable.drawn_network(table), Conditions(table.unit_farad, temp, kitmod.cap_corner_factor(cap, kit))


@pytest.fixture(scope="module")
def compared(worst):
    return noise_time.compare(worst[0], FS, worst[1], RUNS, PERIODS, SEGMENT)


def test_agreement_at_the_worst_crossing(compared):
    # 32 runs of 8192 periods leave a spread of 1.5 % to 1.9 % of the power; the bound is 2 sigma
    _, lines = compared
    assert [line.what for line in lines[:6]] == ["total", "V1'", "I2", "V3", "I4", "V5'"]
    for line in lines[:6]:
        assert line.estimate.relative < noise_time.SPREAD_LIMIT, line.what
        assert noise_time.agrees(line.estimate.power, line.analysis, line.estimate.spread, 2.0), line.what
        assert line.passed
    assert sum(line.analysis for line in lines[1:6]) == pytest.approx(lines[0].analysis, rel=1e-12)


def test_the_expectation_differs_from_the_analysis_by_leakage_only(compared):
    # a 4096-period Hann segment spreads power across the 20 kHz edge by well under 0.1 %
    _, lines = compared
    for line in lines[:6]:
        assert line.expected == pytest.approx(line.analysis, rel=2e-3), line.what


def test_a_doubled_source_moves_both_methods(worst, compared):
    sources, lines = compared
    share = sources[noise.branch_names(worst[0]).index(noise_time.DOUBLED)].power
    base, raised, move = lines[0], lines[-2], lines[-1]
    assert raised.analysis - base.analysis == pytest.approx(share, rel=1e-9)
    assert move.analysis == pytest.approx(share, rel=1e-9)
    assert noise_time.agrees(move.estimate.power, move.analysis, move.estimate.spread, 2.0)
    # the move is several sigma of the total's own spread
    assert move.estimate.power > 5 * base.estimate.spread
    assert move.passed and raised.passed


def test_one_integrator_by_hand():
    # a white charge of variance s2 into y (C + c) - C y q gives an output variance of s2 / (c (2C + c))
    c_int, damping = 20.0, 2.0
    net = lossy(c_int, damping)
    variances = {"A from A (direct)": 1.0, "A from VIN (direct)": 0.5}
    record = noise_time.records(net, FS, variances, 8192, noise_time.seeds_of(64))
    estimate = noise_time.Estimate.of(record.var(axis=1))
    hand = 1.5 / (damping * (2 * c_int + damping))
    assert estimate.relative < noise_time.SPREAD_LIMIT
    assert noise_time.agrees(estimate.power, hand, estimate.spread, 2.0)


def test_the_expectation_of_a_full_band():
    # with the edge at fs/4 of a one-pole network, the estimator's expectation meets the analysis closely
    net = lossy()
    conditions = Conditions(UNIT)
    variances = noise_time.charge_variances(net, conditions)
    analysis = sum(s.power for s in noise.kt_c_sources(net, FS, conditions, edge=FS / 4, points=20001))
    assert noise_time.expected_power(net, FS, variances, 256, FS / 4) == pytest.approx(analysis, rel=1e-3)


def test_seeds_repeat_and_differ():
    net = lossy()
    variances = {"A from A (direct)": 1.0, "A from VIN (direct)": 1.0}
    first = noise_time.records(net, FS, variances, 512, [3, 4])
    assert np.array_equal(first, noise_time.records(net, FS, variances, 512, [3, 4]))
    assert not np.allclose(first[0], first[1])


@pytest.mark.parametrize("measured, expected", [(1.0 + 2.0001, False), (1.0 + 1.9999, True),
                                                (1.0 - 2.0001, False), (1.0 - 1.9999, True)])
def test_the_bound(measured, expected):
    assert noise_time.agrees(measured, 1.0, 1.0, 2.0) is expected


def test_just_outside_the_bound_fails_the_line():
    estimate = noise_time.Estimate(power=1.0, spread=0.01, runs=32)
    inside = noise_time.Line("x", 1.0 - 0.0199, 1.0, estimate)
    outside = noise_time.Line("x", 1.0 - 0.0201, 1.0, estimate)
    narrow = noise_time.Line("x", 1.0, 1.0, noise_time.Estimate(power=1.0, spread=0.0299, runs=32))
    wide = noise_time.Line("x", 1.0, 1.0, noise_time.Estimate(power=1.0, spread=0.0301, runs=32))
    assert inside.passed and not outside.passed
    assert narrow.passed and not wide.passed


@pytest.mark.parametrize("bad, says", [
    (dict(periods=0), "periods 0"),
    (dict(variances={"A from A (direct)": -1.0, "A from VIN (direct)": 1.0}),
     r"A from A \(direct\) = -1.0 is negative"),
    (dict(variances={"A from A (direct)": 1.0}), r"no charge variance for branch A from VIN \(direct\)"),
    (dict(variances={"A from A (direct)": 1.0, "A from VIN (direct)": 1.0, "A from B (direct)": 1.0}),
     r"'A from B \(direct\)', which is no switched branch"),
    (dict(variances={"A from A (direct)": 0.0, "A from VIN (direct)": 0.0}), "every charge variance is zero"),
    (dict(variances={"A from A (direct)": math.nan, "A from VIN (direct)": 1.0}), "is not a number"),
    (dict(seeds=[]), "no seed"),
    (dict(seeds=[-1]), "seed -1"),
])
def test_bad_records(bad, says):
    arguments = dict(variances={"A from A (direct)": 1.0, "A from VIN (direct)": 1.0}, periods=64, seeds=[1, 2])
    arguments.update(bad)
    with pytest.raises(NoiseError, match=says):
        noise_time.records(lossy(), FS, **arguments)


def test_bad_estimates():
    with pytest.raises(NoiseError, match="not a bin"):
        noise_time.in_band_powers(np.zeros((2, 4096)), FS, 1000)
    with pytest.raises(NoiseError, match="shorter than one segment"):
        noise_time.in_band_powers(np.zeros((2, 100)), FS, 4096)
    with pytest.raises(NoiseError, match="not finite"):
        noise_time.in_band_powers(np.full((2, 4096), np.nan), FS, 4096)
    with pytest.raises(NoiseError, match="at least two runs"):
        noise_time.Estimate.of([1.0])
    with pytest.raises(NoiseError, match="runs 1"):
        noise_time.seeds_of(1)
    with pytest.raises(NoiseError, match="spread 0.0"):
        noise_time.agrees(1.0, 1.0, 0.0)
    with pytest.raises(NoiseError, match="bound -2"):
        noise_time.agrees(1.0, 1.0, 1.0, -2)


def test_a_missing_branch_to_double(worst):
    with pytest.raises(NoiseError, match=r"'V3 from I9 \(direct\)' to double"):
        noise_time.compare(worst[0], FS, worst[1], 2, SEGMENT, SEGMENT, doubled="V3 from I9 (direct)")


def test_a_recursion_that_never_settles():
    # a lossless integrator has its pole at z = 1
    net = Network({"A": 10.0}, (Branch("A", "VIN", 1.0, "direct", +1),), output="A")
    with pytest.raises(NoiseError, match="never settles"):
        noise_time.records(net, FS, {"A from VIN (direct)": 1.0}, 64, [1, 2])


@pytest.mark.xfail(strict=True, reason="at the report's count (64 runs of 65536 periods, seed 20260101) I4's own "
                   "sources read 2.56 sigma below the analysis, outside the 2 sigma bound; the estimator's "
                   "expectation is 0.05 % from the analysis")
def test_i4_at_the_report_count(worst):
    network, conditions = worst
    sources = noise.kt_c_sources(network, FS, conditions)
    own = {name: (value if s.into == "I4" else 0.0)
           for (name, value), s in zip(noise_time.charge_variances(network, conditions).items(), sources)}
    powers = noise_time.run_powers(network, FS, own, noise_time.REPORT_PERIODS,
                                   noise_time.seeds_of(noise_time.REPORT_RUNS), noise_time.REPORT_SEGMENT)
    estimate = noise_time.Estimate.of(powers)
    assert noise_time.agrees(estimate.power, sum(s.power for s in sources if s.into == "I4"), estimate.spread)
