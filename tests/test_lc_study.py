"""ngspice study of the LC prototype: the run, the log parser, the committed deck and the limit."""

from pathlib import Path

import pytest

from misolt.filter import lc_study, prototype
from misolt.filter.lc_study import Comparison, Figures, StudyError
from misolt.filter.prototype import CC052548

ROOT = Path(__file__).resolve().parent.parent


def log_text(ripple="2.802864709439e-01", stop="4.122575232329e+01"):
    return (
        "Circuit: * lc_prototype\n"
        "No. of Data Rows : 20001\n"
        f"ripple_db = {ripple}\n"
        "No. of Data Rows : 200001\n"
        f"stopband_loss_db = {stop}\n"
    )


# ngspice run

def test_ngspice_agrees_with_abcd_analysis(tmp_path):
    comparison = lc_study.compare(CC052548, tmp_path)
    assert (tmp_path / "lc_prototype.sp").is_file()
    assert lc_study.within(comparison.ripple_diff_db)
    assert lc_study.within(comparison.stopband_diff_db)
    assert comparison.failures() == []


# parse_log

def test_good_log_parses():
    figures = lc_study.parse_log(log_text())
    assert figures == Figures(0.2802864709439, 41.22575232329)


@pytest.mark.parametrize("text, message", [
    ("ripple_db = 2.8e-01\n", "no line 'stopband_loss_db = number'"),
    (log_text(ripple="2.8O2e-01"), "ripple_db = '2.8O2e-01' in the ngspice log is not a number"),
    (log_text() + "stopband_loss_db = 4.1e+01\n", "stopband_loss_db is printed twice"),
    (log_text(stop="nan"), "stopband_loss_db = nan in the ngspice log is not finite"),
    (log_text(ripple="inf"), "ripple_db = inf in the ngspice log is not finite"),
])
def test_bad_log_names_the_figure(text, message):
    with pytest.raises(StudyError, match=message):
        lc_study.parse_log(text)


# committed deck

def test_committed_deck_is_current(tmp_path):
    edge = prototype.analyse(CC052548).stopband_edge
    written = lc_study.write_deck(CC052548, edge, tmp_path / "lc_prototype.sp")
    committed = ROOT / lc_study.COMMITTED_DECK
    assert committed.read_text() == written.read_text(), (
        "regenerate with: python -m misolt.filter.lc_study --write-deck benches/study/lc_prototype.sp"
    )


def test_deck_refuses_an_edge_inside_the_passband(tmp_path):
    with pytest.raises(StudyError, match="stopband edge 0.9 rad/s"):
        lc_study.write_deck(CC052548, 0.9, tmp_path / "lc_prototype.sp")


# limit check

@pytest.mark.parametrize("diff, expected", [
    (0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False), (float("nan"), False),
])
def test_within_limit(diff, expected):
    assert lc_study.within(diff) is expected


@pytest.mark.parametrize("ripple_offset, stop_offset, failed", [
    (0.0099, -0.0099, []),
    (0.0101, 0.0, ["ripple_db"]),
    (0.0, -0.0101, ["stopband_loss_db"]),
    (-0.0101, 0.0101, ["ripple_db", "stopband_loss_db"]),
])
def test_comparison_catches_an_offset(ripple_offset, stop_offset, failed):
    python = Figures(0.28028647, 41.22575232)
    ngspice = Figures(python.ripple_db + ripple_offset, python.stopband_loss_db + stop_offset)
    assert Comparison(ngspice, python).failures() == failed
