"""The LC prototype's ABCD analysis and its input checks."""

import math

import numpy as np
import pytest

from misolt.filter import extrema, prototype
from misolt.filter.prototype import CC052548, Prototype, PrototypeError

VALUES = dict(c1=1.28329, c2=0.21771, l2=1.11477, c3=1.77253, c4=0.64069, l4=0.80597, c5=0.99832)


def test_cc052548_figures():
    # CC 052548: reflection 25 %, so ripple -10 log10(1 - 0.25**2) = 0.2803 dB, and
    # modular angle 48 degrees, so stopband edge 1 / sin(48 deg) = 1.34563
    analysis = prototype.analyse(CC052548)
    assert analysis.ripple_db == pytest.approx(-10 * math.log10(1 - 0.25 ** 2), abs=2e-4)
    assert analysis.stopband_edge == pytest.approx(1 / math.sin(math.radians(48)), abs=2e-4)
    assert analysis.stopband_loss_db == pytest.approx(41.2, abs=0.05)
    assert analysis.dc_gain == pytest.approx(0.5, abs=1e-12)


def test_transfer_against_nodal_analysis():
    # a second method: the three-node admittance matrix, driven by Vs / rs into node 1
    proto = Prototype(**VALUES, rs=1.0, rl=3.0)
    omega = np.array([0.3, 0.99, 1.2, 2.5, 7.0])
    expected = []
    for w in omega:
        s = 1j * w
        y2 = 1 / (s * proto.l2) + s * proto.c2
        y4 = 1 / (s * proto.l4) + s * proto.c4
        matrix = np.array([[1 / proto.rs + s * proto.c1 + y2, -y2, 0],
                           [-y2, y2 + s * proto.c3 + y4, -y4],
                           [0, -y4, y4 + s * proto.c5 + 1 / proto.rl]])
        expected.append(np.linalg.solve(matrix, [1 / proto.rs, 0, 0])[2])
    assert np.allclose(prototype.transfer(proto, omega), expected, rtol=1e-12, atol=1e-15)
    # at DC the ladder is a divider: rl / (rs + rl) = 0.75
    assert prototype.transfer(proto, [0.0])[0] == pytest.approx(0.75, abs=1e-15)


def test_transfer_is_zero_at_the_transmission_zeros():
    assert np.all(np.abs(prototype.transfer(CC052548, CC052548.zeros())) < 1e-15)


def test_stopband_edge_holds_the_stopband_figure():
    analysis = prototype.analyse(CC052548)
    above = np.linspace(analysis.stopband_edge, 50, 200001)
    assert prototype.loss_db(CC052548, above).min() >= analysis.stopband_loss_db - 1e-9
    assert prototype.loss_db(CC052548, [analysis.stopband_edge * 0.999])[0] < analysis.stopband_loss_db


@pytest.mark.parametrize("minima", [[(1.56, 41.5), (3.67, 41.2)], [(1.56, 41.2), (3.67, 41.5)]],
                         ids=["lower-second", "lower-first"])
def test_stopband_figure_is_the_least_minimum(monkeypatch, minima):
    monkeypatch.setattr(prototype, "stopband_minima", lambda proto: minima)
    assert prototype.analyse(CC052548).stopband_loss_db == 41.2


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_least_and_greatest_in_every_order(values):
    assert extrema.least(values)[1] == 1.0
    assert extrema.greatest(values)[1] == 3.0
    assert values[extrema.least(values)[0]] == 1.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 2.0]], ids=["empty", "nan", "inf"])
def test_picking_refuses_bad_values(values):
    with pytest.raises(extrema.ExtremumError):
        extrema.least(values)


@pytest.mark.parametrize("name", list(VALUES))
def test_missing_element_is_named(name):
    values = dict(VALUES)
    del values[name]
    with pytest.raises(PrototypeError, match=f"element {name} is missing"):
        Prototype.from_mapping(values)


@pytest.mark.parametrize("bad, says", [(-0.21771, "not a positive"), (0.0, "not a positive"),
                                       ("0.21771", "not a number"), (None, "missing"),
                                       (math.nan, "not a positive"), (True, "not a number")])
def test_bad_element_is_named(bad, says):
    values = dict(VALUES, c2=bad)
    with pytest.raises(PrototypeError, match=f"c2.*{says}"):
        Prototype.from_mapping(values)


def test_unknown_element_is_named():
    with pytest.raises(PrototypeError, match="unknown prototype element c6"):
        Prototype.from_mapping(dict(VALUES, c6=1.0))
