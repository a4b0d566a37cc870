"""Mirror bench: the deck written from the sweep, log parsing, the worst point and the output resistances."""

import re

import pytest

from misolt.measure import mirror as measure
from misolt.measure.mirror import MeasureError

PARAMETERS = ("nmos", 10.0, 1.0, 2, 10.0, 1.0, 2, (1, 4))


def log_text(iref="3.000000e-05", low="3.001067e-05", high="3.005044e-05",
             plain_low="3.036260e-05", plain_high="3.246051e-05"):
    return (
        "Circuit: * mirror_ref: current ratio and output resistance of the cascode mirror\n"
        f"iref_a              =  {iref}\n"
        f"iout_low_a          =  {low}\n"
        f"iout_high_a         =  {high}\n"
        f"plain_low_a         =  {plain_low}\n"
        f"plain_high_a        =  {plain_high}\n"
    )


def test_figures_by_hand():
    figures = measure.figures(measure.parse_log(log_text()), 1.0)
    assert figures["ratio_error_low_pct"] == pytest.approx(0.035567, rel=1e-4)
    assert figures["ratio_error_high_pct"] == pytest.approx(0.168133, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0.168133, rel=1e-4)
    # 1 V over 39.77 nA, and over 2.0979 uA
    assert figures["rout_mohm"] == pytest.approx(25.1446, rel=1e-4)
    assert figures["rout_plain_mohm"] == pytest.approx(0.476665, rel=1e-4)
    assert figures["rout_gain"] == pytest.approx(25.1446 / 0.476665, rel=1e-4)


def test_ratio_divides_the_output_current():
    # a 1:4 mirror with 120 uA out of 30 uA in has no error
    figures = measure.figures(measure.parse_log(log_text(low="1.2e-4", high="1.2001e-4")), 4.0)
    assert figures["ratio_error_low_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ratio_error_high_pct"] == pytest.approx(0.008333, rel=1e-3)


@pytest.mark.parametrize("errors, point", [
    ({"low": -0.30, "high": 0.20}, "low"),
    ({"low": 0.20, "high": -0.30}, "high"),
    ({"low": 0.10, "high": 0.40}, "high"),
    ({"low": 0.40, "high": 0.10}, "low"),
])
def test_worst_point_by_magnitude_in_both_orders(errors, point):
    assert measure.worst_error(errors) == (point, errors[point])


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no ratio error"):
        measure.worst_error({})


def test_negative_error_reports_its_magnitude():
    figures = measure.figures(measure.parse_log(log_text(low="2.97e-05", high="2.99e-05")), 1.0)
    assert figures["ratio_error_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    (log_text(high="3.001067e-05"), "does not rise over the step"),
    (log_text(high="3.0e-05"), "does not rise over the step"),
    (log_text(plain_high="3.0e-05"), "does not rise over the step"),
])
def test_falling_output_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.figures(measure.parse_log(text), 1.0)


@pytest.mark.parametrize("text, message", [
    (log_text(iref="0"), "iref_a = 0.0 is not a current into the mirror"),
    (log_text(low="-3e-5"), "iout_low_a = -3e-05 is not a current into the mirror"),
    (log_text(plain_low="3.0x6e-05"), "plain_low_a = '3.0x6e-05' in the run log is not a number"),
    (log_text(high="inf"), "iout_high_a = inf in the run log is not finite"),
    (log_text().replace("plain_high_a", "plain_hi_a"), "no line 'plain_high_a = number'"),
    (log_text() + "iref_a = 3e-5\n", "iref_a is printed twice"),
    ("", "no line 'iref_a = number'"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.parse_log(text)


def test_bad_ratio_fails():
    with pytest.raises(MeasureError, match="ratio 0 is not positive"):
        measure.figures(measure.parse_log(log_text()), 0)


def test_deck_repeats_each_plain_device():
    deck = measure.deck("mirror_x", PARAMETERS)
    assert deck.count("XPR") == 1 and deck.count("XPO") == 4
    assert not re.search(r"\bm\s*=", deck)
    assert "X1 IREF OUT VCASC 0 mirror_x" in deck
    assert measure.deck_ratio(deck) == 4.0


def test_deck_of_pmos_mirror_fails():
    with pytest.raises(MeasureError, match="not pmos"):
        measure.deck("mirror_x", ("pmos",) + PARAMETERS[1:])


@pytest.mark.parametrize("text, message", [
    ("* deck\n.end\n", "no '.param ratio = ' line"),
    ("* deck\n.param ratio = four\n", "unreadable ratio line"),
])
def test_bad_deck_ratio_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.deck_ratio(text)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="run.log is missing"):
        measure.main([])


def test_committed_deck_is_the_generated_one():
    from pathlib import Path

    from misolt import sweeps
    committed = (Path(__file__).resolve().parent.parent / "benches" / measure.DECK).read_text()
    cell = sweeps.MIRROR_REFERENCE
    assert committed == measure.deck(cell, sweeps.MIRRORS[cell])
