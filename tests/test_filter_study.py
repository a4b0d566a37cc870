"""The sizing study's printed report and its committed views."""

import io
from pathlib import Path

import pytest

from misolt import views
from misolt.filter import study

ROOT = Path(__file__).resolve().parents[1]


def test_committed_views_are_current():
    for name, text in study.views(views.STUDY_HEADER).items():
        assert (ROOT / "views" / name).read_text() == text, f"views/{name} is stale; run make views-update"


def test_report_names_every_label():
    out = io.StringIO()
    fit = study.report(out=out)
    text = out.getvalue()
    assert f"t = {fit.t:.6f}" in text
    for label in [f"C{k}" for k in range(1, 23)]:
        assert f"  {label} " in text


def test_sodlp1_rows_cover_every_label():
    from misolt.filter import recovery, table3
    from misolt.filter.prototype import CC052548
    fit = recovery.recover(table3.SBLP1, CC052548)
    rows = study.sodlp1_rows(CC052548, fit, table3.FS_HZ)
    assert [row.label for row in rows] == study.label_order(table3.SODLP1)
    # V5' carries no level question: its integrating and damping capacitors read SODLP1 exactly
    by_label = {row.label: row for row in rows}
    assert abs(by_label["C15"].difference_pct) < 0.01
    assert abs(by_label["C17"].difference_pct) < 0.01


# naming the nearest branch

@pytest.mark.parametrize("values, index", [([1.1, 1.05], 1), ([1.05, 1.1], 0), ([1 / 1.04, 1.05], 0),
                                           ([1.05, 1 / 1.04], 1)])
def test_nearest_in_ratio_in_either_order(values, index):
    assert study.first_nearest(1.0, values) == index


@pytest.mark.parametrize("apart, index", [(0.5e-9, 0), (2e-9, 1)])
def test_values_within_the_same_value_limit_name_the_first(apart, index):
    # the first value is farther by apart in ratio: within SAME_VALUE it still names the branch
    assert study.SAME_VALUE == 1e-9
    assert study.first_nearest(1.0, [1.05 * (1 + apart), 1.05]) == index
    assert study.first_nearest(1.0, [1.05, 1.05 * (1 + apart)]) == 0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [0.0, 1.0], [-1.0, 1.0]])
def test_nearest_of_garbled_values_fails(values):
    with pytest.raises(ValueError):
        study.first_nearest(1.0, values)
