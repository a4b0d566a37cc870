"""In-band noise of the noise bench's output record, referred to the input.

The record starts from the zero state that reset leaves, so besides noise it
holds a constant (offsets at VCM) and the free response of the filter's own
modes (the build-up of the noise, and any offset or charge step at the release
of reset). We fit a constant and the ideal model's modes by least squares and
remove them, then take the power below the band edge as the mean of three
Slepian-tapered spectra (NW = 2). The fit also takes out a little true noise,
so the power is scaled back by the factor that a white record would need.
"""

import math

import numpy as np
from scipy.signal import windows

TIME_BANDWIDTH = 2.0
TAPERS = 3

# the band must hold this many bins of the record
MIN_BINS = 8

# columns of the mode basis that are this small against the largest are dropped as repeats
RANK_TOLERANCE = 1e-9


class NoiseError(ValueError):
    pass


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise NoiseError(f"{what} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{what} = {value!r} is not a positive finite number")
    return float(value)


def _record(samples):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("the output samples are not numbers") from None
    if record.ndim != 1:
        raise NoiseError(f"the output samples must be one sequence, not an array of shape {record.shape}")
    bad = np.flatnonzero(~np.isfinite(record))
    if len(bad):
        raise NoiseError(f"output sample {bad[0]} is {record[bad[0]]}, not finite")
    return record


def mode_basis(count, poles):
    """Orthonormal columns spanning a constant and the real and imaginary parts of p**n of every pole."""
    n = np.arange(count)
    columns = [np.ones(count)]
    for index, pole in enumerate(poles):
        try:
            pole = complex(pole)
        except (TypeError, ValueError):
            raise NoiseError(f"pole {index} = {pole!r} is not a number") from None
        if not (math.isfinite(pole.real) and math.isfinite(pole.imag)):
            raise NoiseError(f"pole {index} = {pole} is not finite")
        if abs(pole) >= 1:
            raise NoiseError(f"pole {index} = {pole} is not inside the unit circle")
        power = pole ** n
        columns.append(power.real)
        if pole.imag != 0:
            columns.append(power.imag)
    basis, singular, _ = np.linalg.svd(np.array(columns).T, full_matrices=False)
    return basis[:, singular > RANK_TOLERANCE * singular[0]]


def _bin_weights(count, fs, band_edge):
    """Width in Hz of every rfft bin's share of -band_edge to +band_edge."""
    width = fs / count
    centres = np.arange(count // 2 + 1) * width
    low = np.maximum(centres - width / 2, 0.0)
    high = np.minimum(centres + width / 2, band_edge)
    weights = 2 * np.clip(high - low, 0.0, None)
    weights[0] = min(width, 2 * band_edge)
    return weights


def in_band_power(samples, fs, band_edge, poles):
    """Noise power at the output (V^2) from DC to band_edge, with the constant and the modes removed.

    poles: the ideal model's poles, whose modes are fitted and removed with the
    mean; an empty sequence removes the mean only.
    """
    record = _record(samples)
    fs = _positive("fs", fs)
    band_edge = _positive("band edge", band_edge)
    if band_edge >= fs / 2:
        raise NoiseError(f"band edge {band_edge} Hz is not below fs/2 = {fs / 2} Hz")
    needed = math.ceil(MIN_BINS * fs / band_edge)
    if len(record) < needed:
        raise NoiseError(f"the record has {len(record)} samples; {band_edge} Hz at fs = {fs} Hz needs "
                         f"at least {needed} for {MIN_BINS} bins in band")

    return float(band_power(record[None, :], fs, band_edge, mode_basis(len(record), poles),
                            slepian_tapers(len(record)))[0])


def slepian_tapers(count):
    return windows.dpss(count, TIME_BANDWIDTH, TAPERS)


def band_power(records, fs, band_edge, basis, tapers):
    """In-band power of every row of records after the fit on basis, averaged over the unit-energy tapers.

    The arguments are taken as checked; in_band_power is the checked entry.
    """
    count = records.shape[1]
    residual = records - (records @ basis) @ basis.T
    weights = _bin_weights(count, fs, band_edge)
    power = np.zeros(len(records))
    for taper in tapers:
        taper = taper / math.sqrt(taper @ taper)
        power += np.abs(np.fft.rfft(taper * residual, axis=1)) ** 2 @ weights / fs
    return power / len(tapers) * fit_factor(count, fs, band_edge, basis, tapers)


def fit_factor(count, fs, band_edge, basis, tapers):
    """The factor that restores the in-band power of white noise after the fit on basis.

    White noise of unit variance reads 2 band_edge / fs before the fit and
    that, less its share along the basis, after it.
    """
    weights = _bin_weights(count, fs, band_edge)
    removed = 0.0
    for taper in tapers:
        taper = taper / math.sqrt(taper @ taper)
        fitted = np.fft.rfft(taper[:, None] * basis, axis=0)
        removed += weights @ (np.abs(fitted) ** 2).sum(axis=1) / fs
    white = 2 * band_edge / fs
    return white / (white - removed / len(tapers))


def input_noise(samples, fs, band_edge, passband_gain, poles):
    """Input-referred rms noise (V) from DC to band_edge of an output record, one sample per period.

    passband_gain is the ideal model's |H| in the passband (its DC gain), by
    which the output noise is referred to the input.
    """
    gain = _positive("passband gain", passband_gain)
    return math.sqrt(in_band_power(samples, fs, band_edge, poles)) / gain

