"""Noise total of bitas_lowpass with the OTAs' own spectra, at every corner and at the worst crossing.

Each filter OTA runs once per corner in a small ngspice deck with its bias
cell: .noise gives its input-referred spectrum from 1 Hz to 10 GHz, and AC runs
with the output shorted give its transconductance, at 100 kHz and as a complex
sweep from fs/2 to 10 GHz, and its input capacitance. misolt.filter.ota_noise
then carries each spectrum through the phase networks (each OTA driving them
with its own transconductance) and the z-model, and adds the drawn table's kT/C. The second method runs .noise on
one phase network built from the OTAs themselves and compares each settling
node's noise above fs/2 with the model's.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from misolt.blocks import ota_folded
from misolt.filter import noise, noise_time, ota, ota_noise
from misolt.filter.extrema import greatest
from misolt.measure import ngspice, read_figures
from misolt.measure import ota as ota_bench

DEFAULT_OUT = Path("build/study/noise_total")
WORKERS = 3

# (name, MOS corner, VDD, temperature C, capacitor corner); the last two are the worst crossing
CORNERS = (
    ("tt", "tt", 3.3, 27.0, "typ"),
    ("ss", "ss", 3.0, 85.0, "wcs"),
    ("ff", "ff", 3.6, -40.0, "bcs"),
    ("85 C, cap_bcs, mos_ss", "ss", 3.0, 85.0, "bcs"),
    ("85 C, cap_bcs, mos_ff", "ff", 3.0, 85.0, "bcs"),
)
CROSSINGS = ("85 C, cap_bcs, mos_ss", "85 C, cap_bcs, mos_ff")

NOISE_SWEEP = (1.0, 1e10, 20)
GM_HZ = 100e3
SPECTRUM_FILE = "spectrum.txt"
TRANSCONDUCTANCE_FILE = "transconductance.txt"
FIGURES = ("gm_eff_s", "gm_roll_s", "cin_f", "supply_a")
# gm_eff at this frequency over its value at GM_HZ shows how far the OTA is one transconductor
ROLL_HZ = 10e6

# the second method: noise of the settling nodes above fs/2, transistor network over model
CHECK_CORNER = "85 C, cap_bcs, mos_ss"
CHECK_PHASE = "phase 2"
CHECK_TOP_HZ = 1e10
CHECK_POINTS_PER_DECADE = 40
CHECK_RATIO = (0.75, 1.0 / 0.75)
LEAK_OHM = 1e9
# with the five extracted OTAs in one network the .noise run took more than the 300 s crash
# guard of misolt.measure.ngspice; the guard only stops a hung run, and reaching it fails the run
SECOND_METHOD_GUARD_S = 3600
FS_HALF_HZ = ota_noise.FS_HZ / 2


class NoiseTotalError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    cap: str


def corners():
    return [Corner(*row) for row in CORNERS]


@dataclass(frozen=True)
class OtaRun:
    """One OTA at one corner as a transconductor with an input noise density (Hz, V^2/Hz): the
    input-referred density below fs/2 and the short-circuit output noise current over the squared
    magnitude of its transconductance above. gm_eff (S) is the transconductance at GM_HZ, gm_roll its
    magnitude at ROLL_HZ over gm_eff, and transconductance (Hz, complex S) the whole sweep above fs/2."""
    cell: str
    freqs: np.ndarray
    density: np.ndarray
    gm_eff: float
    gm_roll: float
    cin: float
    supply: float
    transconductance: tuple = None


# decks

def ota_ports(mapping):
    try:
        return ota_bench.ota_nets(mapping)
    except ota_bench.MeasureError as error:
        raise NoiseTotalError(str(error)) from None


def bias_ports(vdd_net):
    return ota_bench.bias_nets(vdd_net)


OTA_NETS = dict(ota_bench.BENCH_NETS)


def _models(corner):
    return [f".lib cornerMOShv.lib mos_{corner.process}", f".lib cornerCAP.lib cap_{corner.cap}",
            f".param vdd = {corner.vdd:g}", f".temp {corner.temp_c:g}"]


def read_netlist(folder, cell):
    """Text of folder/cell.spice, which must define the subcircuit cell, for example an extracted netlist."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise NoiseTotalError(f"netlist {path} is missing")
    text = path.read_text()
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if not any(len(head) > 1 and head[1] == cell for head in heads):
        raise NoiseTotalError(f"netlist {path} defines no subcircuit {cell}")
    return text


def _subcircuits(cells, netlists=None):
    """The bias cell's and the cells' subcircuits: ota_folded's schematics, or the files of the folder netlists."""
    if netlists is not None:
        return [read_netlist(netlists, cell) for cell in [ota_folded.BIAS_CELL, *cells]]
    text = [ota_folded.bias_schematic().spice()]
    text += [ota_folded.schematic(cell).spice() for cell in cells]
    return text


def ota_deck(cell, corner, netlists=None):
    """Deck of one OTA with its bias cell, its output shorted at AC: the short-circuit noise current and gm_eff."""
    start, stop, per_decade = NOISE_SWEEP
    lines = [
        f"* {cell}: input-referred spectrum and gm_eff for the noise total",
        "* written by misolt.filter.noise_total",
        *_models(corner),
        ".param vcm = {vdd/2}",
        *_subcircuits([cell], netlists),
        f"X1 {' '.join(ota_ports(OTA_NETS))} {cell}",
        f"XB {' '.join(bias_ports('VDDB'))} {ota_folded.BIAS_CELL}",
        "VDDA VDDA 0 {vdd}",
        "VDDB VDDB 0 {vdd}",
        f"IREF VDDB IBIAS {ota_folded.IBIAS_UA:g}u",
        "VCM CM 0 {vcm}",
        "* servo: OUT at VCM at DC, open at AC",
        "EFB FB CM OUT CM 1",
        "LFB FB INN 1e9",
        "CIN INN ACIN 1",
        "VAC ACIN 0 dc 0 ac 1",
        "* output shorted at AC, its current read as a voltage by a noiseless CCVS",
        "VSH OUT OUTS 0",
        "CSH OUTS 0 1",
        "HSH NS 0 VSH 1",
        ".control",
        "set num_threads=1",
        "op",
        "let supply_a = -i(vdda)",
        "print supply_a",
        f"ac lin 1 {GM_HZ:g} {GM_HZ:g}",
        f"let cin_f = -imag(i(vac)) / (2 * pi * {GM_HZ:g})",
        "let gm_eff_s = -real(i(vsh) / v(inn))",
        "print cin_f gm_eff_s",
        f"ac lin 1 {ROLL_HZ:g} {ROLL_HZ:g}",
        "let gm_roll_s = abs(i(vsh) / v(inn))",
        "print gm_roll_s",
        f"ac dec {per_decade} {FS_HALF_HZ:g} {stop:g}",
        "let y21 = -i(vsh) / v(inn)",
        f"wrdata {TRANSCONDUCTANCE_FILE} real(y21) imag(y21)",
        f"noise v(ns) vac dec {per_decade} {start:g} {stop:g}",
        "setplot previous",
        f"wrdata {SPECTRUM_FILE} inoise_spectrum onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """(Hz, input-referred V^2/Hz, short-circuit output A^2/Hz) of a wrdata file of both spectra (V/rtHz, A/rtHz)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseTotalError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseTotalError(f"{path} is not a table of numbers ({error})") from None
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise NoiseTotalError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, not rows of four")
    freqs, inner, outer = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.isfinite(data)) or np.any(inner <= 0) or np.any(outer <= 0):
        raise NoiseTotalError(f"{path} holds a density that is not a positive number")
    if np.any(data[:, 2] != freqs):
        raise NoiseTotalError(f"{path}: the two spectra are not on the same frequencies")
    start, stop, _ = NOISE_SWEEP
    if freqs[0] > start * 1.001 or freqs[-1] < stop * 0.999:
        raise NoiseTotalError(f"{path} covers {freqs[0]:g} to {freqs[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    return freqs, inner ** 2, outer ** 2


def read_transconductance(path):
    """(Hz, complex S) of a wrdata file of the transconductance's real and imaginary parts, fs/2 to the sweep's top."""
    path = Path(path)
    if not path.is_file():
        raise NoiseTotalError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseTotalError(f"{path} is not a table of numbers ({error})") from None
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise NoiseTotalError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, not rows of four")
    freqs = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(freqs) <= 0) or np.any(data[:, 2] != freqs):
        raise NoiseTotalError(f"{path} holds a value that is not a number, or frequencies that do not rise")
    _, stop, _ = NOISE_SWEEP
    if freqs[0] > FS_HALF_HZ * 1.001 or freqs[-1] < stop * 0.999:
        raise NoiseTotalError(f"{path} covers {freqs[0]:g} to {freqs[-1]:g} Hz, not {FS_HALF_HZ:g} to {stop:g} Hz")
    gm = data[:, 1] + 1j * data[:, 3]
    if np.any(np.abs(gm) <= 0):
        raise NoiseTotalError(f"{path} holds a transconductance of zero")
    return freqs, gm


def read_run(cell, text, folder):
    figures = read_figures(text, FIGURES, NoiseTotalError)
    for name in FIGURES:
        if figures[name] <= 0:
            raise NoiseTotalError(f"{cell}: {name} = {figures[name]} is not positive")
    freqs, referred, current = read_spectrum(Path(folder) / SPECTRUM_FILE)
    gm = figures["gm_eff_s"]
    transconductance = read_transconductance(Path(folder) / TRANSCONDUCTANCE_FILE)
    # In the band the loop holds each virtual ground at the input-referred noise, whatever the OTA's
    # transconductance. Above fs/2 the network sees the output current, so there the density is that
    # current over the transconductance's magnitude, which the model's transconductor turns back into it.
    above = freqs >= FS_HALF_HZ
    magnitude = np.ones(len(freqs))
    magnitude[above] = np.exp(np.interp(np.log(freqs[above]), np.log(transconductance[0]),
                                        np.log(np.abs(transconductance[1]))))
    density = np.where(above, current / magnitude ** 2, referred)
    return OtaRun(cell, freqs, density, gm, figures["gm_roll_s"] / gm, figures["cin_f"], figures["supply_a"],
                  transconductance)


def _folder(out, corner, cell):
    return Path(out) / corner.name.replace(" ", "_").replace(",", "") / cell


def run_otas(out=DEFAULT_OUT, chosen=None, workers=WORKERS, netlists=None):
    """{corner name: {integrator: OtaRun}} from one ngspice run per OTA and corner."""
    chosen = chosen or corners()
    jobs = []
    for corner in chosen:
        for integrator, cell in ota_folded.FILTER_OTAS.items():
            jobs.append((corner, integrator, cell, ota_deck(cell, corner, netlists)))

    def one(job):
        corner, integrator, cell, deck = job
        folder = _folder(out, corner, cell)
        try:
            text = ngspice.run(deck, folder)
        except ngspice.SpiceError as error:
            raise NoiseTotalError(f"{cell} at {corner.name}: {error}") from None
        return corner.name, integrator, read_run(cell, text, folder)

    result = {corner.name: {} for corner in chosen}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for name, integrator, run in pool.map(one, jobs):
            result[name][integrator] = run
    return result


# the total

@dataclass(frozen=True)
class Setting:
    network: object
    unit_farad: float
    cap_factors: dict


def setting():
    from misolt import kit as kitmod
    from misolt.filter import captable

    kit = kitmod.load()
    table = captable.design(kit=kit)
    factors = {corner.cap: kitmod.cap_corner_factor(corner.cap, kit) for corner in corners()}
    return Setting(captable.drawn_network(table), table.unit_farad, factors)


def total_at(base, corner, runs):
    """ota_noise.Result of one corner from its OTA runs {integrator: OtaRun}."""
    missing = [name for name in base.network.integrators if name not in runs]
    if missing:
        raise NoiseTotalError(f"no OTA run of {missing[0]} at {corner.name}")
    spectra = {name: (run.freqs, run.density) for name, run in runs.items()}
    gms = {name: run.gm_eff for name, run in runs.items()}
    gates = {name: run.cin for name, run in runs.items()}
    transconductances = {name: run.transconductance for name, run in runs.items()}
    triple = (corner.name, corner.temp_c, base.cap_factors[corner.cap])
    return ota_noise.input_noise(base.network, base.unit_farad, triple, spectra, gms, gates, transconductances)


@dataclass(frozen=True)
class Verdict:
    results: list
    worst_crossing: object
    misses: list


def judge(results, crossings=CROSSINGS):
    """Verdict of a list of Results: each corner's total and shares against the budget, and the worse crossing."""
    by_name = {r.corner: r for r in results}
    missing = [name for name in crossings if name not in by_name]
    if missing:
        raise NoiseTotalError(f"no result at the crossing {missing[0]}")
    chosen = [by_name[name] for name in crossings]
    worst = chosen[greatest([r.total_uv for r in chosen])[0]]
    misses = []
    for r in results:
        if r.corner in crossings and r is not worst:
            continue
        for label, value, limit in (("total", r.total_uv, ota_noise.TOTAL_SHARE_UV),
                                    ("kT/C", ota_noise.uv(r.ktc), ota_noise.KTC_SHARE_UV),
                                    ("OTA white", r.white_uv, ota_noise.WHITE_SHARE_UV),
                                    ("OTA flicker", r.flicker_uv, ota_noise.FLICKER_SHARE_UV)):
            if not value <= limit:
                misses.append((r.corner, label, value, limit))
    return Verdict(results, worst, misses)


# second method: .noise of one phase network of the OTAs themselves

def network_deck(lp, corner, runs, netlists=None):
    """Deck of one phase's network with an OTA subcircuit at every OTA and one shared bias cell.

    Each virtual ground has a noiseless leak to its own output, which sets the DC point with the OTA
    at unity gain and leaves the noise above a few kHz alone. Returns (deck, {node: label}).
    """
    circuit = lp.circuit
    labels = {node: f"n{k}" for k, node in enumerate(circuit.nodes)}
    cells = [ota_folded.FILTER_OTAS[name] for name in circuit.otas]

    # the model's circuit holds each OTA's input capacitance, which the subcircuit brings itself
    c = circuit.capacitance.copy()
    for name in circuit.otas:
        k = circuit.index(ota._ground(name))
        c[k, k] -= runs[name].cin
    lines = [f"* {CHECK_PHASE} network of bitas_lowpass with its OTAs", "* written by misolt.filter.noise_total",
             *_models(corner), ".param vcm = {vdd/2}", *_subcircuits(sorted(set(cells)), netlists)]
    lines += ota_noise.capacitor_lines(c, [labels[node] for node in circuit.nodes], ".9e")
    for k, name in enumerate(circuit.otas):
        vg, out = labels[ota._ground(name)], labels[ota._out(name)]
        nets = ota_ports({"VDD": "VDDA", "VSS": "0", "INP": "CM", "INN": vg, "OUT": out, "VBN": "IBIAS"})
        lines.append(f"xota{k} {' '.join(nets)} {ota_folded.FILTER_OTAS[name]}")
        lines.append(f"rleak{k} {vg} {out} {LEAK_OHM:g} noisy=0")
    lines += [f"XB {' '.join(bias_ports('VDDA'))} {ota_folded.BIAS_CELL}", "VDDA VDDA 0 {vdd}",
              f"IREF VDDA IBIAS {ota_folded.IBIAS_UA:g}u", "VCM CM 0 {vcm}",
              "vref ref 0 dc 0 ac 1", "rref ref 0 1k noisy=0", ".control", "set num_threads=1", "op"]
    for name in circuit.otas:
        node = labels[ota._ground(name)]
        lines += [f"noise v({node}) vref dec 20 {FS_HALF_HZ:g} {CHECK_TOP_HZ:g}", f"echo tag {node}",
                  "print onoise_total"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), labels



def model_band_power(lp, node, runs, low=FS_HALF_HZ, high=CHECK_TOP_HZ):
    """The model's noise power at node between low and high: each OTA's spectrum through its response."""
    decades = math.log10(high / low)
    grid = np.geomspace(low, high, max(3, math.ceil(decades * CHECK_POINTS_PER_DECADE)))
    values = np.column_stack([ota_noise.transconductance_at(name, runs[name].transconductance, grid)
                              for name in lp.circuit.otas])
    h = lp.responses(grid, values)[:, lp.circuit.index(node), :]
    power = np.zeros(len(grid))
    for k, name in enumerate(lp.circuit.otas):
        run = runs[name]
        density = np.exp(np.interp(np.log(grid), np.log(run.freqs), np.log(run.density)))
        power += np.abs(h[:, k]) ** 2 * density
    return float(np.trapezoid(power, grid))


def spice_band_powers(text, labels, otas):
    """{node label: integrated power} of the network deck's log, every settling node's exactly once."""
    wanted = [labels[ota._ground(name)] for name in otas]
    try:
        found = ota_noise.parse_spice(text, [(tag,) for tag in wanted])
    except ota_noise.OtaNoiseError as error:
        raise NoiseTotalError(str(error)) from None
    for tag in wanted:
        if found[tag] <= 0:
            raise NoiseTotalError(f"onoise_total of {tag} is {found[tag]}, not a positive number")
    return {tag: found[tag] ** 2 for tag in wanted}


def check_ratios(pairs, limits=CHECK_RATIO):
    """(worst ratio, passed) of [(name, network power, model power)]: the ratio farthest from 1 in log."""
    if not pairs:
        raise NoiseTotalError("no node to compare")
    ratios = []
    for name, spice, model in pairs:
        if not (spice > 0 and model > 0):
            raise NoiseTotalError(f"{name}: a power that is not positive ({spice}, {model})")
        ratios.append(spice / model)
    worst = ratios[greatest([abs(math.log(r)) for r in ratios])[0]]
    return worst, limits[0] <= worst <= limits[1]


def second_method(base, corner, runs, folder, netlists=None):
    """[(integrator, network power, model power)] of the settling nodes of CHECK_PHASE above fs/2."""
    gms = {name: run.gm_eff for name, run in runs.items()}
    gates = {name: run.cin for name, run in runs.items()}
    conditions = noise.Conditions(base.unit_farad, corner.temp_c, base.cap_factors[corner.cap])
    analysis = ota_noise.Analysis(base.network, conditions, gms, gates)
    lp = analysis.loops[CHECK_PHASE]
    deck, labels = network_deck(lp, corner, runs, netlists)
    try:
        with ngspice.guard(SECOND_METHOD_GUARD_S):
            text = ngspice.run(deck, folder)
    except ngspice.SpiceError as error:
        raise NoiseTotalError(f"the second method cannot run: {error}") from None
    group = ota.PHASES[CHECK_PHASE]
    spice = spice_band_powers(text, labels, lp.circuit.otas)
    return [(name, spice[labels[ota._ground(name)]], model_band_power(lp, ota._ground(name), runs))
            for name in lp.circuit.otas if name in group]


# report

def report(out=DEFAULT_OUT, stream=sys.stdout, check=True, netlists=None):
    """Print the totals; True where every figure is within its share and the second method agrees.

    netlists: a folder of CELL.spice for the bias cell and the filter's OTAs, for example the
    extracted netlists of ``signoff extract signoff/ota.toml``; by default ota_folded's schematics.
    """
    def say(text=""):
        print(text, file=stream)

    base = setting()
    chosen = corners()
    runs = run_otas(out, chosen, netlists=netlists)
    names = list(base.network.integrators)
    say(f"Noise of bitas_lowpass with the OTAs' own spectra (commit {noise_time.commit()}), "
        f"input-referred uV rms, 0 to {ota_noise.EDGE_HZ / 1e3:g} kHz")
    say("OTA cells: " + ", ".join(f"{k} {v}" for k, v in ota_folded.FILTER_OTAS.items())
        + (f", netlists from {netlists}" if netlists is not None else ", schematics of misolt.blocks.ota_folded"))
    say()
    say(f"  {'corner':22s} " + " ".join(f"{'gm ' + n:>9s}" for n in names) + "   (mS)")
    for corner in chosen:
        say(f"  {corner.name:22s} " + " ".join(f"{runs[corner.name][n].gm_eff * 1e3:9.4f}" for n in names))
    say(f"  {'corner':22s} " + " ".join(f"{'roll ' + n:>9s}" for n in names)
        + f"   (gm at {ROLL_HZ / 1e6:g} MHz over gm at {GM_HZ / 1e3:g} kHz)")
    for corner in chosen:
        say(f"  {corner.name:22s} " + " ".join(f"{runs[corner.name][n].gm_roll:9.3f}" for n in names))
    say(f"  {'corner':22s} " + " ".join(f"{'Cin ' + n:>9s}" for n in names) + "   (pF)")
    for corner in chosen:
        say(f"  {corner.name:22s} " + " ".join(f"{runs[corner.name][n].cin * 1e12:9.3f}" for n in names))
    say()

    results = [total_at(base, corner, runs[corner.name]) for corner in chosen]
    say(f"  {'corner':22s} {'kind':8s} " + " ".join(f"{n:>7s}" for n in names) + f" {'share':>8s}")
    for r in results:
        say(f"  {r.corner:22s} {'white':8s} " + " ".join(f"{ota_noise.uv(r.white[n]):7.2f}" for n in names)
            + f" {r.white_uv:8.2f}")
        say(f"  {'':22s} {'flicker':8s} " + " ".join(f"{ota_noise.uv(r.flicker[n]):7.2f}" for n in names)
            + f" {r.flicker_uv:8.2f}")
    say()
    say(f"  {'corner':22s} {'kT/C':>7s} {'white':>7s} {'flicker':>7s} {'total':>7s}")
    for r in results:
        say(f"  {r.corner:22s} {ota_noise.uv(r.ktc):7.2f} {r.white_uv:7.2f} {r.flicker_uv:7.2f} {r.total_uv:7.2f}")
    verdict = judge(results)
    say(f"worst crossing: {verdict.worst_crossing.corner}, total {verdict.worst_crossing.total_uv:.2f} uV")
    say(f"shares: kT/C {ota_noise.KTC_SHARE_UV:g}, OTA white {ota_noise.WHITE_SHARE_UV:g}, OTA flicker "
        f"{ota_noise.FLICKER_SHARE_UV:g}, total {ota_noise.TOTAL_SHARE_UV:g} uV")
    for corner, label, value, limit in verdict.misses:
        say(f"MISS {corner}: {label} {value:.2f} uV above {limit:g} uV")
    passed = not verdict.misses

    if check:
        corner = next(c for c in chosen if c.name == CHECK_CORNER)
        pairs = second_method(base, corner, runs[corner.name], Path(out) / "second_method", netlists)
        say()
        say(f"Second method at {corner.name}: .noise of the {CHECK_PHASE} network built from the OTAs, "
            f"power above {FS_HALF_HZ / 1e3:g} kHz at each settling virtual ground, against the model")
        for name, spice, model in pairs:
            say(f"  {name:4s} network {math.sqrt(spice) * 1e6:8.3f} uV, model {math.sqrt(model) * 1e6:8.3f} uV, "
                f"ratio of powers {spice / model:.3f}")
        worst, agreed = check_ratios(pairs)
        say(f"worst ratio {worst:.3f}, limits {CHECK_RATIO[0]:.3f} to {CHECK_RATIO[1]:.3f}: "
            + ("agreed" if agreed else "FAILED"))
        passed = passed and agreed
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="run folders")
    parser.add_argument("--no-check", action="store_true", help="leave out the second method")
    parser.add_argument("--netlists", type=Path, default=None,
                        help="folder of CELL.spice for ota_bias and the filter's OTAs (default: the schematics)")
    args = parser.parse_args(argv)
    try:
        passed = report(args.out, check=not args.no_check, netlists=args.netlists)
    except (NoiseTotalError, ota_noise.OtaNoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
