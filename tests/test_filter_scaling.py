"""Node scaling and impedance levels of the ladder."""

import math

import numpy as np
import pytest

from misolt.filter import bitas, scaling, zmodel
from misolt.filter.prototype import CC052548
from misolt.filter.scaling import ScalingError

FS = 1.024e6


@pytest.fixture(scope="module")
def ladder():
    return zmodel.ladder(bitas.alphas(CC052548, bitas.warp(20e3, FS)))


def test_equal_peaks_keep_vout_and_level_every_node(ladder):
    scaled, factors = scaling.equal_peaks(ladder, FS, 1.0)
    freqs = np.linspace(0, FS / 2, 2001)[:-1]
    before = zmodel.ZModel(ladder, FS).output_response(freqs)
    after = zmodel.ZModel(scaled, FS).output_response(freqs)
    assert np.abs(after - before).max() < 1e-12
    for peak in scaling.node_peaks(scaled, FS).values():
        assert peak == pytest.approx(1.0, abs=1e-9)
    # VOUT's own peak 0.5 is scaled by 2, which becomes the output gain's inverse
    assert factors["V5'"] == pytest.approx(2.0, abs=1e-9)
    assert scaled.output_gain == pytest.approx(0.5, abs=1e-9)


def test_branch_scaling_by_hand(ladder):
    factors = {"V1'": 2.0, "I2": 1.0, "V3": 4.0, "I4": 1.0, "V5'": 1.0}
    scaled = scaling.scale_nodes(ladder, factors)
    old = {(b.into, b.source, b.op): b.coefficient for b in ladder.branches}
    new = {(b.into, b.source, b.op): b.coefficient for b in scaled.branches}
    # from V3 into V1': times k(V1')/k(V3) = 0.5; from VIN into V1': times 2; damping unchanged
    assert new[("V1'", "V3", "unswitched")] == pytest.approx(old[("V1'", "V3", "unswitched")] * 0.5)
    assert new[("V1'", "VIN", "direct")] == pytest.approx(old[("V1'", "VIN", "direct")] * 2)
    assert new[("V1'", "V1'", "direct")] == pytest.approx(old[("V1'", "V1'", "direct")])
    assert scaled.integrators == ladder.integrators


def test_unit_smallest_leaves_one_unit_per_integrator(ladder):
    levelled = scaling.unit_smallest(ladder)
    for name in levelled.integrators:
        assert min(scaling.capacitors_of(levelled, name)) == pytest.approx(1.0, abs=1e-12)
    freqs = np.linspace(0, 30e3, 301)
    assert np.abs(zmodel.ZModel(levelled, FS).output_response(freqs)
                  - zmodel.ZModel(ladder, FS).output_response(freqs)).max() < 1e-12


@pytest.mark.parametrize("values", [[3.0, 0.5, 2.0], [0.5, 3.0, 2.0], [2.0, 3.0, 0.5]])
def test_smallest_in_every_order(values):
    assert scaling.smallest(values) == 0.5


@pytest.mark.parametrize("factors, says", [
    ({"V1'": 1.0}, "no scale factor for node I2"),
    ({"V1'": 1, "I2": 1, "V3": 1, "I4": 1, "V5'": 0.0}, "scale factor of V5' = 0.0"),
    ({"V1'": 1, "I2": 1, "V3": 1, "I4": 1, "V5'": 1, "V9": 1}, "'V9', which is no node"),
    ({"V1'": 1, "I2": 1, "V3": "2", "I4": 1, "V5'": 1}, "scale factor of V3 = '2'"),
])
def test_bad_scale_factors(ladder, factors, says):
    with pytest.raises(ScalingError, match=says):
        scaling.scale_nodes(ladder, factors)


def test_bad_levels_and_target(ladder):
    with pytest.raises(ScalingError, match="impedance level of V3 = -1"):
        scaling.scale_levels(ladder, {"V3": -1})
    with pytest.raises(ScalingError, match="target peak = nan"):
        scaling.equal_peaks(ladder, FS, math.nan)
    with pytest.raises(ScalingError, match="nothing to pick"):
        scaling.smallest([])
