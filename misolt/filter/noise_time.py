"""The kT/C noise budget a second way: the z-model recursion driven by random charges.

Every switched branch gets its own white Gaussian charge sequence of variance
2kT·C_b / Cu a period, and the recursion M y[n] = N y[n-1] + charges[n] runs
from the zero state with the input held at zero. VOUT's in-band power is read
from averaged Hann periodograms of each run and referred to the input through
the passband gain. Each run has its own seed, so the spread of the estimate
follows from the scatter between runs. `python -m misolt.filter.noise_time`
compares it with the frequency-domain analysis at the worst crossing.
"""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from misolt import kit as kitmod
from misolt.filter import captable, noise, zmodel
from misolt.filter.noise import NoiseError

EDGE_HZ = 20e3
SPREAD_LIMIT = 0.03
BOUND_SIGMAS = 2.0
# the start-up prefix lasts until the slowest pole's power has fallen by this much
STARTUP_RESIDUE = 1e-9
BLOCK = 4096
SEED = 20260101

# counts of the tests and of the printed report
TEST_RUNS, TEST_PERIODS, TEST_SEGMENT = 32, 8192, 4096
REPORT_RUNS, REPORT_PERIODS, REPORT_SEGMENT = 64, 65536, 8192

# the branch whose charge variance the report doubles
DOUBLED = "V3 from I4 (direct)"


def _count(what, value, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise NoiseError(f"{what} {value!r} is not a count of at least {least}")


def charge_variances(network, conditions):
    """{branch name: variance of its charge a period} in units of (unit capacitor x volt) squared."""
    kt = noise.BOLTZMANN * conditions.kelvin
    names = noise.branch_names(network)
    return {name: 2 * kt * b.coefficient / conditions.unit
            for name, b in zip(names, noise.switched_branches(network))}


def startup_periods(model, residue=STARTUP_RESIDUE):
    """Periods until the slowest pole's power has decayed to residue."""
    slowest = float(np.max(np.abs(model.poles())))
    if not slowest < 1:
        raise NoiseError(f"the slowest pole has |z| = {slowest}, so the recursion never settles")
    return math.ceil(math.log(residue) / (2 * math.log(slowest)))


def _deviations(network, variances):
    """The charges' standard deviations in the order of the switched branches."""
    names = noise.branch_names(network)
    for name in variances:
        if name not in names:
            raise NoiseError(f"charge variance for {name!r}, which is no switched branch")
    deviations = []
    for name in names:
        if name not in variances:
            raise NoiseError(f"no charge variance for branch {name}")
        value = variances[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise NoiseError(f"charge variance of {name} = {value!r} is not a number")
        if value < 0:
            raise NoiseError(f"charge variance of {name} = {value!r} is negative")
        deviations.append(math.sqrt(value))
    if not any(deviations):
        raise NoiseError("every charge variance is zero")
    return np.array(deviations)


def records(network, fs, variances, periods, seeds, prefix=None):
    """VOUT of each run (one row per seed) for periods after a discarded start-up prefix."""
    _count("periods", periods)
    if not seeds:
        raise NoiseError("no seed, so no run")
    for seed in seeds:
        _count("seed", seed, 0)
    deviations = _deviations(network, variances)
    model = zmodel.ZModel(network, fs)
    if prefix is None:
        prefix = startup_periods(model)
    _count("start-up prefix", prefix, 0)

    # one row per integrator, one column per switched branch
    nodes = model.nodes
    branches = noise.switched_branches(network)
    incidence = np.zeros((len(nodes), len(branches)))
    for j, b in enumerate(branches):
        incidence[nodes.index(b.into), j] = deviations[j]
    step = np.linalg.solve(model.m, model.n_matrix)
    drive = np.linalg.solve(model.m, incidence).T
    out = nodes.index(network.output)

    # every run steps at once, one column each
    generators = [np.random.default_rng(seed) for seed in seeds]
    total = prefix + periods
    result = np.empty((total, len(seeds)))
    y = np.zeros((len(nodes), len(seeds)))
    for start in range(0, total, BLOCK):
        count = min(BLOCK, total - start)
        charges = np.stack([g.standard_normal((count, len(branches))) @ drive for g in generators], axis=2)
        for n in range(count):
            y = step @ y + charges[n]
            result[start + n] = y[out]
    return network.output_gain * result[prefix:].T


def in_band_powers(record, fs, segment, edge=EDGE_HZ):
    """Each row's power from 0 to edge, from Hann-windowed periodograms averaged at half overlap.

    The bins are summed by the trapezoidal rule, so the edge must fall on a bin.
    """
    record = np.atleast_2d(np.asarray(record, dtype=float))
    last, bin_hz = _edge_bin(fs, segment, edge)
    if record.shape[1] < segment:
        raise NoiseError(f"a record of {record.shape[1]} periods is shorter than one segment of {segment}")
    if not np.all(np.isfinite(record)):
        raise NoiseError("the record is not finite")
    # detrending would remove the in-band power near DC
    _, density = signal.welch(record, fs, window="hann", nperseg=segment, noverlap=segment // 2, detrend=False,
                              axis=-1)
    return _trapezoid(density, last, bin_hz)


def _edge_bin(fs, segment, edge):
    _count("segment", segment, 2)
    bin_hz = fs / segment
    last = round(edge / bin_hz)
    if not 0 < last < segment // 2 or abs(last * bin_hz - edge) > 1e-9 * edge:
        raise NoiseError(f"band edge {edge!r} Hz is not a bin of a {segment}-period segment at {fs} Hz")
    return last, bin_hz


def _trapezoid(density, last, bin_hz):
    # the one-sided density's DC bin is not doubled, so it is already the trapezoid's half
    return (density[..., :last].sum(axis=-1) + density[..., last] / 2) * bin_hz


def expected_power(network, fs, variances, segment, edge=EDGE_HZ):
    """The expectation of run_powers, from the charges' autocorrelation at VOUT and the window.

    It differs from the analysis by the window's leakage across the band edge
    only, and from a run's power by that run's scatter only.
    """
    deviations = _deviations(network, variances)
    last, bin_hz = _edge_bin(fs, segment, edge)
    model = zmodel.ZModel(network, fs)
    nodes = model.nodes
    weights = np.zeros(len(nodes))
    for b, deviation in zip(noise.switched_branches(network), deviations):
        weights[nodes.index(b.into)] += deviation ** 2

    # VOUT's response to a unit charge into each integrator
    length = startup_periods(model, 1e-15) + segment
    step = np.linalg.solve(model.m, model.n_matrix)
    y = np.linalg.solve(model.m, np.eye(len(nodes)))
    out = nodes.index(network.output)
    responses = np.empty((length, len(nodes)))
    for n in range(length):
        responses[n] = network.output_gain * y[out]
        y = step @ y
    size = 1 << (2 * length).bit_length()
    spectra = np.abs(np.fft.rfft(responses, size, axis=0)) ** 2
    correlation = np.fft.irfft(spectra @ weights, size)[:segment]

    window = signal.get_window("hann", segment)
    window_correlation = np.correlate(window, window, "full")[segment - 1:]
    lagged = correlation * window_correlation
    density = (2 * np.fft.fft(lagged).real[:last + 1] - lagged[0]) / (fs * (window ** 2).sum())
    density[1:] *= 2
    gain = abs(model.output_response([0.0])[0])
    return float(_trapezoid(density, last, bin_hz)) / gain ** 2


@dataclass(frozen=True)
class Estimate:
    """Mean of the runs' powers (V^2) and its one-sigma spread from their scatter."""
    power: float
    spread: float
    runs: int

    @classmethod
    def of(cls, values):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) < 2:
            raise NoiseError("the spread needs at least two runs")
        return cls(float(values.mean()), float(values.std(ddof=1) / math.sqrt(len(values))), len(values))

    @property
    def relative(self):
        return self.spread / abs(self.power)

    @property
    def uv(self):
        return math.sqrt(self.power) * 1e6


def run_powers(network, fs, variances, periods, seeds, segment, edge=EDGE_HZ):
    """Each run's input-referred in-band power (V^2)."""
    gain = abs(zmodel.ZModel(network, fs).output_response([0.0])[0])
    if gain <= 0:
        raise NoiseError("the network has no passband gain to refer the noise to")
    return in_band_powers(records(network, fs, variances, periods, seeds), fs, segment, edge) / gain ** 2


def seeds_of(runs, seed=SEED):
    _count("runs", runs, 2)
    return [seed + k for k in range(runs)]


def agrees(measured, reference, spread, bound=BOUND_SIGMAS):
    """True where measured lies within bound spreads of reference."""
    for what, value in (("spread", spread), ("bound", bound)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{what} {value!r} is not a positive number")
    return math.isfinite(measured) and abs(measured - reference) <= bound * spread


# report

@dataclass(frozen=True)
class Line:
    what: str
    analysis: float   # V^2, from noise.kt_c_sources
    expected: float   # V^2, the estimator's expectation
    estimate: Estimate

    @property
    def sigmas(self):
        return (self.estimate.power - self.analysis) / self.estimate.spread

    @property
    def passed(self):
        return self.estimate.relative < SPREAD_LIMIT and agrees(self.estimate.power, self.analysis,
                                                                self.estimate.spread)


def compare(network, fs, conditions, runs, periods, segment, seed=SEED, doubled=DOUBLED):
    """(sources, lines) of the total, of each integrator's own branches and of the doubled branch's move."""
    sources = noise.kt_c_sources(network, fs, conditions)
    if doubled not in noise.branch_names(network):
        raise NoiseError(f"branch {doubled!r} to double is no switched branch")
    variances = charge_variances(network, conditions)
    seeds = seeds_of(runs, seed)

    def line(what, analysis, chosen):
        powers = run_powers(network, fs, chosen, periods, seeds, segment)
        return Line(what, analysis, expected_power(network, fs, chosen, segment), Estimate.of(powers)), powers

    total, base = line("total", sum(s.power for s in sources), variances)
    lines = [total]
    for integrator in network.integrators:
        own = {name: (value if s.into == integrator else 0.0)
               for (name, value), s in zip(variances.items(), sources)}
        if any(own.values()):
            lines.append(line(integrator, sum(s.power for s in sources if s.into == integrator), own)[0])

    # the same seeds with the one branch's sequence scaled by sqrt 2
    twice = dict(variances)
    twice[doubled] *= 2
    analysis_twice = sum(s.power for s in noise.kt_c_sources(network, fs, conditions, factors={doubled: 2.0}))
    raised, moved = line(f"{doubled} doubled", analysis_twice, twice)
    lines.append(raised)
    lines.append(Line(f"move by {doubled}", analysis_twice - total.analysis, raised.expected - total.expected,
                      Estimate.of(moved - base)))
    return sources, lines


def commit():
    """The checkout's short commit, for a report's first line."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(__file__).parent,
                               capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=Path(__file__).parent, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def report(out=sys.stdout, runs=REPORT_RUNS, periods=REPORT_PERIODS, segment=REPORT_SEGMENT, seed=SEED):
    """Print the comparison at the worst crossing; True where every line passes."""
    def say(text=""):
        print(text, file=out)

    kit = kitmod.load()
    table = captable.design(kit=kit)
    drawn = captable.drawn_network(table)
    name, temp, cap = captable.WORST
    conditions = noise.Conditions(table.unit_farad, temp, kitmod.cap_corner_factor(cap, kit))
    fs = captable.FS_HZ
    prefix = startup_periods(zmodel.ZModel(drawn, fs))
    sources, lines = compare(drawn, fs, conditions, runs, periods, segment, seed)

    say(f"kT/C noise of the drawn table at {name}, time domain against analysis (commit {commit()})")
    say(f"{runs} runs of {periods} periods after {prefix} discarded, seeds {seed} to {seed + runs - 1}, "
        f"Hann segments of {segment} at half overlap, 0 to {EDGE_HZ:g} Hz")
    say(f"bound: one-sigma spread below {SPREAD_LIMIT:.0%} of the power, agreement within {BOUND_SIGMAS:g} sigma")
    say()
    total = lines[0].analysis
    say("analysis shares of the power:")
    for branch_name, s in zip(noise.branch_names(drawn), sources):
        say(f"  {branch_name:24s} {s.coefficient:8.3f} units  {s.power / total:7.2%}")
    say()
    say(f"{'power (uV2)':34s} {'analysis':>9s} {'expected':>9s} {'time domain':>20s} {'spread':>7s} "
        f"{'off':>7s}")
    for line in lines:
        e = line.estimate
        say(f"{line.what:34s} {line.analysis * 1e12:9.2f} {line.expected * 1e12:9.2f} {e.power * 1e12:9.2f} +- "
            f"{e.spread * 1e12:7.2f} {e.relative:7.2%} {line.sigmas:+6.2f}s  {'pass' if line.passed else 'FAIL'}")
    say()
    base, move = lines[0], lines[-1]
    branch = sources[noise.branch_names(drawn).index(DOUBLED)].power
    say(f"total: analysis {math.sqrt(total) * 1e6:.3f} uV rms, time domain {base.estimate.uv:.3f} uV rms, "
        f"{base.estimate.relative / 2:.2%} one sigma on the rms")
    say(f"doubling {DOUBLED}: the analysis grows by {move.analysis * 1e12:.4f} uV2 against the branch's "
        f"{branch * 1e12:.4f} uV2; the time domain moves by {move.estimate.power / base.estimate.spread:.1f} "
        f"sigma of its total")
    return all(line.passed for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=REPORT_RUNS)
    parser.add_argument("--periods", type=int, default=REPORT_PERIODS)
    parser.add_argument("--segment", type=int, default=REPORT_SEGMENT)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    try:
        passed = report(runs=args.runs, periods=args.periods, segment=args.segment, seed=args.seed)
    except (ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
