"""Post script of the tgate bench: log parsing, the worst pick, the spread and the row's limit."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from misolt.measure import tgate as measure
from misolt.measure.tgate import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def log_text(low="4.850366e+02", mid="6.460905e+02", high="8.454928e+02", peak="8.826789e+02"):
    # as ngspice's meas prints them, with the sweep peak and a note around them
    return (
        "Circuit: * tgate: on-resistance of the reference transmission gate over vcm +- 0.75 v\n"
        "No. of Data Rows : 151\n"
        f"ron_low_ohm         =  {low}\n"
        f"ron_mid_ohm         =  {mid}\n"
        f"ron_high_ohm        =  {high}\n"
        f"ron_peak_ohm        =  {peak} at=  6.500000e-01\n"
        "Note: Simulation executed from .control section \n"
    )


def row_limit():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "tgate_ron"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "tgate.ron_max_ohm"
    return rows[0]["max"]


# parse_log

def test_good_log_parses():
    assert measure.parse_log(log_text()) == {
        "ron_low_ohm": 485.0366, "ron_mid_ohm": 646.0905, "ron_high_ohm": 845.4928, "ron_peak_ohm": 882.6789,
    }


@pytest.mark.parametrize("text, message", [
    (log_text().replace("ron_mid_ohm", "ron_middle"), "no line 'ron_mid_ohm = number'"),
    (log_text().replace("ron_low_ohm ", "ron_lo_ohm "), "no line 'ron_low_ohm = number'"),
    ("ron_low_ohm = 485\nron_mid_ohm = 646\n", "no line 'ron_high_ohm = number'"),
    (log_text() + "ron_high_ohm = 845.5\n", "ron_high_ohm is printed twice"),
    (log_text(mid="6.46O905e+02"), "ron_mid_ohm = '6.46O905e+02' in the run log is not a number"),
    (log_text(low=""), "ron_low_ohm = '' in the run log is not a number"),
    (log_text(high="nan"), "ron_high_ohm = nan in the run log is not finite"),
    (log_text(low="inf"), "ron_low_ohm = inf in the run log is not finite"),
    (log_text(mid="0"), "ron_mid_ohm = 0.0 is not a positive resistance"),
    (log_text(high="-8.454928e+02"), "ron_high_ohm = -845.4928 is not a positive resistance"),
    (log_text(peak="8.8x6789e+02"), "ron_peak_ohm = '8.8x6789e+02' in the run log is not a number"),
    (log_text().replace("ron_peak_ohm", "ron_top_ohm"), "no line 'ron_peak_ohm = number'"),
    ("", "no line 'ron_low_ohm = number'"),
], ids=["missing-mid", "renamed-low", "missing-high", "twice", "garbled", "empty", "nan", "inf", "zero",
        "negative", "garbled-peak", "missing-peak", "empty-log"])
def test_bad_log_names_the_figure(text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        measure.parse_log(text)


# worst and spread

@pytest.mark.parametrize("greatest", measure.FIGURES)
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_found_in_every_position_and_order(greatest, order):
    values = {name: 500.0 + 10 * i for i, name in enumerate(measure.FIGURES)}
    values[greatest] = 1200.0
    names = list(measure.FIGURES) if order == "forward" else list(reversed(measure.FIGURES))
    resistances = {name: values[name] for name in names}
    assert measure.worst(resistances) == (greatest, 1200.0)


@pytest.mark.parametrize("first, second", [(700.0, 701.0), (701.0, 700.0)])
def test_worst_of_two_close_values_in_either_order(first, second):
    resistances = {"ron_low_ohm": first, "ron_mid_ohm": 600.0, "ron_high_ohm": second}
    assert measure.worst(resistances)[1] == 701.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no on-resistance"):
        measure.worst({})


@pytest.mark.parametrize("low, mid, high, expected", [
    (500.0, 600.0, 1000.0, 2.0),
    (1000.0, 600.0, 500.0, 2.0),
    (600.0, 1200.0, 600.0, 2.0),
    (646.0, 646.0, 646.0, 1.0),
])
def test_spread_is_max_over_min(low, mid, high, expected):
    resistances = {"ron_low_ohm": low, "ron_mid_ohm": mid, "ron_high_ohm": high}
    assert measure.spread(resistances) == pytest.approx(expected, rel=1e-12)


# main through the bench's command

def run_main(tmp_path, text=None, folder=True):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, "-m", "misolt.measure.tgate"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    found = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))
    assert set(found) == {"ron_max_ohm", "ron_spread"}, stdout
    assert len(stdout.splitlines()) == 2, stdout
    return {name: float(value) for name, value in found.items()}


def test_main_prints_worst_and_spread(tmp_path):
    result = run_main(tmp_path, log_text())
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    # the sweep's peak lies above every printed point
    assert figures["ron_max_ohm"] == pytest.approx(882.6789, abs=1e-3)
    assert figures["ron_spread"] == pytest.approx(882.6789 / 485.0366, abs=1e-5)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run.log"]


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("offset, meets", [(-0.1, True), (0.1, False)])
def test_main_either_side_of_the_row_limit(tmp_path, position, offset, meets):
    limit = row_limit()
    assert limit == 1500
    values = ["900", "1000", "1100", "1150"]
    values[position] = repr(limit + offset)
    result = run_main(tmp_path, log_text(*values))
    assert result.returncode == 0, result.stderr
    worst = printed(result.stdout)["ron_max_ohm"]
    assert worst == pytest.approx(limit + offset, abs=1e-3)
    assert (worst <= limit) is meets


def test_main_fails_without_log(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr
    assert result.stdout == ""


def test_main_fails_without_run_folder(tmp_path):
    result = run_main(tmp_path, log_text(), folder=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("text, named", [
    (log_text(high="abc"), "ron_high_ohm = 'abc'"),
    (log_text(low="nan"), "ron_low_ohm = nan"),
    (log_text().replace("ron_mid_ohm", "ron_m1d_ohm"), "ron_mid_ohm"),
], ids=["garbled", "nan", "missing"])
def test_main_fails_on_bad_log(tmp_path, text, named):
    result = run_main(tmp_path, text)
    assert result.returncode != 0
    assert named in result.stderr
    assert result.stdout == ""
