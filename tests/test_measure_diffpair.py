"""Post script of the diffpair bench: log parsing, the offset's magnitude and gm/Id."""

import pytest

from misolt.measure import diffpair as measure
from misolt.measure.diffpair import MeasureError


def log_text(offset="-8.818410e-04", gm="4.052430e-04", id1="-3.000120e-05"):
    return (
        "Circuit: * diffpair: systematic input offset and gm of the ota's input pair at its bias\n"
        "No. of Data Rows : 2001\n"
        f"offset_v            =  {offset}\n"
        f"gm_s                =  {gm}\n"
        f"id1_a               =  {id1}\n"
    )


def test_good_log_gives_the_figures():
    figures = measure.figures(measure.parse_log(log_text()))
    assert figures["offset_mv"] == pytest.approx(-0.881841)
    assert figures["offset_abs_mv"] == pytest.approx(0.881841)
    assert figures["gm_ms"] == pytest.approx(0.405243)
    assert figures["id_ua"] == pytest.approx(30.0012)
    assert figures["gm_per_id"] == pytest.approx(4.05243e-4 / 3.00012e-5)


def test_offset_magnitude_keeps_either_sign():
    up = measure.figures(measure.parse_log(log_text(offset="1.2e-4")))
    down = measure.figures(measure.parse_log(log_text(offset="-1.2e-4")))
    assert up["offset_abs_mv"] == down["offset_abs_mv"] == pytest.approx(0.12)
    assert up["offset_mv"] == -down["offset_mv"]


def test_offset_just_inside_the_sweep_parses():
    assert measure.parse_log(log_text(offset="1.999e-02"))["offset_v"] == pytest.approx(0.01999)


@pytest.mark.parametrize("text, message", [
    (log_text(offset="2.0e-02"), "lies at or beyond the sweep"),
    (log_text(offset="-2.0001e-02"), "lies at or beyond the sweep"),
    (log_text(gm="0"), "is not a positive transconductance"),
    (log_text(gm="-4e-4"), "is not a positive transconductance"),
    (log_text(id1="3e-5"), "does not flow into the drain"),
    (log_text(offset="nan"), "offset_v = nan in the run log is not finite"),
    (log_text(gm="4.0x5e-4"), "gm_s = '4.0x5e-4' in the run log is not a number"),
    (log_text().replace("id1_a", "id_a"), "no line 'id1_a = number'"),
    (log_text() + "gm_s = 4e-4\n", "gm_s is printed twice"),
    ("", "no line 'offset_v = number'"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.parse_log(text)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="run.log is missing"):
        measure.main()
