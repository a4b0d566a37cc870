"""Post script of the caparray bench: log parsing, ratio error and hand check."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from misolt.layout.caparray import Capacitor as C
from misolt.layout.caparray import Piece
from misolt.measure import caparray as measure
from misolt.measure.caparray import MeasureError

ROOT = Path(__file__).resolve().parent.parent

NAMES = ["CU", "C1", "C9"]
REFERENCE = [C("CU", 1, "TOP", "BU"), C("C1", 2.1299, "TOP", "B1"), C("C9", 8.869, "TOP", "B9")]
CU_FF = 217.92

# C9 at 12 x 12 um: 8 whole units and a trimmed unit of 10.42 x 12 um, so
# 8 * 217.92 + 1.5 * 10.42 * 12 + 0.04 * 2 * 22.42 = 1743.36 + 187.56 + 1.7936 fF
C9_HAND_FF = 1932.7136


def log_text(cu=CU_FF, c1=CU_FF * 2.1299, c9=CU_FF * 8.869):
    return f"cu_ff = {cu!r}\nc1_ff = {c1!r}\nc9_ff = {c9!r}\n"


# parse_log

def test_parse_log_reads_every_capacitor():
    text = "Circuit: caparray\n" + log_text(cu=217.5, c1=463.0, c9=1930.25)
    assert measure.parse_log(text, NAMES) == {"CU": 217.5, "C1": 463.0, "C9": 1930.25}


@pytest.mark.parametrize("text, named", [
    ("cu_ff = 217.92\nc1_ff = 464.2\n", "c9_ff"),
    ("cu_ff = abc\nc1_ff = 464.2\nc9_ff = 1932.7\n", "cu_ff = 'abc'"),
    ("cu_ff = 217.92\nc1_ff = 464.2\nc1_ff = 464.3\nc9_ff = 1932.7\n", "c1_ff is printed twice"),
    ("cu_ff = 217.92\nc1_ff = 464.2\nc9_ff = nan\n", "c9_ff = nan in the run log is not finite"),
    ("cu_ff = 217.92\nc1_ff = -464.2\nc9_ff = 1932.7\n", "c1_ff = -464.2 is not a positive"),
], ids=["missing", "garbled", "twice", "nan", "negative"])
def test_parse_log_refuses_bad_log(text, named):
    with pytest.raises(MeasureError, match=re.escape(named)):
        measure.parse_log(text, NAMES)


# ratio error

@pytest.mark.parametrize("error_pct", [0.501, 0.499])
def test_ratio_error_either_side_of_limit(error_pct):
    measured = {"CU": CU_FF, "C1": CU_FF * 2.1299, "C9": CU_FF * 8.869 * (1 + error_pct / 100)}
    errors = measure.ratio_errors_pct(measured, REFERENCE)
    assert errors["C9"] == pytest.approx(error_pct, abs=1e-9)
    assert errors["CU"] == 0.0
    assert (errors["C9"] > 0.5) == (error_pct > 0.5)
    assert measure.worst(errors) == ("C9", pytest.approx(error_pct, abs=1e-9))


@pytest.mark.parametrize("capacitors", [REFERENCE, REFERENCE[::-1]], ids=["forward", "reversed"])
@pytest.mark.parametrize("c1_pct, c9_pct, expected", [(0.3, -0.7, "C9"), (-0.7, 0.3, "C1")])
def test_worst_found_in_either_order(capacitors, c1_pct, c9_pct, expected):
    measured = {"CU": CU_FF, "C1": CU_FF * 2.1299 * (1 + c1_pct / 100), "C9": CU_FF * 8.869 * (1 + c9_pct / 100)}
    errors = measure.ratio_errors_pct(measured, capacitors)
    name, value = measure.worst(errors)
    assert name == expected
    assert value == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("factor, expected_pct", [(2.0, 100.0), (0.5, 50.0)])
def test_ratio_error_of_factor_two(factor, expected_pct):
    measured = {"CU": CU_FF, "C1": CU_FF * 2.1299, "C9": CU_FF * 8.869 * factor}
    assert measure.ratio_errors_pct(measured, REFERENCE)["C9"] == pytest.approx(expected_pct, abs=1e-9)


# hand check

@pytest.mark.parametrize("area_factor, expected_ff", [(1.0, 217.92), (0.9, 196.32), (1.1, 239.52)])
def test_hand_capacitance_of_one_unit(area_factor, expected_ff):
    # 1.5 * factor * 144 + 0.04 * 48 fF at 27 C
    unit = Piece("CU", "unit", 12.0, 12.0)
    assert measure.hand_capacitance_ff([unit], area_factor, 27.0) == pytest.approx(expected_ff, abs=1e-9)


# main through the bench's command

def run_main(tmp_path, text=None):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CAP="typ", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "misolt.measure.caparray"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def printed(stdout, key):
    values = re.findall(rf"^{key} = (\S+)$", stdout, re.M)
    assert len(values) == 1, stdout
    return float(values[0])


@pytest.mark.parametrize("c9_ff, ratio_pct, hand_pct", [
    (C9_HAND_FF, None, 0.0),
    (C9_HAND_FF * 2, 100.0, 100.0),
    (C9_HAND_FF / 2, 50.0, -50.0),
], ids=["hand", "double", "half"])
def test_main_prints_results(tmp_path, c9_ff, ratio_pct, hand_pct):
    result = run_main(tmp_path, log_text(c9=c9_ff))
    assert result.returncode == 0, result.stderr
    assert "\nratio_error_pct = " in "\n" + result.stdout
    assert "\nhand_dev_pct = " in "\n" + result.stdout
    if ratio_pct is not None:
        assert printed(result.stdout, "ratio_error_pct") == pytest.approx(ratio_pct, abs=0.01)
    assert printed(result.stdout, "hand_dev_pct") == pytest.approx(hand_pct, abs=0.001)


def test_main_fails_without_log(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


def test_main_fails_on_garbled_log(tmp_path):
    result = run_main(tmp_path, "cu_ff = abc\nc1_ff = 464.2\nc9_ff = 1932.7\n")
    assert result.returncode != 0
    assert "cu_ff = 'abc'" in result.stderr


# the filter's array of the largest spread

# C0 of caps_v1 at 24 x 12 um: 61 whole units and a trimmed unit of 9.24 x 12 um, so
# 61 * (1.5 * 288 + 0.04 * 72) + 1.5 * 9.24 * 12 + 0.04 * 2 * 21.24 = 26527.68 + 166.32 + 1.6992 fF
V1_C0_HAND_FF = 26695.6992
V1_UNIT_FF = 434.88


def test_widest_spread_of_the_committed_table_is_benched():
    # integrating capacitor over the smallest branch, from the committed table
    lines = (ROOT / "views" / "bitas_lowpass_caps.csv").read_text().splitlines()
    integrating, smallest = {}, {}
    for row in csv.DictReader(line for line in lines if not line.startswith("#")):
        ratio = float(row["ratio_units"])
        if row["kind"] == "integrating":
            integrating[row["integrator"]] = ratio
        else:
            smallest[row["integrator"]] = min(ratio, smallest.get(row["integrator"], ratio))
    spread = {name: integrating[name] / smallest[name] for name in integrating}
    assert spread["V1'"] == pytest.approx(20.593, abs=0.001)
    assert max(spread, key=spread.get) == "V1'"
    assert [name for name in measure.benched() if name.startswith("caps_")] == ["caps_v1"]


@pytest.mark.parametrize("deviation_pct", [-2.1, -1.9, 1.9, 2.1])
def test_filter_hand_check_either_side_of_its_limit(tmp_path, deviation_pct):
    from misolt import sweeps
    capacitors, _, _ = sweeps.filter_arrays()["caps_v1"]
    values = {c.name: c.ratio * V1_UNIT_FF for c in capacitors}
    values["C0"] = V1_C0_HAND_FF * (1 + deviation_pct / 100)
    (tmp_path / "run.log").write_text("".join(f"{name.lower()}_ff = {value!r}\n" for name, value in values.items()))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CAP="typ", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "misolt.measure.caparray", "caps_v1"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "c0_hand_ff") == pytest.approx(V1_C0_HAND_FF, abs=0.001)
    assert printed(result.stdout, "hand_dev_pct") == pytest.approx(deviation_pct, abs=1e-3)
