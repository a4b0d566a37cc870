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


# ports

def test_ports_follow_the_generator_by_name():
    nets = nt.ota_ports(nt.OTA_NETS)
    assert len(nets) == len(ota_folded.OTA_PORTS)
    assert nets[ota_folded.OTA_PORTS.index("VBN")] == "IBIAS"


def test_a_port_that_nothing_names_fails(monkeypatch):
    monkeypatch.setattr(ota_folded, "OTA_PORTS", ota_folded.OTA_PORTS + ("VBX",))
    with pytest.raises(nt.NoiseTotalError, match="VBX"):
        nt.ota_ports(nt.OTA_NETS)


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
    _spectrum(tmp_path / nt.SPECTRUM_FILE, _full_rows(5e-9, 3e-12))
    text = "gm_eff_s = 1e-3\ngm_roll_s = 9e-4\ncin_f = 2e-12\nsupply_a = 1e-4\n"
    run = nt.read_run("ota", text, tmp_path)
    below = run.freqs < nt.ota_noise.FS_HZ / 2
    assert below.any() and (~below).any()
    assert np.sqrt(run.density[below]) == pytest.approx(5e-9)
    # 3 pA/rtHz out of 1 mS is 3 nV/rtHz at the input
    assert np.sqrt(run.density[~below]) == pytest.approx(3e-9)
    assert run.gm_roll == pytest.approx(0.9)


@pytest.mark.parametrize("text, message", [
    ("gm_roll_s = 1e-3\ncin_f = 2e-12\nsupply_a = 1e-4\n", "gm_eff_s"),
    ("gm_eff_s = -1e-3\ngm_roll_s = 1e-3\ncin_f = 2e-12\nsupply_a = 1e-4\n", "not positive"),
    ("gm_eff_s = 1e-3\ngm_roll_s = 1e-3\ncin_f = nan\nsupply_a = 1e-4\n", "cin_f"),
])
def test_a_bad_figure_fails(tmp_path, text, message):
    _spectrum(tmp_path / nt.SPECTRUM_FILE, _full_rows())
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
    def responses(grid):
        return np.tile(np.array([[[2.0, 0.5j]]]), (len(grid), 1, 1))


def test_the_model_band_power_by_hand():
    freqs = np.array([1.0, 1e6, 1e10])
    runs = {"A": nt.OtaRun("a", freqs, np.full(3, 1e-16), 1e-3, 1.0, 1e-12, 1e-4),
            "B": nt.OtaRun("b", freqs, np.full(3, 4e-16), 1e-3, 1.0, 1e-12, 1e-4)}
    # flat: (4 x 1e-16 + 0.25 x 4e-16) over 1 MHz to 2 MHz
    assert nt.model_band_power(_FlatLoop, "vg A", runs, 1e6, 2e6) == pytest.approx(5e-16 * 1e6, rel=1e-9)


def test_the_network_log_is_read_strictly():
    labels = {"vg A": "n0", "out A": "n1"}


    good = "tag n0\nonoise_total = 2e-6\n"
    assert nt.spice_band_powers(good, labels, ("A",)) == {"n0": pytest.approx(4e-12)}
    for bad in ("", "tag n0\nsomething else\n", "tag n0\nonoise_total = x\n", good + good):
        with pytest.raises(nt.NoiseTotalError):
            nt.spice_band_powers(bad, labels, ("A",))
