"""Behavioural ngspice study of bitas_lowpass: the switched network with ideal switches and VCVS OTAs.

The deck is written from misolt.filter.network at the drawn ratios, with a
two-phase clock of early and late phases, RST for the first 8 periods and VIN
either a sine or a sine held between falling CLK edges. Each run samples
every integrator output once per period at the falling CLK edge, and a fit of
the steady sine plus the z-model's own decaying modes over a whole number of
signal periods gives the response, which is held against the z-model of the
same table. `python -m misolt.filter.behavioural` runs the study outside CI.
"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

from misolt.filter import captable, network, zmodel
from misolt.filter.extrema import greatest_on
from misolt.measure import ngspice, read_figures

FS_HZ = captable.FS_HZ
FC_HZ = captable.FC_HZ
PERIOD_S = 1.0 / FS_HZ
STOPBAND_EDGE_HZ = 26.9e3
AMPLITUDE_V = 0.75
VCM_V = 1.65
VDD_V = 3.3

RESET_PERIODS = 8
SETTLE_PERIODS = 64
RECORD_PERIODS = 1024
MAX_RECORD_PERIODS = 2048
WORKERS = 4

# limits of the comparison
MAGNITUDE_LIMIT_DB = 0.01
STOPBAND_LIMIT_DB = 0.1
PEAK_LIMIT = 1.0
# the node peaks are read with the same accuracy as the response
PEAK_TOLERANCE = 10 ** (MAGNITUDE_LIMIT_DB / 20) - 1

# ideal elements
OTA_GAIN = 1e6
RON_OHM = 10.0
ROFF_OHM = 1e12

# phase edges after the CLK edge that starts or ends them, and edge time
EDGE_S = 1e-9
PHASE_RISE_S = 12e-9
EARLY_FALL_S = 2e-9
LATE_FALL_S = 4e-9
HOLD_STEP_S = 20e-9
TMAX_S = 10e-9

DECK_NAME = "bitas_behavioural.sp"
COMMITTED_DECK = Path("benches") / "study" / DECK_NAME
DEFAULT_OUT = Path("build") / "study" / "behavioural"
SAMPLES_FILE = "samples.txt"
SAMPLED = ("VIN", "V1", "I2", "V3", "I4", "VOUT")

BLOCK_START = "* stimulus and record"
BLOCK_END = "* end of stimulus and record"


class BehaviouralError(ValueError):
    pass


@dataclass(frozen=True)
class Stimulus:
    """One run: a coherent frequency (signal periods over record periods) and the input's form."""
    cycles: int
    record: int
    held: bool = True
    settle: int = SETTLE_PERIODS
    amplitude: float = AMPLITUDE_V

    def __post_init__(self):
        for what, value in (("cycles", self.cycles), ("record", self.record), ("settle", self.settle)):
            if isinstance(value, bool) or not isinstance(value, int) or value < (0 if what == "settle" else 1):
                raise BehaviouralError(f"{what} = {value!r} is not a count")
        if not 2 * self.cycles < self.record:
            raise BehaviouralError(f"{self.cycles} cycles in {self.record} periods lie at or above fs/2")
        if not (isinstance(self.amplitude, float) and 0 < self.amplitude <= VCM_V):
            raise BehaviouralError(f"amplitude {self.amplitude!r} V is not inside 0 to {VCM_V} V")

    @property
    def freq(self):
        return self.cycles * FS_HZ / self.record

    @property
    def periods(self):
        return RESET_PERIODS + self.settle + self.record


def coherent(freq, record=RECORD_PERIODS, longest=MAX_RECORD_PERIODS):
    """(cycles, record) of whole signal periods in whole clock periods nearest to freq.

    A frequency that fits record periods exactly keeps it; any other takes the
    closest fraction cycles/record with record up to longest.
    """
    if not 0 < freq < FS_HZ / 2:
        raise BehaviouralError(f"{freq!r} Hz is not inside 0 to fs/2")
    ratio = freq / FS_HZ
    cycles = ratio * record
    if abs(cycles - round(cycles)) < 1e-9:
        return int(round(cycles)), record
    best = Fraction(ratio).limit_denominator(longest)
    cycles, length = best.numerator, best.denominator
    # a short record is stretched to a whole multiple near the usual length
    factor = max(1, record // length)
    if length * factor > longest:
        factor = 1
    return cycles * factor, length * factor


# deck

def _number(value):
    return f"{value:.12g}"


def _pulse(low, high, delay, width):
    return (f"PULSE({_number(low)} {_number(high)} {_number(delay)} {_number(EDGE_S)} {_number(EDGE_S)} "
            f"{_number(width)} {_number(PERIOD_S)})")


def clock_lines():
    """CLK (first rising edge at T/2, falling edges at whole periods) and the four phases."""
    half = PERIOD_S / 2
    late_width = half - PHASE_RISE_S - EDGE_S + LATE_FALL_S
    early_width = half - PHASE_RISE_S - EDGE_S + EARLY_FALL_S
    return [
        f"VCLK CLK 0 {_pulse(0, VDD_V, half - EDGE_S / 2, half - EDGE_S)}",
        f"VPHI2 PHI2 0 {_pulse(0, VDD_V, half + PHASE_RISE_S, late_width)}",
        f"VPHI2E PHI2E 0 {_pulse(0, VDD_V, half + PHASE_RISE_S, early_width)}",
        # phi1 is high from t = 0, so its pulse is the low stretch of each period
        f"VPHI1 PHI1 0 {_pulse(VDD_V, 0, half + LATE_FALL_S, PERIOD_S - late_width - 2 * EDGE_S)}",
        f"VPHI1E PHI1E 0 {_pulse(VDD_V, 0, half + EARLY_FALL_S, PERIOD_S - early_width - 2 * EDGE_S)}",
    ]


def stimulus_block(stimulus):
    """The lines between the block markers: VIN, the transient and the control section."""
    omega = f"2*pi*{_number(stimulus.freq)}"
    amplitude = _number(stimulus.amplitude)
    if stimulus.held:
        source = (f"BVIN VIN VCM V = {amplitude} * sin({omega} * {{period}} * "
                  f"floor((time - {{hold_step}}) / {{period}}))")
    else:
        source = f"VVIN VIN VCM SIN(0 {amplitude} {_number(stimulus.freq)})"
    stop = stimulus.periods * PERIOD_S + PERIOD_S / 4
    settled = (RESET_PERIODS + stimulus.settle) * PERIOD_S
    nodes = " ".join(f"v({n})" for n in SAMPLED)
    lines = [
        BLOCK_START,
        f"* {stimulus.cycles} signal periods in {stimulus.record} clock periods after {stimulus.settle} of settling",
        source,
        f".tran {_number(PERIOD_S)} {_number(stop)} 0 {_number(TMAX_S)}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    for net in SAMPLED[1:]:
        lines.append(f"meas tran top_{net.lower()} max v({net}) from={_number(settled)} to={_number(stop)}")
        lines.append(f"meas tran bottom_{net.lower()} min v({net}) from={_number(settled)} to={_number(stop)}")
    lines += [
        f"linearize {nodes}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SAMPLES_FILE} {nodes}",
        ".endc",
        BLOCK_END,
    ]
    return lines


def deck_text(description, stimulus, title="bitas_behavioural"):
    lines = [
        f"{title}: ideal switched network of bitas_lowpass, a study deck that is never signed off",
        "* Generated by misolt.filter.behavioural from misolt.filter.network; the committed copy by",
        f"* python -m misolt.filter.behavioural --write-deck {COMMITTED_DECK.as_posix()}",
        f"* Ideal switches ({_number(RON_OHM)} ohm on, {_number(ROFF_OHM)} ohm off) and OTAs of gain "
        f"{_number(OTA_GAIN)}, capacitors at the drawn ratios",
        f"* of {description.unit_farad * 1e15:.2f} fF units. Samples are taken at the falling CLK edges, at whole periods.",
        "",
        f".param period = {_number(PERIOD_S)}",
        "* VIN steps this long after each falling CLK edge, as a DAC clocked by CLK",
        f".param hold_step = {_number(HOLD_STEP_S)}",
        ".options method=gear",
        "",
        "* supply of the phases and the analog ground",
        f"VVCM VCM 0 {_number(VCM_V)}",
        *clock_lines(),
        f"VRST RST 0 PWL(0 {_number(VDD_V)} {_number(RESET_PERIODS * PERIOD_S - EDGE_S / 2)} {_number(VDD_V)} "
        f"{_number(RESET_PERIODS * PERIOD_S + EDGE_S / 2)} 0)",
        "",
        f".model sw_ideal sw vt={_number(VDD_V / 2)} vh=0 ron={_number(RON_OHM)} roff={_number(ROFF_OHM)}",
        "",
        "* integrators",
    ]
    unit = description.unit_farad
    for integrator in description.integrators:
        c = description.capacitor(integrator.capacitor)
        lines.append(f"E{integrator.ota} {integrator.output} VCM VCM {integrator.vg} {_number(OTA_GAIN)}")
        lines.append(f"{c.name} {c.top} {c.bottom} {_number(c.ratio * unit)}")
    lines += ["", "* branch capacitors"]
    integrating = {i.capacitor for i in description.integrators}
    for c in description.capacitors:
        if c.name not in integrating:
            lines.append(f"{c.name} {c.top} {c.bottom} {_number(c.ratio * unit)}")
    lines += ["", "* switches"]
    for s in description.switches:
        lines.append(f"S{s.name} {s.a} {s.b} {s.phase} 0 sw_ideal")
    lines += ["", *stimulus_block(stimulus), ".end", ""]
    return "\n".join(lines)


def with_stimulus(deck, stimulus):
    """deck with its stimulus block replaced by that of stimulus; a deck without the block raises."""
    start = deck.find(BLOCK_START + "\n")
    end = deck.find(BLOCK_END + "\n")
    if start < 0 or end < start or deck.count(BLOCK_START + "\n") != 1:
        raise BehaviouralError("the deck has no single stimulus block")
    return deck[:start] + "\n".join(stimulus_block(stimulus)) + "\n" + deck[end + len(BLOCK_END) + 1:]


def default_stimulus():
    return Stimulus(*coherent(FC_HZ))


# reading a run

@dataclass(frozen=True)
class Run:
    stimulus: Stimulus
    samples: dict          # net: array of one sample per period, VCM removed, from t = 0
    extremes: dict         # net: (top, bottom) after settling, VCM removed


def read_samples(path, periods):
    """{net: samples} from the wrdata file of a run; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise BehaviouralError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BehaviouralError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time"] + [f"v({n.lower()})" for n in SAMPLED]
    if [h.lower() for h in header] != wanted:
        raise BehaviouralError(f"{path} has columns {header}, not {wanted}")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise BehaviouralError(f"line {k} of {path} is not numbers: {line.strip()!r}") from None
        if len(values) != len(wanted):
            raise BehaviouralError(f"line {k} of {path} has {len(values)} columns, not {len(wanted)}")
        rows.append(values)
    data = np.array(rows) if rows else np.zeros((0, len(wanted)))
    if len(data) < periods + 1:
        raise BehaviouralError(f"{path} holds {len(data)} samples, fewer than the {periods + 1} of the run")
    if not np.all(np.isfinite(data)):
        raise BehaviouralError(f"{path} holds a value that is not finite")
    expected = np.arange(len(data)) * PERIOD_S
    if np.max(np.abs(data[:, 0] - expected)) > 1e-3 * PERIOD_S:
        raise BehaviouralError(f"{path} is not sampled once per clock period")
    return {net: data[:periods + 1, k + 1] - VCM_V for k, net in enumerate(SAMPLED)}


def read_extremes(log):
    names = [f"{side}_{n.lower()}" for n in SAMPLED[1:] for side in ("top", "bottom")]
    found = read_figures(log, names, BehaviouralError)
    return {n: (found[f"top_{n.lower()}"] - VCM_V, found[f"bottom_{n.lower()}"] - VCM_V) for n in SAMPLED[1:]}


def start_run(deck, folder):
    return ngspice.start(deck, folder)


def finish_run(process, folder, stimulus):
    try:
        log = ngspice.finish(process, folder)
    except ngspice.SpiceError as error:
        raise BehaviouralError(str(error)) from None
    return Run(stimulus, read_samples(Path(folder) / SAMPLES_FILE, stimulus.periods), read_extremes(log))


def run_decks(jobs, workers=WORKERS):
    """Runs [(deck, folder, stimulus)] with at most workers ngspice at once; returns Runs in order."""
    def one(job):
        deck, folder, stimulus = job
        began = time.monotonic()
        run = finish_run(start_run(deck, folder), folder, stimulus)
        return run, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


# fit and comparison

def fit_phasor(samples, stimulus, poles):
    """Complex amplitude of the sine at the stimulus frequency in the record, beside the decaying modes."""
    first = RESET_PERIODS + stimulus.settle
    y = np.asarray(samples[first:first + stimulus.record], dtype=float)
    if len(y) != stimulus.record:
        raise BehaviouralError(f"the record holds {len(y)} samples, not {stimulus.record}")
    n = np.arange(stimulus.record)
    phase = 2 * np.pi * stimulus.cycles * n / stimulus.record
    columns = [np.cos(phase), np.sin(phase), np.ones(len(n))]
    for p in poles:
        if abs(p) < 1e-9 or p.imag < -1e-12:
            continue
        power = p ** n
        columns.append(power.real)
        if abs(p.imag) > 1e-12:
            columns.append(power.imag)
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    # phasor of the first sample of the record, as exp(j omega n) of the model
    return complex(solution[0], -solution[1])


@dataclass(frozen=True)
class Point:
    freq: float
    model_db: float
    deck_db: float
    phase_diff_deg: float
    peaks: dict            # node: sampled amplitude per volt of input
    waveform_peaks: dict   # node: largest excursion from VCM per volt of input amplitude, any time
    seconds: float = 0.0

    @property
    def diff_db(self):
        return self.deck_db - self.model_db


def evaluate(run, model, seconds=0.0):
    """The Point of one run against the z-model."""
    stimulus = run.stimulus
    poles = model.poles()
    x = fit_phasor(run.samples["VIN"], stimulus, ())
    if abs(x) < 1e-3 * stimulus.amplitude:
        raise BehaviouralError(f"no input sine at {stimulus.freq:.3f} Hz in the run")
    h_model = model.output_response([stimulus.freq])[0]
    peaks = {}
    h_deck = None
    for name, net in zip(model.nodes, ("V1", "I2", "V3", "I4", "VOUT")):
        h = fit_phasor(run.samples[net], stimulus, poles) / x
        peaks[name] = abs(h)
        if name == model.network.output:
            h_deck = h
    waveform = {name: max(abs(top), abs(bottom)) / stimulus.amplitude
                for name, (top, bottom) in zip(model.nodes, run.extremes.values())}
    phase = math.degrees(np.angle(h_deck / h_model))
    return Point(stimulus.freq, _db(abs(h_model)), _db(abs(h_deck)), phase, peaks, waveform, seconds)


def _db(value):
    return 20 * math.log10(value) if value > 0 else -math.inf


def worst(points, key):
    """The point with the largest |key(point)|; a non-finite value counts as the worst."""
    if not points:
        raise BehaviouralError("no points to judge")
    return max(points, key=lambda p: math.inf if not math.isfinite(key(p)) else abs(key(p)))


def loss_db(gain_db, output_gain=1.0):
    """Loss against the doubly terminated ladder's largest gain, as ZModel.stopband_loss_db reads it."""
    return 20 * math.log10(0.5 * output_gain) - gain_db


@dataclass
class Verdict:
    points: list
    stopband_freq: float
    model_stopband_loss_db: float
    deck_stopband_loss_db: float
    failures: list = field(default_factory=list)

    @property
    def worst_diff_db(self):
        return worst(self.points, lambda p: p.diff_db).diff_db

    @property
    def stopband_diff_db(self):
        return self.deck_stopband_loss_db - self.model_stopband_loss_db

    def node_peaks(self):
        """{node: (largest sampled peak per volt, its frequency)} over the points."""
        result = {}
        for p in self.points:
            for name, value in p.peaks.items():
                if name not in result or value > result[name][0]:
                    result[name] = (value, p.freq)
        return result

    def ok(self):
        return not self.failures


def judge(points, model, stopband_freq, magnitude_limit=MAGNITUDE_LIMIT_DB, stopband_limit=STOPBAND_LIMIT_DB,
          peak_limit=PEAK_LIMIT, peak_tolerance=PEAK_TOLERANCE, frequencies=8):
    """The verdict on a set of points: magnitude, stopband minimum and node peaks against their limits."""
    if len(points) < frequencies:
        raise BehaviouralError(f"{len(points)} frequencies, fewer than the {frequencies} that the comparison needs")
    at_stop = [p for p in points if abs(p.freq - stopband_freq) <= 1e-6 * stopband_freq]
    if len(at_stop) != 1:
        raise BehaviouralError(f"no single point at the stopband minimum, {stopband_freq:.3f} Hz")
    _, model_loss = model.stopband_loss_db(STOPBAND_EDGE_HZ)
    verdict = Verdict(list(points), stopband_freq, model_loss, loss_db(at_stop[0].deck_db, model.network.output_gain))
    for p in points:
        if not (math.isfinite(p.diff_db) and abs(p.diff_db) <= magnitude_limit):
            verdict.failures.append(f"{p.freq:.3f} Hz: deck {p.deck_db:.5f} dB against model {p.model_db:.5f} dB, "
                                    f"{p.diff_db:+.5f} dB outside +-{magnitude_limit} dB")
    diff = verdict.stopband_diff_db
    if not (math.isfinite(diff) and abs(diff) <= stopband_limit):
        verdict.failures.append(f"stopband minimum loss {verdict.deck_stopband_loss_db:.4f} dB against the model's "
                                f"{model_loss:.4f} dB, {diff:+.4f} dB outside +-{stopband_limit} dB")
    for name, (value, freq) in verdict.node_peaks().items():
        if not (math.isfinite(value) and value <= peak_limit * (1 + peak_tolerance)):
            verdict.failures.append(f"{name} peaks at {value:.5f} V/V at {freq:.3f} Hz, above {peak_limit} V/V")
    return verdict


# the study

def peak_frequencies(model, lowest, points=8193):
    """{node: frequency of its peak}, each at or above lowest.

    VOUT's passband maxima equal its DC gain but for the drawn ratios' grid,
    so its peak can fall at DC, where no coherent record holds a tone. A peak
    below lowest is replaced by the node's greatest maximum from lowest to fs/2.
    """
    result = {}
    for name, (freq, _) in model.peaks().items():
        if freq < lowest:
            k = model.nodes.index(name)
            grid = np.linspace(lowest, model.fs / 2, points)
            freq, _ = greatest_on(lambda f, k=k: float(np.abs(model.response([f])[k, 0])), grid)
        result[name] = freq
    return result


def study_frequencies(model):
    """Frequencies of the comparison: a passband and stopband spread, the edge, each node's peak, the stopband minimum."""
    stop_freq, _ = model.stopband_loss_db(STOPBAND_EDGE_HZ)
    spread = [1e3, 5e3, 10e3, 15e3, FC_HZ, 25e3, 30e3, 35e3, 40e3]
    wanted = spread + list(peak_frequencies(model, spread[0]).values()) + [stop_freq]
    stimuli = []
    for freq in sorted(wanted):
        cycles, record = coherent(freq)
        if all(c * record != cycles * r for c, r in stimuli):
            stimuli.append((cycles, record))
    return stimuli, coherent(stop_freq)


def drawn_model(description):
    return zmodel.ZModel(description.network(), FS_HZ)


def study(out=DEFAULT_OUT, held=True, deck=None, description=None, frequencies=None, settle=SETTLE_PERIODS,
          workers=WORKERS):
    """Runs the deck at each (cycles, record) and returns (points, model, stopband minimum's frequency)."""
    description = description or network.describe(captable.design())
    model = drawn_model(description)
    pairs, stop_pair = study_frequencies(model)
    if frequencies is not None:
        pairs = frequencies
    deck = deck or deck_text(description, default_stimulus())
    jobs = []
    for cycles, record in pairs:
        stimulus = Stimulus(cycles, record, held, settle)
        folder = Path(out) / f"{'held' if held else 'sine'}_{stimulus.freq:.3f}".replace(".", "p")
        jobs.append((with_stimulus(deck, stimulus), folder, stimulus))
    results = run_decks(jobs, workers)
    points = [evaluate(run, model, seconds) for run, seconds in results]
    stop = stop_pair[0] * FS_HZ / stop_pair[1]
    return points, model, stop


def deviation_frequencies():
    """A passband grid to FC_HZ and a stopband grid from its edge, for the rows' figures."""
    passband = [k * 1e3 for k in range(1, 21)]
    stopband = [STOPBAND_EDGE_HZ] + [k * 1e3 for k in range(27, 51)] + [60e3, 80e3, 120e3, 200e3, 300e3, 400e3, 500e3]
    return [coherent(f) for f in passband + stopband]


def deviations(points, model):
    """(passband_dev_db, stopband_dev_db) as the response rows read them, from the points of a grid.

    passband_dev is the largest |deck - model| in dB up to FC_HZ, stopband_dev the least deck loss from the
    stopband edge up minus the model's least stopband loss.
    """
    passband = [p for p in points if p.freq <= FC_HZ * (1 + 1e-9)]
    stopband = [p for p in points if p.freq >= STOPBAND_EDGE_HZ * (1 - 1e-9)]
    if not passband or not stopband:
        raise BehaviouralError("the grid needs points in the passband and in the stopband")
    passband_dev = abs(worst(passband, lambda p: p.diff_db).diff_db)
    _, model_loss = model.stopband_loss_db(STOPBAND_EDGE_HZ)
    deck_loss = min(loss_db(p.deck_db, model.network.output_gain) for p in stopband)
    return passband_dev, deck_loss - model_loss


def print_table(points, out=sys.stdout):
    print(f"{'frequency Hz':>14s} {'model dB':>11s} {'deck dB':>11s} {'diff dB':>10s} {'phase deg':>10s} "
          f"{'run s':>6s}", file=out)
    for p in sorted(points, key=lambda p: p.freq):
        print(f"{p.freq:14.3f} {p.model_db:11.5f} {p.deck_db:11.5f} {p.diff_db:+10.5f} {p.phase_diff_deg:+10.4f} "
              f"{p.seconds:6.1f}", file=out)


def report(verdict, out=sys.stdout):
    print_table(verdict.points, out)
    print(f"worst magnitude difference {verdict.worst_diff_db:+.5f} dB (limit +-{MAGNITUDE_LIMIT_DB} dB)", file=out)
    print(f"stopband minimum at {verdict.stopband_freq:.3f} Hz: model {verdict.model_stopband_loss_db:.4f} dB, "
          f"deck {verdict.deck_stopband_loss_db:.4f} dB, {verdict.stopband_diff_db:+.4f} dB "
          f"(limit +-{STOPBAND_LIMIT_DB} dB)", file=out)
    waveform = {}
    for p in verdict.points:
        for name, value in p.waveform_peaks.items():
            waveform[name] = max(waveform.get(name, 0.0), value)
    for name, (value, freq) in verdict.node_peaks().items():
        print(f"node {name}: sampled peak {value:.5f} V/V at {freq:.3f} Hz, largest excursion at any time "
              f"{waveform[name]:.5f} V/V (limit {PEAK_LIMIT})", file=out)
    print("pass" if verdict.ok() else "fail:\n  " + "\n  ".join(verdict.failures), file=out)


def write_deck(path, description=None):
    description = description or network.describe(captable.design())
    Path(path).write_text(deck_text(description, default_stimulus()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--write-deck", type=Path, help="write the study deck and stop")
    parser.add_argument("--deck", type=Path, help="run this deck (a patched copy) instead of the generated one")
    parser.add_argument("--sine", action="store_true", help="drive VIN with a plain sine instead of the held one")
    parser.add_argument("--deviation", action="store_true",
                        help="run a passband and stopband grid and print the response rows' two figures")
    args = parser.parse_args(argv)
    try:
        if args.write_deck:
            write_deck(args.write_deck)
            return 0
        deck = args.deck.read_text() if args.deck else None
        if args.deviation:
            points, model, _ = study(args.out / "deviation", held=not args.sine, deck=deck,
                                     frequencies=deviation_frequencies())
            print_table(points)
            passband_dev, stopband_dev = deviations(points, model)
            print(f"passband_dev_db = {passband_dev:.5f}")
            print(f"stopband_dev_db = {stopband_dev:.5f}")
            return 0
        points, model, stop = study(args.out / ("sine" if args.sine else "held"), held=not args.sine, deck=deck)
        verdict = judge(points, model, stop)
        report(verdict)
    except (BehaviouralError, ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0 if verdict.ok() else 1


if __name__ == "__main__":
    sys.exit(main())
