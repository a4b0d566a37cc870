"""Known noise through bitas_lowpass's ideal model, and how the noise estimator reads it.

`python -m misolt.measure.noise_study` prints the comparison of record
handlings and the chosen estimator's bias and spread over 200 seeds.
"""

import argparse
import functools
import math
import sys

import numpy as np
from scipy.integrate import simpson
from scipy.signal import windows

from misolt.filter import scaling, zmodel
from misolt.filter.prototype import CC052548
from misolt.measure import noise

FS_HZ = 1.024e6
BAND_EDGE_HZ = 20e3
RECORD = 1024
SEEDS = 200
LONG_RECORD = 2 ** 16
LONG_SEED = 1000
SOURCES = ("input", "charge")

# a stationary record is built from this many periods of history before it starts
HISTORY = 2000


@functools.cache
def reference():
    """The ideal model of the network scaled to 1 V/V at every integrator output, its DC gain and poles."""
    network, _ = scaling.equal_peaks(zmodel.design(CC052548, BAND_EDGE_HZ, FS_HZ).network, FS_HZ, 1.0)
    model = zmodel.ZModel(network, FS_HZ)
    return model, abs(model.dc_gain()), model.poles()


def charge_variances(model):
    """Charge variance per period at each virtual ground, in proportion to its switched capacitance (2kT C)."""
    return np.array([model.network.vg_weights(name)[0] for name in model.nodes])


def simulate(model, vin, charges):
    """VOUT for rows of input sequences and of charges into every integrator, from the zero state.

    vin has shape (runs, periods) and charges (runs, periods, integrators); one
    run is one row of the result.
    """
    minv = np.linalg.inv(model.m)
    step = minv @ model.n_matrix
    now_in, before_in = minv @ model.p, minv @ model.q
    out = model.nodes.index(model.network.output)
    runs, periods = vin.shape
    state = np.zeros((runs, len(model.nodes)))
    previous = np.zeros(runs)
    result = np.empty((runs, periods))
    for t in range(periods):
        state = (state @ step.T + np.outer(previous, before_in) + np.outer(vin[:, t], now_in)
                 + charges[:, t] @ minv.T)
        previous = vin[:, t]
        result[:, t] = state[:, out]
    return model.network.output_gain * result


def records(model, source, seeds, periods=RECORD):
    """One record per seed (numpy Generator, seed k for run k) of white noise at the input or at every
    virtual ground, each of unit variance at the input or of charge_variances."""
    integrators = len(model.nodes)
    vin = np.zeros((len(seeds), periods))
    charges = np.zeros((len(seeds), periods, integrators))
    for row, seed in enumerate(seeds):
        generator = np.random.default_rng(seed)
        if source == "input":
            vin[row] = generator.standard_normal(periods)
        elif source == "charge":
            charges[row] = generator.standard_normal((periods, integrators)) * np.sqrt(charge_variances(model))
        else:
            raise ValueError(f"source {source!r} is not one of {SOURCES}")
    return simulate(model, vin, charges)


def output_density(model, source, freqs):
    """One-sided output noise density (V^2/Hz) of the source at freqs."""
    if source == "input":
        return 2 / model.fs * np.abs(model.output_response(freqs)) ** 2
    gain = model.network.output_gain
    out = model.nodes.index(model.network.output)
    density = np.zeros(len(freqs))
    for name, variance in zip(model.nodes, charge_variances(model)):
        density += 2 / model.fs * variance * np.abs(gain * model.injection_response(freqs, name)[out]) ** 2
    return density


def true_noise(model, source, band_edge=BAND_EDGE_HZ, points=4001):
    """Input-referred rms noise from DC to band_edge, from the source and the model's |H|^2."""
    freqs = np.linspace(0.0, band_edge, points)
    return math.sqrt(simpson(output_density(model, source, freqs), x=freqs)) / abs(model.dc_gain())


def estimates(source, seeds=range(SEEDS), periods=RECORD):
    """The estimator's figure on the reference model over the seeds, divided by the true figure."""
    model, gain, poles = reference()
    truth = true_noise(model, source)
    return np.array([noise.input_noise(x, FS_HZ, BAND_EDGE_HZ, gain, poles) / truth
                     for x in records(model, source, seeds, periods)])


# handlings of the record compared by the study

def handling_power(rows, prefix, taper, poles):
    """Output in-band power of every row after dropping prefix periods, with the mean (and the modes
    of poles) removed, through Slepian tapers or one Hann window."""
    rows = np.atleast_2d(rows)[:, prefix:]
    count = rows.shape[1]
    tapers = noise.slepian_tapers(count) if taper == "slepian" else windows.hann(count, sym=False)[None, :]
    return noise.band_power(rows, FS_HZ, BAND_EDGE_HZ, noise.mode_basis(count, poles), tapers)


def impulse_columns(model, source, stationary):
    """Columns whose powers sum to the expected power of a record of source noise.

    From the zero state a record is the sum of impulse responses that start
    inside it; a stationary record also has the responses that started in the
    HISTORY periods before it.
    """
    start = -HISTORY if stationary else 0
    columns, scales = [], []
    if source == "input":
        kinds = [(None, 1.0)]
    else:
        kinds = list(zip(range(len(model.nodes)), charge_variances(model)))
    length = RECORD - start
    for node, variance in kinds:
        vin = np.zeros((1, length))
        charges = np.zeros((1, length, len(model.nodes)))
        if node is None:
            vin[0, 0] = 1.0
        else:
            charges[0, 0, node] = 1.0
        response = simulate(model, vin, charges)[0]
        for begin in range(start, RECORD):
            column = np.zeros(RECORD)
            first = max(begin, 0)
            column[first:] = response[first - begin:RECORD - begin]
            columns.append(column)
            scales.append(variance)
    return np.array(columns), np.array(scales)


def expected_power(columns, scales, prefix, taper, poles):
    return float(scales @ handling_power(columns, prefix, taper, poles))


def offset_records(model):
    """VOUT after a 1 V step at each virtual ground when reset is released, one row per integrator."""
    rows = []
    for k, name in enumerate(model.nodes):
        switched, held = model.network.vg_weights(name)
        charges = np.zeros((1, RECORD, len(model.nodes)))
        charges[0, :, k] = switched
        charges[0, 0, k] += held
        rows.append(simulate(model, np.zeros((1, RECORD)), charges)[0])
    return np.array(rows)


HANDLINGS = (
    ("Hann, mean removed", 0, "hann", False),
    ("Hann, mean removed, 64 periods dropped", 64, "hann", False),
    ("Slepian, mean removed", 0, "slepian", False),
    ("Slepian, mean removed, 64 periods dropped", 64, "slepian", False),
    ("Slepian, mean and modes removed (chosen)", 0, "slepian", True),
    ("Hann, mean and modes removed", 0, "hann", True),
)


def compare(out=sys.stdout):
    model, gain, poles = reference()
    slow = zmodel.ZModel(model.network, FS_HZ, gain=10 ** (70 / 20))
    offsets = {"ideal": offset_records(model), "70 dB": offset_records(slow)}
    truth = {source: true_noise(model, source) for source in SOURCES}
    runs = {source: records(model, source, range(SEEDS)) for source in SOURCES}
    columns = {(source, stationary): impulse_columns(model, source, stationary)
               for source in SOURCES for stationary in (False, True)}
    print("handling | source | build-up bias of the power, % | edge and fit bias of the power, % | "
          f"rms bias over {SEEDS} seeds, % | rms spread, % | uV in per mV offset step, ideal and 70 dB OTAs",
          file=out)
    for label, prefix, taper, fit in HANDLINGS:
        used = poles if fit else ()
        for source in SOURCES:
            power = (truth[source] * gain) ** 2
            zero = expected_power(*columns[source, False], prefix, taper, used) / power
            stationary = expected_power(*columns[source, True], prefix, taper, used) / power
            ratio = np.sqrt(handling_power(runs[source], prefix, taper, used)) / gain / truth[source]
            steps = [1e3 * np.sqrt(handling_power(rows, prefix, taper, used).max()) / gain
                     for rows in offsets.values()]
            print(f"{label} | {source} | {100 * (zero / stationary - 1):+.2f} | {100 * (stationary - 1):+.2f} | "
                  f"{100 * (ratio.mean() - 1):+.2f} | {100 * ratio.std():.2f} | "
                  f"{steps[0]:.3f}, {steps[1]:.3f}", file=out)


def summary(out=sys.stdout):
    model, gain, poles = reference()
    for source in SOURCES:
        ratio = estimates(source)
        long = estimates(source, seeds=[LONG_SEED], periods=LONG_RECORD)[0]
        print(f"{source}: true {true_noise(model, source):.6f} V rms per unit source, "
              f"{SEEDS} seeds of {RECORD} periods: bias {100 * (ratio.mean() - 1):+.2f} %, "
              f"spread {100 * ratio.std():.2f} %, least {ratio.min():.3f}, greatest {ratio.max():.3f}; "
              f"{LONG_RECORD} periods, seed {LONG_SEED}: {100 * (long - 1):+.2f} %", file=out)


def hand_checks(out=sys.stdout):
    model, gain, poles = reference()
    factor = noise.fit_factor(RECORD, FS_HZ, BAND_EDGE_HZ, noise.mode_basis(RECORD, poles),
                              noise.slepian_tapers(RECORD))
    density = output_density(model, "charge", [0.0, BAND_EDGE_HZ])
    print(f"white-noise factor of the fit, {RECORD} periods: {factor:.4f}; charge source's output density "
          f"at {BAND_EDGE_HZ:g} Hz against DC: {density[1] / density[0]:.2f}", file=out)
    n = np.arange(RECORD)
    for frequency in (5e3, 60e3):
        record = 0.7 + 0.1 * np.sin(2 * np.pi * frequency / FS_HZ * n + 0.3)
        readings = [noise.input_noise(record, FS_HZ, BAND_EDGE_HZ, 1.0, used) / (0.1 / math.sqrt(2))
                    for used in (poles, ())]
        print(f"0.1 V tone at {frequency:g} Hz, reading over its rms: {readings[0]:.4f} "
              f"({readings[1]:.4f} with the mean removed only)", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m misolt.measure.noise_study", description=__doc__)
    parser.add_argument("--summary", action="store_true", help="print the chosen estimator's figures only")
    args = parser.parse_args(argv)
    if not args.summary:
        compare()
        hand_checks()
    summary()


if __name__ == "__main__":
    main()
