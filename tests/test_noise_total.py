import math

import numpy as np
import pytest

from misolt.blocks import ota_folded
from misolt.filter import noise_total as nt
from misolt.filter.ota_noise import Result


def _result(corner, ktc_uv, white_uv, flicker_uv=0.0):
    return Result(corner, (ktc_uv * 1e-6) ** 2, {"A": (white_uv * 1e-6) ** 2}, {"A": (flicker_uv * 1e-6) ** 2})


def _spectrum(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def _full_rows(density=1e-12, current=1e-12):
    start, stop, _ = nt.NOISE_SWEEP
    return [(f, density, f, current) for f in np.geomspace(start, stop, 11)]


def _gm_rows(gm=1e-3 + 0j, start=nt.FS_HALF_HZ):
    _, stop, _ = nt.NOISE_SWEEP
    return [(f, complex(gm).real, f, complex(gm).imag) for f in np.geomspace(start, stop, 9)]


def _run_folder(path, density=1e-12, current=1e-12, gm=1e-3 + 0j):
    _spectrum(path / nt.SPECTRUM_FILE, _full_rows(density, current))
    _spectrum(path / nt.TRANSCONDUCTANCE_FILE, _gm_rows(gm))
    return path


# ports

def test_ports_follow_the_generator_by_name():
    nets = nt.ota_ports(nt.OTA_NETS)
    assert len(nets) == len(ota_folded.OTA_PORTS)
    assert nets[ota_folded.OTA_PORTS.index("VBN")] == "IBIAS"


def test_a_port_that_nothing_names_fails(monkeypatch):
    monkeypatch.setattr(ota_folded, "OTA_PORTS", ota_folded.OTA_PORTS + ("VBX",))
    with pytest.raises(nt.NoiseTotalError, match="VBX"):
        nt.ota_ports(nt.OTA_NETS)


# netlists from a folder, for example the extracted cells

def _netlist_folder(path, cells, body="M1 a b c d sg13_hv_nmos w=1u l=1u"):
    for cell in cells:
        (path / f"{cell}.spice").write_text(f"* {cell}\n.subckt {cell} a b c d\n{body}\n.ends\n")
    return path


def test_the_deck_takes_the_folder_s_netlists(tmp_path):
    cell = ota_folded.FILTER_OTAS["I2"]
    folder = _netlist_folder(tmp_path, [ota_folded.BIAS_CELL, cell], body="* drawn here")
    deck = nt.ota_deck(cell, nt.corners()[0], folder)
    assert deck.count("* drawn here") == 2
    assert f".subckt {cell} a b c d" in deck
    # the schematic is not written beside it
    assert ota_folded.schematic(cell).spice() not in deck


def test_without_a_folder_the_deck_takes_the_schematics():
    cell = ota_folded.FILTER_OTAS["I2"]
    assert ota_folded.schematic(cell).spice() in nt.ota_deck(cell, nt.corners()[0])


def test_a_missing_netlist_fails(tmp_path):
    cell = ota_folded.FILTER_OTAS["I2"]
    _netlist_folder(tmp_path, [cell])
    with pytest.raises(nt.NoiseTotalError, match=f"{ota_folded.BIAS_CELL}.spice is missing"):
        nt.ota_deck(cell, nt.corners()[0], tmp_path)


def test_a_netlist_of_another_cell_fails(tmp_path):
    cell = ota_folded.FILTER_OTAS["I2"]
    _netlist_folder(tmp_path, [ota_folded.BIAS_CELL])
    (tmp_path / f"{cell}.spice").write_text(".subckt ota_other a b\n.ends\n")
    with pytest.raises(nt.NoiseTotalError, match=f"defines no subcircuit {cell}"):
        nt.ota_deck(cell, nt.corners()[0], tmp_path)


# spectra and figures

def test_spectrum_is_read_as_power(tmp_path):
    freqs, referred, current = nt.read_spectrum(_spectrum(tmp_path / "s.txt", _full_rows(2e-9, 3e-12)))
    assert referred[0] == pytest.approx(4e-18)
    assert current[0] == pytest.approx(9e-24)
    assert freqs[0] == pytest.approx(1.0)


@pytest.mark.parametrize("rows, message", [
    (None, "missing"),
    ("0 1\nx y\n2 3\n", "not a table"),
    ([(1, 1e-12, 3)] * 4, "rows of four"),
    ([(f, 1e-9, f, 1e-12) for f in (10.0, 100.0, 1e10)], "covers"),
    ([(f, 1e-9, f, 1e-12) for f in (1.0, 1e10)], "rows of four"),
    ([(1.0, 1e-9, 1.0, 1e-12), (100.0, 1e-9, 100.0, 0.0), (1e10, 1e-9, 1e10, 1e-12)], "positive"),
    ([(1.0, 1e-9, 1.0, 1e-12), (100.0, 1e-9, 200.0, 1e-12), (1e10, 1e-9, 1e10, 1e-12)], "same frequencies"),
])
def test_a_bad_spectrum_fails(tmp_path, rows, message):
    path = tmp_path / "s.txt"
    if isinstance(rows, str):
        path.write_text(rows)
    elif rows is not None:
        _spectrum(path, rows)
    with pytest.raises(nt.NoiseTotalError, match=message):
        nt.read_spectrum(path)


def test_the_density_is_referred_in_band_and_the_current_over_gm_above(tmp_path):
    # the sweep's transconductance, 1.2 - 1.6j mS, has a magnitude of 2 mS
    _run_folder(tmp_path, 5e-9, 3e-12, 1.2e-3 - 1.6e-3j)
    text = "gm_eff_s = 1e-3\ngm_roll_s = 9e-4\ncin_f = 2e-12\nsupply_a = 1e-4\n"
    run = nt.read_run("ota", text, tmp_path)
    below = run.freqs < nt.ota_noise.FS_HZ / 2
    assert below.any() and (~below).any()
    assert np.sqrt(run.density[below]) == pytest.approx(5e-9)
    # 3 pA/rtHz out of 2 mS is 1.5 nV/rtHz at the input
    assert np.sqrt(run.density[~below]) == pytest.approx(1.5e-9)
    assert run.gm_roll == pytest.approx(0.9)
    assert run.transconductance[1] == pytest.approx(np.full(9, 1.2e-3 - 1.6e-3j))


@pytest.mark.parametrize("rows, message", [
    (None, "missing"),
    ("1 2 3\n4 5 6\n", "not rows of four"),
    ("x y z w\n", "not a table"),
    (_gm_rows(start=1e6), "covers"),
    ([(f, 1e-3, f, float("nan")) for f in np.geomspace(nt.FS_HALF_HZ, nt.NOISE_SWEEP[1], 5)], "not a number"),
    ([(f, 0.0, f, 0.0) for f in np.geomspace(nt.FS_HALF_HZ, nt.NOISE_SWEEP[1], 5)], "zero"),
])
def test_a_bad_transconductance_fails(tmp_path, rows, message):
    _spectrum(tmp_path / nt.SPECTRUM_FILE, _full_rows())
    path = tmp_path / nt.TRANSCONDUCTANCE_FILE
    if isinstance(rows, str):
        path.write_text(rows)
    elif rows is not None:
        _spectrum(path, rows)
    text = "gm_eff_s = 1e-3\ngm_roll_s = 9e-4\ncin_f = 2e-12\nsupply_a = 1e-4\n"
    with pytest.raises(nt.NoiseTotalError, match=message):
        nt.read_run("ota", text, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("gm_roll_s = 1e-3\ncin_f = 2e-12\nsupply_a = 1e-4\n", "gm_eff_s"),
    ("gm_eff_s = -1e-3\ngm_roll_s = 1e-3\ncin_f = 2e-12\nsupply_a = 1e-4\n", "not positive"),
    ("gm_eff_s = 1e-3\ngm_roll_s = 1e-3\ncin_f = nan\nsupply_a = 1e-4\n", "cin_f"),
])
def test_a_bad_figure_fails(tmp_path, text, message):
    _run_folder(tmp_path)
    with pytest.raises(nt.NoiseTotalError, match=message):
        nt.read_run("ota", text, tmp_path)


# the verdict

CROSS = ("x1", "x2")


@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_crossing_is_judged_in_either_order(order):
    results = [_result("x1", 40, 30), _result("x2", 40, 60)]
    if order:
        results.reverse()
    verdict = nt.judge(results, CROSS)
    assert verdict.worst_crossing.corner == "x2"
    assert ("x2", "OTA white", pytest.approx(60.0), 45.0) in verdict.misses
    assert not [m for m in verdict.misses if m[0] == "x1"]


def test_a_total_just_past_the_budget_is_a_miss():
    # white 45 and flicker 20 with kT/C 52.5 come to 71.96 uV, and with 52.6 to 72.04 uV
    inside = nt.judge([_result("x1", 52.5, 45, 20), _result("x2", 1, 1)], CROSS)
    past = nt.judge([_result("x1", 52.6, 45, 20), _result("x2", 1, 1)], CROSS)
    assert [m[1] for m in inside.misses] == ["kT/C"]
    assert [m[1] for m in past.misses] == ["total", "kT/C"]
    assert past.misses[0][2] == pytest.approx(math.sqrt(52.6 ** 2 + 45 ** 2 + 20 ** 2))


def test_a_share_just_past_its_own_budget_is_a_miss():
    verdict = nt.judge([_result("tt", 50.01, 10), _result("x1", 1, 1), _result("x2", 1, 1)], CROSS)
    assert [m[1] for m in verdict.misses] == ["kT/C"]


def test_a_missing_crossing_fails():
    with pytest.raises(nt.NoiseTotalError, match="x2"):
        nt.judge([_result("x1", 1, 1)], CROSS)


# the second method

@pytest.mark.parametrize("ratio, passed", [(0.749, False), (0.751, True), (1.0 / 0.751, True), (1.0 / 0.749, False)])
def test_the_ratio_limits(ratio, passed):
    assert nt.check_ratios([("a", ratio, 1.0)])[1] is passed


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_ratio_is_the_farthest_from_one(order):
    pairs = [("a", 0.8, 1.0), ("b", 1.0, 0.7)]
    if order:
        pairs.reverse()
    worst, passed = nt.check_ratios(pairs)
    assert worst == pytest.approx(1 / 0.7)
    assert not passed


@pytest.mark.parametrize("pairs", [[], [("a", 0.0, 1.0)], [("a", 1.0, -1.0)]])
def test_no_pair_or_a_bad_power_fails(pairs):
    with pytest.raises(nt.NoiseTotalError):
        nt.check_ratios(pairs)


class _FlatLoop:
    class circuit:
        otas = ("A", "B")
        nodes = ("vg A",)

        @staticmethod
        def index(node):
            return 0

    @staticmethod
    def responses(grid, transconductances):
        # each OTA's response follows its own transconductance, 1 mS giving 2 and 0.5j
        assert transconductances.shape == (len(grid), 2)
        return np.array([[[2.0 * g[0] / 1e-3, 0.5j * g[1] / 1e-3]] for g in transconductances])


def test_the_model_band_power_by_hand():
    freqs = np.array([1.0, 1e6, 1e10])
    sweep = (np.array([1e5, 1e10]), np.full(2, 1e-3 + 0j))
    runs = {"A": nt.OtaRun("a", freqs, np.full(3, 1e-16), 1e-3, 1.0, 1e-12, 1e-4, sweep),
            "B": nt.OtaRun("b", freqs, np.full(3, 4e-16), 1e-3, 1.0, 1e-12, 1e-4, sweep)}
    # flat: (4 x 1e-16 + 0.25 x 4e-16) over 1 MHz to 2 MHz
    assert nt.model_band_power(_FlatLoop, "vg A", runs, 1e6, 2e6) == pytest.approx(5e-16 * 1e6, rel=1e-9)


def test_the_network_log_is_read_strictly():
    labels = {"vg A": "n0", "out A": "n1"}


    good = "tag n0\nonoise_total = 2e-6\n"
    assert nt.spice_band_powers(good, labels, ("A",)) == {"n0": pytest.approx(4e-12)}
    for bad in ("", "tag n0\nsomething else\n", "tag n0\nonoise_total = x\n", "tag n0\nonoise_total = 0\n", good + good):
        with pytest.raises(nt.NoiseTotalError):
            nt.spice_band_powers(bad, labels, ("A",))


def test_the_model_band_power_follows_each_transconductance():
    freqs = np.array([1.0, 1e6, 1e10])
    runs = {"A": nt.OtaRun("a", freqs, np.full(3, 1e-16), 1e-3, 1.0, 1e-12, 1e-4,
                           (np.array([1e5, 1e10]), np.full(2, 2e-3 + 0j))),
            "B": nt.OtaRun("b", freqs, np.full(3, 4e-16), 1e-3, 1.0, 1e-12, 1e-4,
                           (np.array([1e5, 1e10]), np.full(2, 1e-3 + 0j)))}
    # A at 2 mS doubles its response: (16 x 1e-16 + 0.25 x 4e-16) over 1 MHz to 2 MHz
    assert nt.model_band_power(_FlatLoop, "vg A", runs, 1e6, 2e6) == pytest.approx(17e-16 * 1e6, rel=1e-9)
