"""The R_on sweep script: its corners, its decks and the sweep file it reads."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tgate_ron_sweep", ROOT / "scripts" / "tgate_ron_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)


def test_corners_come_from_the_specification():
    assert sweep.corners() == {"tt": ("tt", 3.3, 27), "ss": ("ss", 3.0, 85), "ff": ("ff", 3.6, -40)}


def test_deck_keeps_the_title_line_first(tmp_path):
    netlist = tmp_path / "tgate_ref.spice"
    netlist.write_text(".subckt tgate_ref A B PH PHB VDD VSS\n.ends\n")
    lines = sweep.deck_text(netlist, "ss", 3.0, 85).splitlines()
    assert lines[0] == sweep.DECK.read_text().splitlines()[0]
    assert lines[1:5] == [".lib cornerMOShv.lib mos_ss", ".param vdd = 3", ".temp 85", f".include {netlist}"]


def test_row_limit_is_read_from_the_configuration():
    assert sweep.spec_limit() == 1500


def write_sweep(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_sweep_file_is_read(tmp_path):
    rows = [(-0.75, 0.9, -0.75, 485.0), (0.0, 1.65, 0.0, 646.1), (0.75, 2.4, 0.75, 845.5)]
    vin, ron = sweep.read_sweep(write_sweep(tmp_path / "sweep.dat", rows))
    assert list(vin) == [0.9, 1.65, 2.4]
    assert list(ron) == [485.0, 646.1, 845.5]


@pytest.mark.parametrize("rows, message", [
    (None, "is missing"),
    ([(-0.75, 0.9, 485.0), (0.0, 1.65, 646.1), (0.75, 2.4, 845.5)], "does not hold"),
    ([(-0.75, 0.9, -0.75, 485.0), (0.75, 2.4, 0.75, 845.5)], "does not hold"),
    ([(-0.75, 0.9, -0.75, 485.0), (0.0, 1.65, 0.0, -646.1), (0.75, 2.4, 0.75, 845.5)], "not positive"),
    ([(-0.75, 0.9, -0.75, 485.0), (0.0, 1.65, 0.0, float("nan")), (0.75, 2.4, 0.75, 845.5)], "not positive"),
], ids=["missing", "three-columns", "two-rows", "negative", "nan"])
def test_bad_sweep_file_fails(tmp_path, rows, message):
    path = tmp_path / "sweep.dat"
    if rows is not None:
        write_sweep(path, rows)
    with pytest.raises(ValueError, match=message):
        sweep.read_sweep(path)
