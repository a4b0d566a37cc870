"""The behavioural deck's comparison with the z-model: its limits, its reader and short ngspice runs."""

import functools
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from misolt.filter import behavioural, captable, network

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# short runs for CI: 32 kHz, 4 signal periods in 128 clock periods after 16 of settling
SHORT = dict(cycles=4, record=128, settle=16)


@functools.lru_cache(maxsize=None)
def description():
    return network.describe(captable.design())


@functools.lru_cache(maxsize=None)
def model():
    return behavioural.drawn_model(description())


def point(freq, model_db, deck_db, peaks=None):
    peaks = peaks or {name: 0.5 for name in ("V1'", "I2", "V3", "I4", "V5'")}
    return behavioural.Point(freq, model_db, deck_db, 0.0, peaks, dict(peaks))


def stop_freq():
    return model().stopband_loss_db(behavioural.STOPBAND_EDGE_HZ)[0]


def passing_points(offset=0.0, stop_offset=0.0, peak=0.5):
    m = model()
    freqs = [1e3, 5e3, 10e3, 15e3, 20e3, 25e3, 35e3, 40e3, stop_freq()]
    points = []
    for f in freqs:
        model_db = 20 * math.log10(abs(m.output_response([f])[0]))
        extra = stop_offset if f == freqs[-1] else 0.0
        peaks = {name: peak for name in m.nodes}
        points.append(point(f, model_db, model_db + offset + extra, peaks))
    return points


# limits

def test_points_on_the_model_pass():
    verdict = behavioural.judge(passing_points(), model(), stop_freq())
    assert verdict.ok(), verdict.failures


@pytest.mark.parametrize("offset, ok", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_magnitude_limit(offset, ok):
    points = passing_points()
    points[2] = point(points[2].freq, points[2].model_db, points[2].model_db + offset)
    assert behavioural.judge(points, model(), stop_freq()).ok() is ok


@pytest.mark.parametrize("offset, ok", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_stopband_limit(offset, ok):
    # the magnitude limit is widened here so that only the stopband figure is judged
    verdict = behavioural.judge(passing_points(stop_offset=-offset), model(), stop_freq(), magnitude_limit=1.0)
    assert verdict.ok() is ok, verdict.failures
    assert verdict.stopband_diff_db == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("factor, ok", [(0.9999, True), (1.0001, False)])
def test_peak_limit(factor, ok):
    edge = behavioural.PEAK_LIMIT * (1 + behavioural.PEAK_TOLERANCE)
    verdict = behavioural.judge(passing_points(peak=edge * factor), model(), stop_freq())
    assert verdict.ok() is ok


def test_peak_tolerance_is_the_magnitude_limit():
    assert 20 * math.log10(1 + behavioural.PEAK_TOLERANCE) == pytest.approx(behavioural.MAGNITUDE_LIMIT_DB)


def test_worst_pick_in_both_orders():
    a = point(1e3, 0.0, 0.004)
    b = point(2e3, 0.0, -0.008)
    c = point(3e3, 0.0, 0.002)
    assert behavioural.worst([a, b, c], lambda p: p.diff_db) is b
    assert behavioural.worst([c, b, a], lambda p: p.diff_db) is b
    nan = point(4e3, 0.0, math.nan)
    assert behavioural.worst([a, nan], lambda p: p.diff_db) is nan
    assert behavioural.worst([nan, a], lambda p: p.diff_db) is nan


def test_a_non_finite_point_fails():
    points = passing_points()
    points[0] = point(points[0].freq, points[0].model_db, math.nan)
    assert not behavioural.judge(points, model(), stop_freq()).ok()


def test_too_few_frequencies_or_no_stopband_point_raise():
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.judge(passing_points()[:7], model(), stop_freq())
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.judge(passing_points()[:-1] + [point(33e3, -40.0, -40.0)], model(), stop_freq())


def test_deviation_figures():
    points = [point(1e3, -0.1, -0.2), point(20e3, -0.3, -0.1), point(30e3, -42.0, -43.0), point(40e3, -60.0, -60.0)]
    passband, stopband = behavioural.deviations(points, model())
    assert passband == pytest.approx(0.2)
    model_loss = model().stopband_loss_db(behavioural.STOPBAND_EDGE_HZ)[1]
    assert stopband == pytest.approx(behavioural.loss_db(-43.0) - model_loss)


# frequencies and stimuli

def test_coherent_frequencies():
    assert behavioural.coherent(behavioural.FC_HZ) == (20, 1024)
    cycles, record = behavioural.coherent(stop_freq())
    assert record <= behavioural.MAX_RECORD_PERIODS
    assert abs(cycles * behavioural.FS_HZ / record - stop_freq()) < 1.0
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.coherent(behavioural.FS_HZ / 2)


@pytest.mark.parametrize("kwargs", [dict(cycles=0, record=128), dict(cycles=64, record=128),
                                    dict(cycles=4, record=128, settle=-1), dict(cycles=4.0, record=128),
                                    dict(cycles=4, record=128, amplitude=2.0)])
def test_bad_stimuli_raise(kwargs):
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.Stimulus(**kwargs)


def test_study_frequencies_cover_the_edge_the_minimum_and_the_peaks():
    pairs, stop_pair = behavioural.study_frequencies(model())
    freqs = [c * behavioural.FS_HZ / r for c, r in pairs]
    assert len(freqs) >= 8 and min(freqs) >= 1e3 and max(freqs) <= 40e3
    assert behavioural.FC_HZ in freqs
    assert stop_pair in pairs
    m = model()
    peaks = behavioural.peak_frequencies(m, 1e3)
    for name, (f, value) in m.peaks().items():
        if f >= 1e3:
            assert peaks[name] == f
        else:
            # VOUT peaks at DC in the drawn table, and its passband maximum near 13.3 kHz stands within 1e-5 of it
            k = m.nodes.index(name)
            assert abs(m.response([peaks[name]])[k, 0]) == pytest.approx(value, abs=1e-5)
            assert 1e3 < peaks[name] < behavioural.FC_HZ
    # each peak is studied at its nearest coherent frequency, whose grid of records up to 2048 periods leaves
    # 1.1 Hz at I2's peak of the drawn table
    for f in peaks.values():
        assert behavioural.coherent(f) in pairs
        assert min(abs(x - f) for x in freqs) < 1e-4 * f


# the fit, on the z-model's own samples

def test_fit_reads_the_model_from_its_own_samples():
    stimulus = behavioural.Stimulus(25, 1024, settle=8)
    m = model()
    n = np.arange(stimulus.periods + 1)
    u = stimulus.amplitude * np.sin(2 * np.pi * stimulus.freq * n / behavioural.FS_HZ)
    u[:behavioural.RESET_PERIODS] = 0.0
    nodes = m.simulate(u)
    samples = {"VIN": u}
    for k, net in enumerate(("V1", "I2", "V3", "I4", "VOUT")):
        samples[net] = nodes[k]
    extremes = {net: (0.1, -0.1) for net in behavioural.SAMPLED[1:]}
    p = behavioural.evaluate(behavioural.Run(stimulus, samples, extremes), m)
    assert abs(p.diff_db) < 1e-6
    assert abs(p.phase_diff_deg) < 1e-4


# the reader of a run

def write_samples(path, rows, header="time v(vin) v(v1) v(i2) v(v3) v(i4) v(vout)"):
    lines = [header] + [" ".join(str(x) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows(count):
    return [[k * behavioural.PERIOD_S] + [behavioural.VCM_V] * 6 for k in range(count)]


def test_reader_takes_a_good_file(tmp_path):
    write_samples(tmp_path / "s.txt", good_rows(11))
    samples = behavioural.read_samples(tmp_path / "s.txt", 10)
    assert set(samples) == set(behavioural.SAMPLED) and len(samples["VOUT"]) == 11


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(behavioural.BehaviouralError, match="missing"):
        behavioural.read_samples(tmp_path / "none.txt", 10)


def test_reader_fails_on_a_short_file(tmp_path):
    write_samples(tmp_path / "s.txt", good_rows(10))
    with pytest.raises(behavioural.BehaviouralError, match="fewer"):
        behavioural.read_samples(tmp_path / "s.txt", 10)


def test_reader_fails_on_a_garbled_line(tmp_path):
    rows = good_rows(11)
    rows[4][3] = "1.6x"
    write_samples(tmp_path / "s.txt", rows)
    with pytest.raises(behavioural.BehaviouralError, match="not numbers"):
        behavioural.read_samples(tmp_path / "s.txt", 10)


def test_reader_fails_on_a_missing_column(tmp_path):
    rows = [row[:-1] for row in good_rows(11)]
    write_samples(tmp_path / "s.txt", rows)
    with pytest.raises(behavioural.BehaviouralError, match="columns"):
        behavioural.read_samples(tmp_path / "s.txt", 10)


def test_reader_fails_on_other_columns_or_no_header(tmp_path):
    write_samples(tmp_path / "s.txt", good_rows(11), header="time v(vin) v(v1) v(i2) v(v3) v(i4) v(v5)")
    with pytest.raises(behavioural.BehaviouralError, match="columns"):
        behavioural.read_samples(tmp_path / "s.txt", 10)
    (tmp_path / "e.txt").write_text("")
    with pytest.raises(behavioural.BehaviouralError, match="empty"):
        behavioural.read_samples(tmp_path / "e.txt", 10)


def test_reader_fails_on_a_nan_or_a_wrong_step(tmp_path):
    rows = good_rows(11)
    rows[5][6] = "nan"
    write_samples(tmp_path / "s.txt", rows)
    with pytest.raises(behavioural.BehaviouralError, match="finite"):
        behavioural.read_samples(tmp_path / "s.txt", 10)
    rows = good_rows(11)
    for row in rows:
        row[0] *= 0.5
    write_samples(tmp_path / "t.txt", rows)
    with pytest.raises(behavioural.BehaviouralError, match="once per clock period"):
        behavioural.read_samples(tmp_path / "t.txt", 10)


def test_extremes_need_every_line():
    log = "\n".join(f"top_{n.lower()} = 1.9\nbottom_{n.lower()} = 1.4" for n in behavioural.SAMPLED[1:])
    extremes = behavioural.read_extremes(log)
    assert extremes["VOUT"] == pytest.approx((1.9 - behavioural.VCM_V, 1.4 - behavioural.VCM_V))
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.read_extremes(log.replace("bottom_v3 = 1.4", "bottom_v3 = garbage"))
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.read_extremes(log.replace("top_i2 = 1.9", ""))


def test_a_deck_without_its_stimulus_block_raises():
    deck = (ROOT / behavioural.COMMITTED_DECK).read_text()
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.with_stimulus(deck.replace(behavioural.BLOCK_START, "* something else"),
                                  behavioural.Stimulus(**SHORT))


# short ngspice runs

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def short_point(tmp_path, deck, held=True, **kwargs):
    stimulus = behavioural.Stimulus(**dict(SHORT, **kwargs), held=held)
    [(run, seconds)] = behavioural.run_decks([(behavioural.with_stimulus(deck, stimulus), tmp_path / "run", stimulus)])
    return behavioural.evaluate(run, model(), seconds)


def committed_deck():
    return (ROOT / behavioural.COMMITTED_DECK).read_text()


def patched_deck(tmp_path, patch):
    tree = tmp_path / "tree"
    target = tree / behavioural.COMMITTED_DECK
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / behavioural.COMMITTED_DECK, target)
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target.read_text()


@needs_ngspice
def test_held_input_agrees_with_the_model(tmp_path):
    p = short_point(tmp_path, committed_deck())
    assert abs(p.diff_db) <= behavioural.MAGNITUDE_LIMIT_DB
    assert abs(p.phase_diff_deg) < 0.01


@needs_ngspice
def test_hold_on_the_rising_edge_fails(tmp_path):
    patch = FAULTS / "sampling_edge_rising.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    p = short_point(tmp_path, patched_deck(tmp_path, patch))
    assert abs(p.diff_db) > behavioural.MAGNITUDE_LIMIT_DB


@needs_ngspice
@pytest.mark.xfail(strict=True, reason="C6 reads VIN at the end of phi1 and C7 at the end of phi2, half a period "
                   "apart, so a plain sine sees |1 + z^-1/2| where the model has |1 + z^-1| (+0.03 dB at 32 kHz)")
def test_plain_sine_agrees_with_the_model(tmp_path):
    p = short_point(tmp_path, committed_deck(), held=False)
    assert abs(p.diff_db) <= behavioural.MAGNITUDE_LIMIT_DB


@needs_ngspice
@pytest.mark.xfail(strict=True, reason="C7 charges V1' in phi1, so V1' and VOUT swing about 5 % past their sampled "
                   "peak between the samples")
def test_excursion_between_samples_stays_within_the_peak(tmp_path):
    # near V1''s peak, 21.66 kHz
    p = short_point(tmp_path, committed_deck(), cycles=11, record=520, settle=64)
    assert max(p.waveform_peaks.values()) <= behavioural.PEAK_LIMIT * (1 + behavioural.PEAK_TOLERANCE)


@needs_ngspice
def test_missing_samples_fail(tmp_path):
    stimulus = behavioural.Stimulus(**SHORT)
    deck = behavioural.with_stimulus(committed_deck(), stimulus)
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("wrdata"))
    with pytest.raises(behavioural.BehaviouralError, match="missing"):
        behavioural.run_decks([(deck, tmp_path / "run", stimulus)])


@needs_ngspice
def test_garbled_deck_fails(tmp_path):
    stimulus = behavioural.Stimulus(**SHORT)
    deck = behavioural.with_stimulus(committed_deck(), stimulus).replace("linearize", "linearise")
    with pytest.raises(behavioural.BehaviouralError):
        behavioural.run_decks([(deck, tmp_path / "run", stimulus)])
