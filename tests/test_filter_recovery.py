"""Recovery of t from a capacitor column, and the SBLP1 reading."""

import math

import pytest

from misolt.filter import bitas, recovery, table3
from misolt.filter.prototype import CC052548
from misolt.filter.recovery import RecoveryError

# the labels of SBLP1 that map to t-dependent branches, by the branch each is
MAPPED = {"C4": "I2 from V1' (alpha5)", "C10": "I2 from V3 (alpha5)", "C11": "I4 from V3 (alpha7)",
          "C16": "I4 from V5' (alpha7)", "C15": "V5' integrating (alpha8)", "C19": "V5' from V3 (alpha4)"}


@pytest.fixture(scope="module")
def sblp1():
    return recovery.recover(table3.SBLP1, CC052548)


def test_sblp1_gives_the_hand_value(sblp1):
    # C4 = 4 t / k2 gives t = 1.2442 * 1.11477 / 4 = 0.346749; C11 = 4 t / k4 gives 1.7209 * 0.80597 / 4 = 0.346748
    assert sblp1.t == pytest.approx(table3.HAND_T, abs=5e-5)
    assert sblp1.fc_over_fs == pytest.approx(table3.HAND_RATIO, abs=1e-5)
    fitted = sorted(fit.label for fit in sblp1.mapped if fit.depends_on_t)
    assert fitted == sorted(MAPPED)
    assert abs(sblp1.worst().residual) < 1e-4


def test_sblp1_unmapped_labels(sblp1):
    assert sorted(label for label, _, _ in sblp1.unmapped) == sorted(
        ["C1", "C2", "C3", "C6", "C8", "C9", "C13", "C18", "C22"])
    for label, value, near in sblp1.unmapped:
        # each lies 6.5 % above a branch, the factor 1/alpha2
        assert value / near[0].value == pytest.approx(1 / bitas.alphas(CC052548, sblp1.t).a2, rel=3e-4)


@pytest.mark.parametrize("t", [0.05, 0.2, 0.6])
def test_a_column_made_at_another_t_gives_that_t(t):
    pool = {c.name: c.value for c in recovery.candidates(CC052548, t)}
    column = {label: round(pool[name], 4) for label, name in MAPPED.items()}
    column.update({"C5": 1.0, "C17": 2.0})
    fit = recovery.recover(column, CC052548)
    assert fit.t == pytest.approx(t, rel=2e-4)
    assert fit.unmapped == ()


def test_a_perturbed_label_stops_mapping():
    # C15 moved 0.2 %, twice the tolerance, is listed as unmapped and the fit holds
    column = dict(table3.SBLP1, C15=4.157 * 1.002)
    fit = recovery.recover(column, CC052548)
    assert "C15" in [label for label, _, _ in fit.unmapped]
    assert fit.t == pytest.approx(table3.HAND_T, abs=5e-5)


def test_a_label_just_inside_the_tolerance_maps():
    column = dict(table3.SBLP1, C15=4.157030 * (1 + 0.9e-3))
    fit = recovery.recover(column, CC052548)
    assert "C15" in [m.label for m in fit.mapped]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_residual_in_both_orders(order):
    fits = [recovery.LabelFit("C4", 1.0, ("a",), 1.0, 2e-4, True),
            recovery.LabelFit("C11", 1.0, ("b",), 1.0, -5e-4, True)]
    if order == "reversed":
        fits.reverse()
    rec = recovery.Recovery(0.3, 0.1, tuple(fits), (), 1)
    assert rec.worst().label == "C11"


@pytest.mark.parametrize("column, says", [({}, "is empty"), ({"C4": "1.2442"}, "C4 = '1.2442'"),
                                          ({"C4": -1.2442}, "C4 = -1.2442"), ({"C4": math.nan}, "C4 = nan")])
def test_bad_column_is_refused(column, says):
    with pytest.raises(RecoveryError, match=says):
        recovery.recover(column, CC052548)


def test_a_column_of_constants_cannot_give_t():
    with pytest.raises(RecoveryError, match="no label of the column maps to a branch that depends on t"):
        recovery.recover({"C5": 1.0, "C7": 2.0}, CC052548)
