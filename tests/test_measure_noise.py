"""The noise bench's in-band noise estimator, on known noise through the ideal model."""

import math
import re

import numpy as np
import pytest

from misolt.measure import noise
from misolt.measure import noise_study as study
from misolt.measure.noise import NoiseError

FS = study.FS_HZ
EDGE = study.BAND_EDGE_HZ


@pytest.fixture(scope="module")
def reference():
    return study.reference()


def tone(frequency, amplitude=0.1, count=1024, offset=0.7):
    return offset + amplitude * np.sin(2 * np.pi * frequency / FS * np.arange(count) + 0.3)


# the simulator of the study against the model

def test_simulated_input_noise_matches_the_model(reference):
    model, _, _ = reference
    record = study.records(model, "input", [7], periods=300)[0]
    vin = np.random.default_rng(7).standard_normal(300)
    assert np.abs(record - model.output(vin)).max() < 1e-12


def test_simulated_charge_impulse_matches_the_injection_response(reference):
    model, _, _ = reference
    count = 8192
    freqs = np.array([0.0, 4e3, 19e3, 61e3])
    out = model.nodes.index(model.network.output)
    for k, name in enumerate(model.nodes):
        charges = np.zeros((1, count, len(model.nodes)))
        charges[0, 0, k] = 1.0
        response = study.simulate(model, np.zeros((1, count)), charges)[0]
        transform = response @ np.exp(-2j * np.pi * np.outer(np.arange(count), freqs) / FS)
        expected = model.network.output_gain * model.injection_response(freqs, name)[out]
        assert np.abs(transform - expected).max() < 1e-9 * np.abs(expected).max()


# known noise over 200 seeds

@pytest.mark.parametrize("source", study.SOURCES)
def test_bias_and_spread_over_200_seeds(source):
    ratio = study.estimates(source)
    assert len(ratio) == 200
    # -1.1 % for both sources at the last study; the mean of 200 draws alone scatters by about 0.9 %
    assert abs(ratio.mean() - 1) < 0.03
    # 11.2 % (input) and 12.3 % (charge) at the last study; 14.3 % would put 56 uV + 3 sigma at 80 uV
    assert 0.09 < ratio.std() < 0.13


@pytest.mark.parametrize("source", study.SOURCES)
def test_long_record_reads_the_analytic_value(source):
    ratio = study.estimates(source, seeds=[study.LONG_SEED], periods=study.LONG_RECORD)[0]
    # the 1024-period spread scaled to 2^16 periods is about 1.5 %, so this is over three sigma
    assert abs(ratio - 1) < 0.05


def test_build_up_leaves_the_chosen_handling_and_biases_the_mean_only_one(reference):
    model, gain, poles = reference
    zero = study.impulse_columns(model, "input", stationary=False)
    stationary = study.impulse_columns(model, "input", stationary=True)
    for fit, low, high in ((True, -0.0005, 0.0005), (False, -0.012, -0.005)):
        used = poles if fit else ()
        ratio = (study.expected_power(*zero, 0, "slepian", used)
                 / study.expected_power(*stationary, 0, "slepian", used))
        assert low < ratio - 1 < high


# hand checks

@pytest.mark.parametrize("frequency", [5e3, 5.37e3, 15.5e3])
def test_tone_inside_the_band_reads_its_rms(reference, frequency):
    _, _, poles = reference
    reading = noise.input_noise(tone(frequency), FS, EDGE, 0.5, poles)
    # the fit's white-noise factor (1.054 in power) lifts a tone by up to 2.7 %
    assert reading == pytest.approx(0.1 / math.sqrt(2) / 0.5, rel=0.03)


@pytest.mark.parametrize("frequency", [60e3, 100e3, 300e3])
def test_tone_outside_the_band_reads_near_zero(reference, frequency):
    _, _, poles = reference
    reading = noise.input_noise(tone(frequency), FS, EDGE, 1.0, poles)
    assert reading < 0.03 * 0.1 / math.sqrt(2)


def test_offset_and_mode_transient_do_not_count(reference):
    model, gain, poles = reference
    record = study.records(model, "charge", [3])[0]
    step = study.offset_records(model)[2]
    clean = noise.input_noise(record, FS, EDGE, gain, poles)
    assert noise.input_noise(record + 0.9, FS, EDGE, gain, poles) == pytest.approx(clean, rel=1e-9)
    assert noise.input_noise(record + 1e-3 * step, FS, EDGE, gain, poles) == pytest.approx(clean, rel=1e-6)


def test_gain_refers_to_the_input(reference):
    _, _, poles = reference
    x = tone(5e3)
    assert noise.input_noise(x, FS, EDGE, 0.25, poles) == pytest.approx(
        2 * noise.input_noise(x, FS, EDGE, 0.5, poles), rel=1e-12)


def test_pole_order_does_not_matter(reference):
    model, gain, poles = reference
    record = study.records(model, "input", [11])[0]
    forward = noise.input_noise(record, FS, EDGE, gain, poles)
    backward = noise.input_noise(record, FS, EDGE, gain, poles[::-1])
    conjugates = noise.input_noise(record, FS, EDGE, gain, np.conj(poles))
    assert backward == pytest.approx(forward, rel=1e-9)
    assert conjugates == pytest.approx(forward, rel=1e-9)


# limits

def test_record_length_limit():
    needed = math.ceil(noise.MIN_BINS * FS / EDGE)
    assert needed == 410
    noise.input_noise(tone(5e3, count=needed), FS, EDGE, 1.0, ())
    with pytest.raises(NoiseError, match=re.escape("the record has 409 samples")):
        noise.input_noise(tone(5e3, count=needed - 1), FS, EDGE, 1.0, ())


def test_band_edge_limit():
    below = math.nextafter(FS / 2, 0)
    noise.input_noise(tone(5e3), FS, below, 1.0, ())
    with pytest.raises(NoiseError, match="band edge 512000.0 Hz is not below fs/2"):
        noise.input_noise(tone(5e3), FS, FS / 2, 1.0, ())


def test_gain_limit():
    assert noise.input_noise(tone(5e3), FS, EDGE, 1e-300, ()) > 0
    with pytest.raises(NoiseError, match="passband gain = 0.0 is not a positive"):
        noise.input_noise(tone(5e3), FS, EDGE, 0.0, ())


def test_pole_limit():
    noise.input_noise(tone(5e3), FS, EDGE, 1.0, [1 - 1e-9])
    with pytest.raises(NoiseError, match=re.escape("pole 1 = (-0.6+0.8j) is not inside the unit circle")):
        noise.input_noise(tone(5e3), FS, EDGE, 1.0, [0.5, -0.6 + 0.8j])


# bad inputs

@pytest.mark.parametrize("first, second", [(3, 7), (7, 3)])
def test_first_non_finite_sample_is_named(first, second):
    record = tone(5e3)
    record[first] = math.nan
    record[second] = math.inf
    with pytest.raises(NoiseError, match=f"output sample {min(first, second)} is "):
        noise.input_noise(record, FS, EDGE, 1.0, ())


@pytest.mark.parametrize("arguments, message", [
    ((np.ones((2, 1024)), FS, EDGE, 1.0, ()), "must be one sequence, not an array of shape (2, 1024)"),
    ((["a"] * 1024, FS, EDGE, 1.0, ()), "the output samples are not numbers"),
    (([], FS, EDGE, 1.0, ()), "the record has 0 samples"),
    ((tone(5e3), 0.0, EDGE, 1.0, ()), "fs = 0.0 is not a positive"),
    ((tone(5e3), True, EDGE, 1.0, ()), "fs = True is not a number"),
    ((tone(5e3), math.inf, EDGE, 1.0, ()), "fs = inf is not a positive"),
    ((tone(5e3), FS, -EDGE, 1.0, ()), "band edge = -20000.0 is not a positive"),
    ((tone(5e3), FS, 0.0, 1.0, ()), "band edge = 0.0 is not a positive"),
    ((tone(5e3), FS, 600e3, 1.0, ()), "band edge 600000.0 Hz is not below fs/2"),
    ((tone(5e3), FS, EDGE, -0.5, ()), "passband gain = -0.5 is not a positive"),
    ((tone(5e3), FS, EDGE, math.nan, ()), "passband gain = nan is not a positive"),
    ((tone(5e3), FS, EDGE, None, ()), "passband gain = None is not a number"),
    ((tone(5e3), FS, EDGE, 1.0, ["x"]), "pole 0 = 'x' is not a number"),
    ((tone(5e3), FS, EDGE, 1.0, [complex(math.nan, 0)]), "pole 0 = (nan+0j) is not finite"),
], ids=["2d", "strings", "empty", "fs-zero", "fs-bool", "fs-inf", "edge-negative", "edge-zero", "edge-high",
        "gain-negative", "gain-nan", "gain-none", "pole-text", "pole-nan"])
def test_bad_input_is_named(arguments, message):
    with pytest.raises(NoiseError, match=re.escape(message)):
        noise.input_noise(*arguments)


def test_slowest_pole_of_the_reference(reference):
    _, _, poles = reference
    assert abs(poles).max() == pytest.approx(0.98995, abs=1e-5)
