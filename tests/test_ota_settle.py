import math

import numpy as np
import pytest

from misolt.blocks import ota_folded
from misolt.measure import ota as ota_bench
from misolt.measure import ota_settle as settle


def _wave(tau_fall=10e-9, tau_rise=10e-9, step=-settle.OUT_STEP_V, base=1.65, dt=0.5e-9):
    """An output that steps by step at the first edge and back at the second, each a single pole."""
    time = np.arange(0.0, settle.STOP_S + dt / 2, dt)
    (first, _), (second, _) = settle.edges()
    v = np.full_like(time, base)
    after = time >= first
    v[after] += step * (1 - np.exp(-(time[after] - first) / tau_fall))
    back = time >= second
    held = v[back][0] - base if back.any() else 0.0
    v[back] = base + held * np.exp(-(time[back] - second) / tau_rise)
    return time, v


def _write(path, x, y):
    path.write_text("\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(x, y)) + "\n")
    return path


def _closed(path, f3=10e6, dc_db=1.0):
    freq = np.geomspace(1e3, 1e9, 241)
    gain = dc_db + 20 * np.log10(1 / np.abs(1 + 1j * freq / f3))
    return _write(path, freq, gain)


def _run_folder(folder, tau=10e-9, tau_rise=None, f3=None):
    for case in settle.CASES:
        time, v = _wave(tau, tau_rise or tau)
        _write(folder / settle.WAVE_FILES[case], time, v)
        _closed(folder / settle.CLOSED_FILES[case], f3 or 1 / (2 * math.pi * tau))
    return "vstep_heavy_v = 0.07\nvstep_light_v = 0.08\n"


# residuals by hand

def test_the_window_and_limit_are_the_study_s():
    # by hand: 45 % of the 2 us period less the non-overlap, the early lead and the edges
    assert settle.WINDOW_S == pytest.approx(407.45e-9, abs=0.01e-9)
    assert settle.RESIDUAL_LIMIT == 3.98e-3


def test_the_residual_of_a_single_pole_is_its_exponential():
    tau = settle.WINDOW_S / math.log(1 / settle.RESIDUAL_LIMIT)
    time, v = _wave(tau, tau)
    found = settle.residuals(time, v)
    assert [round(step, 3) for step, _ in found] == [-0.09, 0.09]
    for _, residual in found:
        assert residual == pytest.approx(settle.RESIDUAL_LIMIT, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_rise_and_fall_are_named_by_the_output_s_sense(tmp_path, sign):
    text = _run_folder(tmp_path)
    # the output's first edge slower than its second, whichever way it goes
    time, v = _wave(60e-9, 10e-9, step=sign * settle.OUT_STEP_V)
    _write(tmp_path / settle.WAVE_FILES["heavy"], time, v)
    result = settle.figures(text, tmp_path)
    slow = math.exp(-settle.WINDOW_S / 60e-9)
    first, second = ("rise", "fall") if sign > 0 else ("fall", "rise")
    assert result[f"settle_heavy_{first}"] == pytest.approx(slow, rel=1e-2)
    assert result[f"settle_heavy_{second}"] < slow / 100


@pytest.mark.parametrize("factor, passed", [(0.99, True), (1.01, False)])
def test_a_residual_just_past_the_limit_fails_the_row(tmp_path, factor, passed):
    # a time constant that leaves the limit times factor at the window's end
    tau = settle.WINDOW_S / math.log(1 / (settle.RESIDUAL_LIMIT * factor))
    result = settle.figures(_run_folder(tmp_path, tau), tmp_path)
    assert (result["settle_residual"] <= settle.RESIDUAL_LIMIT) is passed


@pytest.mark.parametrize("taus", [(10e-9, 60e-9), (60e-9, 10e-9)])
def test_the_worst_edge_is_taken_in_either_order(tmp_path, taus):
    text = _run_folder(tmp_path, taus[0], taus[1])
    result = settle.figures(text, tmp_path)
    slow = math.exp(-settle.WINDOW_S / 60e-9)
    assert result["settle_residual"] == pytest.approx(slow, rel=1e-2)
    assert result["settle_e3_slow_ns"] == pytest.approx(180.0, rel=1e-2)
    # the hand figure takes the faster edge, three time constants
    assert result["settle_e3_fast_ns"] == pytest.approx(30.0, rel=1e-2)


def test_the_hand_figure_is_three_time_constants_of_f3(tmp_path):
    result = settle.figures(_run_folder(tmp_path, 10e-9), tmp_path)
    assert result["f3_heavy_mhz"] == pytest.approx(1e3 / (2 * math.pi * 10), rel=1e-2)
    assert result["settle_hand_ratio"] == pytest.approx(1.0, rel=2e-2)


@pytest.mark.parametrize("scale, inside", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_a_factor_of_2_in_the_time_constant_leaves_the_hand_bounds(tmp_path, scale, inside):
    tau = 10e-9
    result = settle.figures(_run_folder(tmp_path, tau * scale, f3=1 / (2 * math.pi * tau)), tmp_path)
    assert (0.5 <= result["settle_hand_ratio"] <= 2.0) is inside


def test_f3_by_hand():
    freq = np.geomspace(1e3, 1e9, 241)
    gain = 20 * np.log10(1 / np.abs(1 + 1j * freq / 5e6))
    # the -3 dB point of a single pole lies 0.2 % above its pole
    assert settle.f3_hz(freq, gain) == pytest.approx(5e6 * math.sqrt(10 ** 0.3 - 1), rel=5e-3)


# inputs that must fail

def test_a_missing_wave_fails(tmp_path):
    text = _run_folder(tmp_path)
    (tmp_path / settle.WAVE_FILES["light"]).unlink()
    with pytest.raises(settle.SettleError, match="settle_light.txt is missing"):
        settle.figures(text, tmp_path)


@pytest.mark.parametrize("line, named", [("1e-9 nan", "two finite numbers"), ("1e-9 abc", "not two numbers"),
                                         ("1e-9 1 2", "two finite numbers")])
def test_a_garbled_wave_fails(tmp_path, line, named):
    text = _run_folder(tmp_path)
    path = tmp_path / settle.WAVE_FILES["heavy"]
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(settle.SettleError, match=named):
        settle.figures(text, tmp_path)


def test_a_short_run_fails(tmp_path):
    text = _run_folder(tmp_path)
    time, v = _wave()
    keep = time < settle.STOP_S / 2
    _write(tmp_path / settle.WAVE_FILES["heavy"], time[keep], v[keep])
    with pytest.raises(settle.SettleError, match="not over"):
        settle.figures(text, tmp_path)


def test_an_output_that_does_not_step_fails(tmp_path):
    text = _run_folder(tmp_path)
    time, v = _wave(step=-settle.OUT_STEP_V / 4)
    _write(tmp_path / settle.WAVE_FILES["heavy"], time, v)
    with pytest.raises(settle.SettleError, match="not about 90 mV"):
        settle.figures(text, tmp_path)


def test_a_missing_step_line_fails(tmp_path):
    _run_folder(tmp_path)
    with pytest.raises(settle.SettleError, match="vstep_light_v"):
        settle.figures("vstep_heavy_v = 0.07\n", tmp_path)


def test_a_gain_that_never_falls_fails(tmp_path):
    text = _run_folder(tmp_path)
    freq = np.geomspace(1e3, 1e9, 241)
    _write(tmp_path / settle.CLOSED_FILES["light"], freq, np.zeros_like(freq))
    with pytest.raises(settle.SettleError, match="does not fall 3 dB"):
        settle.figures(text, tmp_path)


# decks

def test_each_filter_ota_has_a_deck_with_its_own_capacitors(tmp_path):
    paths = settle.write_decks(tmp_path)
    assert [p.name for p in paths] == [f"{cell}_settle.sp" for cell in ota_folded.FILTER_OTAS.values()]
    loads = ota_bench.phase_loads()
    for (integrator, cell), path in zip(ota_folded.FILTER_OTAS.items(), paths):
        text = path.read_text()
        light, heavy = ota_bench.light_heavy(loads[integrator])
        assert f"CF OUT VG {heavy[0] * 1e12:.4f}p" in text
        assert f"alter cf = {light[0]:.6e}" in text
        assert f" {cell}\n" in text and " m=" not in text


def test_the_step_moves_the_output_by_the_step():
    feedback, at_vg = 30e-12, 10e-12
    step = settle.input_step((feedback, at_vg, 5e-12))
    # by hand: the output moves by the offset over beta
    assert step * (feedback + at_vg) / feedback == pytest.approx(settle.OUT_STEP_V)


def test_the_committed_decks_are_the_generator_s(tmp_path):
    for path in settle.write_decks(tmp_path):
        committed = settle.Path("benches") / path.name
        assert committed.read_text() == path.read_text()


def test_an_unknown_cell_fails(monkeypatch):
    with pytest.raises(settle.SettleError, match="ota_nosuch"):
        settle.main(["ota_nosuch"])
