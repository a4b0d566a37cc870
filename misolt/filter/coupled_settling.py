"""Coupled settling of bitas_lowpass's five integrators with the transistor-level OTAs, a study outside CI.

The behavioural deck of misolt.filter.behavioural, at the capacitor table's
drawn ratios times a capacitor corner's factor, has its VCVS OTAs, clock and
stimulus replaced: each OTA by an instance of its cell from
misolt.blocks.ota_folded with the shared bias cell, and the clock by one of
45 % or 55 % duty in which one phase of one period stays closed for many
microseconds. An ideal run of the same deck picks, for each integrator and
phase in which it takes charge, the stimulus and period of its largest step.
`python -m misolt.filter.coupled_settling --out DIR` runs the study, and
`--second-method` the same deck with VCCS OTAs against a hand figure and
misolt.filter.ota's phase circuit.

The filter runs from reset with a full-scale stimulus, and in the chosen period
the settling phase of interest (phase 2 for V1', V3 and V5', phase 1 for I2 and
I4, and phase 1 for V1' too, which takes its delayed input branch's charge
there) is stretched while every earlier edge stays as in normal clocking. With
t0 the closing edge of that phase's switches and t_end the end of the stretched
phase, where the output has settled, the residual is |v(t0 + window) - v(t_end)|
/ |v(t_end) - v(t0)|, with v(t0) read just before the switches close. The
window is the time that the clock leaves the phase at the run's duty (about
407 ns for the shorter phase), and every residual on a step of at least 10 mV
is held against 3.98e-3 (architecture, section OTA). Each stretched run judges
every integrator that settles in its phase, not only the ones whose largest
ideal step it was chosen for, because the transistor-level OTAs' errors need
not be largest where the ideal steps are.
"""

import argparse
import contextlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import linalg

from misolt import kit as kitmod
from misolt.blocks import ota_folded
from misolt.filter import behavioural, captable, network, ota, zmodel
from misolt.measure import ngspice

PERIOD_S = behavioural.PERIOD_S
FS_HZ = behavioural.FS_HZ
AMPLITUDE_V = behavioural.AMPLITUDE_V

RESIDUAL_LIMIT = 3.98e-3
LEAST_STEP_V = 10e-3

# The clock generator's largest non-overlap (at ss), the early phases' lead and
# the edges, which the window loses from its CLK level (architecture, section
# Clock generator); 45 % duty leaves about 407 ns.
NONOVERLAP_S = 25e-9
EARLY_LEAD_S = 2e-9
EDGES_S = 5e-9
DUTIES = (0.45, 0.55)

# the deck's own phase edges, with the switch turning at the middle
RAMP_S = behavioural.EDGE_S

# RST covers the operating point and one whole period of the phases.
RESET_PERIODS = 2
# periods after reset in which the ideal run looks for the largest steps
SCOUT_PERIODS = 320
STEP_RESOLUTION_V = 1e-7
STRETCH_S = 10e-6
# a stretched run keeps its waveforms from this long before t0
RECORD_BEFORE_S = 50e-9
# The output must not move by more than this part of its step over the last
# TAIL_S of the stretched phase, or t_end is not a settled reference.
TAIL_S = 2e-6
DRIFT_LIMIT = 1e-4

# transient controls of the study runs
TMAX_S = 5e-9
RELTOL = 1e-4
# Phase 2 kicks the holding OTAs of I2 and I4 by about half a volt, and while
# they slew back ngspice stopped with a time step too small (reported on the
# bias cell's IBIAS line) at the default truncation tolerance. A tighter one,
# and 1 fF from every node to ground, far below any capacitor of the network,
# let the in-band runs pass.
TRTOL = 1
CSHUNT_F = 1e-15
# The in-band runs take five to six minutes of one core, longer than the crash
# guard of misolt.measure.ngspice, which its finish reads at each call. The
# study raises it for its own runs and sets it back afterwards.
CRASH_GUARD_S = 1800
WORKERS = 3

VCCS_GAIN = 1e6
OUTPUT_LOAD_F = ota.OUTPUT_LOAD_F

PHASE_LABELS = {"PHI1": "phase 1", "PHI2": "phase 2"}
# the phase in which the OTA targets settle each integrator
OWN_PHASE = {name: phase for phase, label in PHASE_LABELS.items() for name in ota.PHASES[label]}

# The bias cell's IBIAS port is its NMOS diode's gate line, which every OTA takes as VBN.
BIAS_LINES = {"VBN": "IBIAS"}
SUPPLY_NETS = {"VDD": "VDD", "VSS": "0"}

DEFAULT_OUT = Path("build") / "study" / "coupled_settling"
DEFAULT_SPICE = Path("build") / "spice"
COMMITTED_TABLE = Path(__file__).resolve().parents[2] / "views" / "bitas_lowpass_caps.csv"
WAVES_FILE = "waves.txt"


class SettlingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    capacitors: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", "typ", 3.3, 27.0),
    "ss": Corner("ss", "ss", "wcs", 3.0, 85.0),
    "ff": Corner("ff", "ff", "bcs", 3.6, -40.0),
}


@dataclass(frozen=True)
class Stimulus:
    """VIN about VCM, amplitude cos(2 pi freq m / fs) in period m after reset, held from 20 ns after its falling CLK edge."""
    name: str
    freq: float
    amplitude: float = AMPLITUDE_V

    def value(self, m):
        return self.amplitude * math.cos(2 * math.pi * self.freq * m / FS_HZ)


# a step, an out-of-band tone near fs/2 and an in-band tone at the passband edge
STIMULI = (
    Stimulus("step", 0.0),
    Stimulus("outband", FS_HZ * 31 / 64),
    Stimulus("inband", captable.FC_HZ),
)


def window(duty, phase):
    """The time that the clock leaves a phase at a CLK duty, from its switches' closing to its early phase's opening."""
    if not 0 < duty < 1:
        raise SettlingError(f"duty {duty!r} is not inside 0 to 1")
    share = duty if phase == "PHI2" else 1 - duty
    return share * PERIOD_S - NONOVERLAP_S - EARLY_LEAD_S - EDGES_S


def duty_label(duty):
    return f"{round(duty * 100):d}"


# clock

@dataclass(frozen=True)
class Clock:
    """Phase 1 while CLK is low from each whole period, phase 2 while it is high; one phase may stay closed to the end.

    periods counts the normal periods of a run without a stretched phase.
    stretched is (phase, period) whose switches close and stay closed for
    STRETCH_S, after which the run ends.
    """
    duty: float
    periods: int = 0
    stretched: tuple = ()

    def __post_init__(self):
        window(self.duty, "PHI1")
        if self.stretched:
            phase, period = self.stretched
            if phase not in PHASE_LABELS or not isinstance(period, int) or period < RESET_PERIODS:
                raise SettlingError(f"stretched phase {self.stretched!r} is not a phase in a period after reset")
        elif not isinstance(self.periods, int) or self.periods <= RESET_PERIODS:
            raise SettlingError(f"{self.periods!r} periods leave none after reset")

    def start(self, phase, n):
        return n * PERIOD_S if phase == "PHI1" else (n + 1 - self.duty) * PERIOD_S

    def closing(self, phase, n):
        return self.start(phase, n) + NONOVERLAP_S

    def early_opening(self, phase, n):
        return self.closing(phase, n) + window(self.duty, phase)

    def opening(self, phase, n):
        return self.early_opening(phase, n) + EARLY_LEAD_S

    def t0(self):
        """Closing edge of the stretched phase, or the end of a run without one."""
        if self.stretched:
            return self.closing(*self.stretched)
        return self.periods * PERIOD_S

    def stop(self):
        return self.t0() + STRETCH_S if self.stretched else self.t0()

    def last_period(self):
        return self.stretched[1] if self.stretched else self.periods - 1

    def events(self, name):
        """(initial level, [(instant, level)]) of a clock source: its edges before t0 and the stretched closing."""
        cut = self.t0()
        if name == "VCLK":
            edges = []
            for n in range(self.last_period() + 2):
                if n:
                    edges.append((n * PERIOD_S, 0.0))
                edges.append((self.start("PHI2", n), 1.0))
            return 0.0, [(t, level) for t, level in edges if t < cut]
        phases = {"VPHI1": ("PHI1", False), "VPHI1E": ("PHI1", True), "VPHI2": ("PHI2", False),
                  "VPHI2E": ("PHI2", True)}
        if name not in phases:
            raise SettlingError(f"clock source {name} is not one of {sorted(phases) + ['VCLK']}")
        phase, early = phases[name]
        edges = []
        for n in range(self.last_period() + 1):
            edges.append((self.closing(phase, n), 1.0))
            edges.append((self.early_opening(phase, n) if early else self.opening(phase, n), 0.0))
        kept = [(t, level) for t, level in edges if t < cut]
        if self.stretched and self.stretched[0] == phase:
            kept.append((cut, 1.0))
        return 0.0, kept


def _number(value):
    return f"{value:.12g}"


def pwl(initial, edges, high=behavioural.VDD_V):
    """PWL text of a source that turns at the middle of each RAMP_S edge; levels are fractions of high."""
    points = [(0.0, initial)]
    level = initial
    for instant, new in edges:
        before = instant - RAMP_S / 2
        if before <= points[-1][0]:
            raise SettlingError(f"the edge at {instant!r} s comes too close to the one before it")
        points.append((before, level))
        points.append((instant + RAMP_S / 2, new))
        level = new
    return "PWL(" + " ".join(f"{_number(t)} {_number(v * high)}" for t, v in points) + ")"


def clock_lines(clock, names):
    lines = []
    for name in names:
        initial, edges = clock.events(name)
        node = name[1:]
        lines.append(f"{name} {node} 0 {pwl(initial, edges)}")
    return lines


def reset_line():
    return f"VRST RST 0 {pwl(1.0, [(RESET_PERIODS * PERIOD_S, 0.0)])}"


def vin_line(clock, stimulus):
    """VIN about VCM, stepped HOLD_STEP_S after each falling CLK edge before t0 and held from there."""
    edges = []
    for n in range(RESET_PERIODS, clock.last_period() + 2):
        instant = n * PERIOD_S + behavioural.HOLD_STEP_S
        if instant < clock.t0():
            edges.append((instant, stimulus.value(n - RESET_PERIODS)))
    return f"VVIN VIN VCM {pwl(0.0, edges, high=1.0)}"


# amplifiers

def subcircuit_ports(path, cell):
    """Ports of cell's .subckt line in the netlist at path; a missing file or cell raises."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path} is missing; make spice writes it")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return tuple(fields[2:])
    raise SettlingError(f"{path} holds no .subckt {cell}")


def ota_nets(integrator, ota_ports=ota_folded.OTA_PORTS, bias_ports=ota_folded.BIAS_PORTS):
    """The nets of one OTA instance, port by port; a port that the deck cannot connect raises."""
    nets = []
    for port in ota_ports:
        if port in SUPPLY_NETS:
            nets.append(SUPPLY_NETS[port])
        elif port == "INP":
            nets.append(network.GROUND)
        elif port == "INN":
            nets.append(integrator.vg)
        elif port == "OUT":
            nets.append(integrator.output)
        elif port in bias_ports:
            nets.append(bias_net(port))
        elif port in BIAS_LINES and BIAS_LINES[port] in bias_ports:
            nets.append(bias_net(BIAS_LINES[port]))
        else:
            raise SettlingError(f"OTA port {port} of {integrator.ota} is no supply, signal or bias port of "
                                f"{ota_folded.BIAS_CELL} ({', '.join(bias_ports)}); the deck cannot connect it")
    return nets


def bias_net(port):
    return f"BIAS_{port}"


def bias_lines(bias_ports=ota_folded.BIAS_PORTS):
    """The bias cell's instance and its reference current into IBIAS."""
    if "IBIAS" not in bias_ports:
        raise SettlingError(f"{ota_folded.BIAS_CELL} has no IBIAS port for its reference current")
    nets = [SUPPLY_NETS.get(port, bias_net(port)) for port in bias_ports]
    return [
        f"XBIAS {' '.join(nets)} {ota_folded.BIAS_CELL}",
        f"IREF VDD {bias_net('IBIAS')} {_number(ota_folded.IBIAS_UA * 1e-6)}",
    ]


class TransistorOtas:
    """Each integrator's OTA cell from FILTER_OTAS, connected by port name, with the shared bias cell."""

    def __init__(self, spice_dir=DEFAULT_SPICE, ota_ports=ota_folded.OTA_PORTS, bias_ports=ota_folded.BIAS_PORTS,
                 cells=ota_folded.FILTER_OTAS):
        self.spice_dir = Path(spice_dir).resolve()
        self.ota_ports = tuple(ota_ports)
        self.bias_ports = tuple(bias_ports)
        self.cells = dict(cells)
        self.kit = True

    def netlist(self, cell):
        return self.spice_dir / f"{cell}.spice"

    def check(self, description):
        """Every cell's netlist is built with the ports that the deck connects."""
        for cell, ports in [(ota_folded.BIAS_CELL, self.bias_ports)] + \
                [(self._cell(i), self.ota_ports) for i in description.integrators]:
            found = subcircuit_ports(self.netlist(cell), cell)
            if found != ports:
                raise SettlingError(f"{self.netlist(cell)} has ports {' '.join(found)}, not {' '.join(ports)}; "
                                    "make spice rebuilds it")

    def _cell(self, integrator):
        if integrator.name not in self.cells:
            raise SettlingError(f"no OTA cell for integrator {integrator.name}")
        return self.cells[integrator.name]

    def replace(self, text, description):
        return replace_otas(text, description, self.lines)

    def includes(self, description):
        cells = [ota_folded.BIAS_CELL] + list(dict.fromkeys(self._cell(i) for i in description.integrators))
        return [f".include {self.netlist(cell)}" for cell in cells]

    def common(self):
        return bias_lines(self.bias_ports)

    def lines(self, integrator):
        nets = ota_nets(integrator, self.ota_ports, self.bias_ports)
        return [f"X{integrator.ota} {' '.join(nets)} {self._cell(integrator)}"]

    def describe(self):
        return "OTA cells of misolt.blocks.ota_folded with their bias cell"


class VccsOtas:
    """One-pole transconductors: gm from VCM minus the virtual ground into the output, and gm / gain to VCM."""

    def __init__(self, gms, gain=VCCS_GAIN):
        self.gms = dict(gms)
        self.gain = gain
        self.kit = False

    def check(self, description):
        for i in description.integrators:
            if i.name not in self.gms:
                raise SettlingError(f"no gm for integrator {i.name}")

    def replace(self, text, description):
        return replace_otas(text, description, self.lines)

    def includes(self, description):
        return []

    def common(self):
        return []

    def lines(self, integrator):
        gm = self.gms[integrator.name]
        out, vg, ground = integrator.output, integrator.vg, network.GROUND
        return [f"G{integrator.ota} {out} {ground} {vg} {ground} {_number(gm)}",
                f"R{integrator.ota} {out} {ground} {_number(self.gain / gm)}"]

    def describe(self):
        return "one-pole VCCS OTAs of gm " + ", ".join(f"{k} {v * 1e3:.4g} mS" for k, v in self.gms.items())


class IdealOtas:
    """The behavioural deck's own VCVS OTAs, left in place."""
    kit = False

    def check(self, description):
        pass

    def includes(self, description):
        return []

    def common(self):
        return []

    def replace(self, text, description):
        return text

    def describe(self):
        return f"the behavioural deck's VCVS OTAs of gain {behavioural.OTA_GAIN:g}"


# deck

def _replace(lines, names, new, what):
    """lines with the one line of each element in names replaced by new, at the first one's place."""
    found = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0] in names]
    got = [lines[k].split()[0] for k in found]
    if sorted(got) != sorted(names):
        raise SettlingError(f"the behavioural deck's {what} lines are {got}, not one each of {list(names)}")
    first = found[0]
    kept = [line for k, line in enumerate(lines) if k not in found]
    index = first - sum(1 for k in found if k < first)
    return kept[:index] + list(new) + kept[index:]


def replace_otas(text, description, writer):
    """The deck text with each integrator's VCVS OTA line replaced by writer(integrator)'s lines."""
    lines = text.split("\n")
    for integrator in description.integrators:
        lines = _replace(lines, [f"E{integrator.ota}"], writer(integrator), f"{integrator.name} OTA")
    left = [line for line in lines if line[:1].upper() == "E"]
    if left:
        raise SettlingError(f"a VCVS is left in the deck: {left[0]!r}")
    return "\n".join(lines)


def scaled(description, factor):
    """The description with its unit capacitance at a capacitor corner's factor."""
    if not (isinstance(factor, float) and 0.5 < factor < 2):
        raise SettlingError(f"capacitor factor {factor!r} is not a corner's")
    return replace(description, unit_farad=description.unit_farad * factor)


def saved_nets(description, grounds=False):
    nets = ["VIN"] + [i.output for i in description.integrators]
    return nets + [i.vg for i in description.integrators] if grounds else nets


def record_start(clock):
    return max(0.0, clock.t0() - RECORD_BEFORE_S) if clock.stretched else 0.0


def record_block(description, clock, grounds=False):
    nodes = " ".join(f"v({n})" for n in saved_nets(description, grounds))
    return [
        behavioural.BLOCK_START,
        f".tran {_number(RAMP_S)} {_number(clock.stop())} {_number(record_start(clock))} {_number(TMAX_S)}",
        f".save {nodes}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES_FILE} {nodes}",
        ".endc",
        behavioural.BLOCK_END,
    ]


def deck(description, clock, stimulus, corner, amplifier, factor=None, grounds=False):
    """The study deck: the behavioural deck of the scaled description with OTAs, clock and stimulus replaced."""
    amplifier.check(description)
    if factor is None:
        factor = kitmod.cap_corner_factor(corner.capacitors) if amplifier.kit else 1.0
    sized = scaled(description, factor)
    text = behavioural.deck_text(sized, behavioural.default_stimulus(), title="bitas_coupled_settling")
    lines = amplifier.replace(text, sized).split("\n")

    # title and header
    blank = lines.index("")
    what = f"{PHASE_LABELS[clock.stretched[0]]} of period {clock.stretched[1]} stretched" if clock.stretched \
        else f"{clock.periods} periods"
    header = [
        "bitas_coupled_settling: switched network of bitas_lowpass with its OTAs, a study deck that is never signed off",
        "* Generated by misolt.filter.coupled_settling from the behavioural deck of misolt.filter.behavioural,",
        f"* with {amplifier.describe()}, ideal switches, and capacitors at the table's",
        f"* drawn ratios of {sized.unit_farad * 1e15:.4f} fF units ({factor:.4g} times the table's unit). The phases",
        "* swing 0 to 3.3 V at every corner, since they drive only the ideal switches.",
        f"* CLK duty {duty_label(clock.duty)} %, {what}, VIN {stimulus.name} ({stimulus.freq:.6g} Hz).",
    ]
    if amplifier.kit:
        header += [*ngspice.kit_header(corner.process, corner.vdd, corner.temp),
                   f".lib cornerCAP.lib cap_{corner.capacitors}", *amplifier.includes(sized)]
    lines = header + lines[blank:]

    # supplies, clock, reset
    lines = _replace(lines, ["VVCM"], [f"VVCM {network.GROUND} 0 {_number(corner.vdd / 2)}"], "VCM")
    names = [line.split()[0] for line in behavioural.clock_lines()]
    lines = _replace(lines, names, clock_lines(clock, names), "clock")
    lines = _replace(lines, ["VRST"], [reset_line()], "reset")
    supply = [f"VVDD VDD 0 {_number(corner.vdd)}", *amplifier.common(),
              f"CLOAD {description.integrator(zmodel.OUTPUT).output} 0 {_number(OUTPUT_LOAD_F)}"]
    index = lines.index("* integrators")
    lines = lines[:index] + ["* supply, bias and the output's load", *supply, ""] + lines[index:]
    options = [k for k, line in enumerate(lines) if line.startswith(".options")]
    if len(options) != 1:
        raise SettlingError("the behavioural deck has no single .options line")
    lines[options[0]] += f" reltol={_number(RELTOL)} trtol={_number(TRTOL)} cshunt={_number(CSHUNT_F)}"

    # stimulus and record
    start = lines.index(behavioural.BLOCK_START)
    end = lines.index(behavioural.BLOCK_END)
    block = record_block(description, clock, grounds)
    lines = lines[:start] + block[:1] + [vin_line(clock, stimulus)] + block[1:] + lines[end + 1:]
    return "\n".join(lines)


# waveforms

@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    values: dict

    def at(self, net, instant):
        # ngspice prints the last time point to 12 digits, which may fall just short of the stop time
        slack = 1e-9 * abs(self.time[-1])
        if not self.time[0] <= instant <= self.time[-1] + slack:
            raise SettlingError(f"{instant!r} s lies outside the waveform's {float(self.time[0])!r} to "
                                f"{float(self.time[-1])!r} s")
        return float(np.interp(instant, self.time, self.values[net]))


def read_waves(path, nets, stop, first=0.0):
    """The waveforms of nets from a run's wrdata file, which must hold first to stop; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise SettlingError(f"{path} is empty")
    lines = text.splitlines()
    wanted = ["time"] + [f"v({n.lower()})" for n in nets]
    header = [h.lower() for h in lines[0].split()]
    if header != wanted:
        raise SettlingError(f"{path} has columns {lines[0].split()}, not {wanted}")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise SettlingError(f"line {k} of {path} has {len(fields)} columns, not {len(wanted)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise SettlingError(f"line {k} of {path} is not numbers: {line.strip()!r}") from None
    if len(rows) < 3:
        raise SettlingError(f"{path} holds {len(rows)} time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SettlingError(f"{path} holds a value that is not finite")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise SettlingError(f"{path}: time runs backwards")
    if times[0] > first:
        raise SettlingError(f"{path} begins at {times[0]!r} s, after {first!r} s")
    if times[-1] < stop * (1 - 1e-9):
        raise SettlingError(f"{path} ends at {times[-1]!r} s, before the run's end at {stop!r} s")
    return Waves(times, {n: data[:, k + 1] for k, n in enumerate(nets)})


# residual

@dataclass(frozen=True)
class Settling:
    start: float       # before the switches close
    at_window: float
    end: float
    drift: float       # the last TAIL_S's move over the step

    @property
    def step(self):
        return self.end - self.start

    @property
    def residual(self):
        if self.step == 0:
            return math.inf
        return abs(self.at_window - self.end) / abs(self.step)


def settling(waves, net, t0, window_s, t_end, tail=TAIL_S):
    """The Settling of net in a phase whose switches close at t0, judged at t0 + window_s against t_end."""
    if not 0 < window_s < t_end - t0 - tail:
        raise SettlingError(f"window {window_s!r} s does not fit the stretched phase of {t_end - t0!r} s")
    start = waves.at(net, t0 - RAMP_S / 2)
    end = waves.at(net, t_end)
    step = end - start
    drift = abs(end - waves.at(net, t_end - tail)) / abs(step) if step else math.inf
    return Settling(start, waves.at(net, t0 + window_s), end, drift)


@dataclass(frozen=True)
class Case:
    """An integrator that takes charge in a phase."""
    integrator: str
    phase: str

    def own(self):
        return OWN_PHASE.get(self.integrator) == self.phase

    def label(self):
        """The integrator's tag, with the phase unless it is the one the OTA targets settle it in."""
        tag = network.tag(self.integrator)
        return tag if self.own() else f"{tag}_{self.phase.lower()}"


def cases(description):
    """Every (integrator, phase) in which a branch transfers charge into the integrator, own phases first."""
    found = []
    for branch in description.branches:
        if branch.transfer:
            case = Case(branch.model.into, branch.transfer)
            if case not in found:
                found.append(case)
    order = list(zmodel.NODES)
    return sorted(found, key=lambda c: (not c.own(), c.phase != "PHI2", order.index(c.integrator)))


@dataclass(frozen=True)
class Row:
    case: Case
    duty: float
    corner: str
    window: float
    settling: Settling = None
    error: str = ""
    run: str = ""
    seconds: float = math.nan
    ideal_step: float = math.nan
    period: int = 0
    stimulus: str = ""
    chosen: bool = True

    @property
    def residual(self):
        return self.settling.residual if self.settling else math.nan

    @property
    def step(self):
        return self.settling.step if self.settling else math.nan

    def small(self, least_step=LEAST_STEP_V):
        return not abs(self.step) >= least_step

    def judged(self, least_step=LEAST_STEP_V):
        """A chosen row always is; a row read in another case's run is unless its step is under least_step."""
        return self.chosen or bool(self.error) or self.settling is None or not self.small(least_step)

    def failures(self, limit=RESIDUAL_LIMIT, least_step=LEAST_STEP_V, drift_limit=DRIFT_LIMIT):
        if self.error:
            return [self.error]
        if self.settling is None:
            return ["no waveform was read"]
        if not self.judged(least_step):
            return []
        found = []
        if self.small(least_step):
            found.append(f"step {self.step * 1e3:.3f} mV is under {least_step * 1e3:g} mV, too small to judge")
        if not self.settling.drift <= drift_limit:
            found.append(f"the output still moves by {self.settling.drift:.2e} of its step in the last "
                         f"{TAIL_S * 1e6:g} us, more than {drift_limit:g}")
        if not self.residual <= limit:
            found.append(f"residual {self.residual:.4e} is above {limit:g}")
        return found

    def name(self):
        return f"residual_{self.case.label()}_{duty_label(self.duty)}_{self.corner}"


def worst(rows):
    """The row with the greatest residual; a row without a finite residual counts as the worst."""
    if not rows:
        raise SettlingError("no rows to judge")
    return max(rows, key=lambda r: r.residual if math.isfinite(r.residual) else math.inf)


# the ideal run that picks stimuli and periods

@dataclass(frozen=True)
class Choice:
    case: Case
    stimulus: Stimulus
    period: int
    step: float


def _resolved(step):
    return round(abs(step) / STEP_RESOLUTION_V)


def phase_steps(waves, clock, net, phase):
    """{period: output step from before the phase's closing to before its early opening} of every period after reset."""
    steps = {}
    for n in range(RESET_PERIODS, clock.periods):
        steps[n] = waves.at(net, clock.early_opening(phase, n) - RAMP_S / 2) - \
            waves.at(net, clock.closing(phase, n) - RAMP_S / 2)
    return steps


def choose(steps_by_stimulus, chosen_cases, sign=0):
    """For each case the Choice of its largest step, or of its largest step of one sign (+1 or -1).

    steps_by_stimulus: {stimulus: {case: {period: step}}}. Steps are compared
    at STEP_RESOLUTION_V, and of equal ones the earlier stimulus, then the
    earlier period, is taken, so that the last bits of the ideal runs do not
    decide between tones that repeat a value exactly. With a sign, a case that
    has no step of that sign is left out.
    """
    choices = {}
    for case in chosen_cases:
        best = None
        for stimulus, steps in steps_by_stimulus.items():
            if case not in steps:
                raise SettlingError(f"no steps of {case.integrator} in {PHASE_LABELS[case.phase]} for {stimulus.name}")
            for period, step in sorted(steps[case].items()):
                if not math.isfinite(step):
                    raise SettlingError(f"step {step!r} of {case.integrator} in period {period} is not finite")
                if sign and not step * sign > 0:
                    continue
                if best is None or _resolved(step) > _resolved(best.step):
                    best = Choice(case, stimulus, period, step)
        if best is None and not sign:
            raise SettlingError(f"no step of {case.integrator} was found")
        if best is not None:
            choices[case] = best
    return choices


def choose_both_signs(steps_by_stimulus, chosen_cases, least_step=LEAST_STEP_V):
    """[Choice] of each case's largest rising and largest falling step, each at least least_step.

    A step of one sign kicks the OTA's output the other way in a phase where the
    output carries no load and rides on its virtual ground's jump, so an OTA whose
    pull-down is weaker than its pull-up can fail on a step that is not the
    case's largest of all.
    """
    found = []
    for sign in (1, -1):
        for case, choice in choose(steps_by_stimulus, chosen_cases, sign).items():
            if abs(choice.step) >= least_step:
                found.append(choice)
    if not found:
        raise SettlingError(f"no step of {least_step * 1e3:g} mV or more was found")
    order = list(chosen_cases)
    return sorted(found, key=lambda c: (order.index(c.case), c.step < 0))


def scout(description, out, duty=DUTIES[0], stimuli=STIMULI, periods=SCOUT_PERIODS, workers=WORKERS):
    """({stimulus: {case: {period: step}}}, {case: Choice}) from the ideal deck over periods after reset.

    The ideal OTAs settle at once, so the steps are those of either duty.
    """
    clock = Clock(duty, RESET_PERIODS + periods)
    jobs = [(deck(description, clock, s, CORNERS["tt"], IdealOtas()), Path(out) / f"ideal_{s.name}") for s in stimuli]
    results = run_all(jobs, workers)
    steps = {}
    for stimulus, (folder, seconds, error) in zip(stimuli, results):
        if error:
            raise SettlingError(f"the ideal run of {stimulus.name} failed: {error}")
        waves = read_waves(Path(folder) / WAVES_FILE, saved_nets(description), clock.stop())
        steps[stimulus] = {case: phase_steps(waves, clock, description.integrator(case.integrator).output, case.phase)
                           for case in cases(description)}
    return steps, choose_both_signs(steps, cases(description))


# runs

def run_all(jobs, workers=WORKERS):
    """Runs [(deck, folder)] with at most workers ngspice at once; [(folder, seconds, error)] in order."""
    if not 1 <= workers <= WORKERS:
        raise SettlingError(f"{workers!r} workers; at most {WORKERS} ngspice runs at once")

    def one(job):
        text, folder = job
        began = time.monotonic()
        try:
            ngspice.run(text, folder)
            error = ""
        except (ngspice.SpiceError, OSError) as failure:
            error = str(failure)
        return folder, time.monotonic() - began, error

    with longer_guard(), ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


@contextlib.contextmanager
def longer_guard(seconds=CRASH_GUARD_S):
    kept = ngspice.CRASH_GUARD_S
    ngspice.CRASH_GUARD_S = max(kept, seconds)
    try:
        yield
    finally:
        ngspice.CRASH_GUARD_S = kept


@dataclass(frozen=True)
class Job:
    phase: str
    stimulus: Stimulus
    period: int
    duty: float
    corner: Corner
    cases: tuple
    # integrators that settle in the same phase but were chosen for another run
    others: tuple = ()

    def folder(self, out):
        return Path(out) / self.corner.name / f"duty{duty_label(self.duty)}" / \
            f"{self.phase.lower()}_{self.stimulus.name}_p{self.period}"

    def clock(self):
        return Clock(self.duty, stretched=(self.phase, self.period))


def plan(choices, duties, corners):
    """One stretched run per corner, duty and distinct (phase, stimulus, period) of the [Choice]."""
    groups = {}
    for choice in choices:
        found = groups.setdefault((choice.case.phase, choice.stimulus, choice.period), [])
        if choice.case not in found:
            found.append(choice.case)
    every = list(dict.fromkeys(choice.case for choice in choices))
    jobs = []
    for corner in corners:
        for duty in duties:
            for (phase, stimulus, period), found in groups.items():
                others = tuple(c for c in every if c.phase == phase and c not in found)
                jobs.append(Job(phase, stimulus, period, duty, corner, tuple(found), others))
    return jobs


def evaluate(job, description, folder, seconds, error, ideal_steps=None, grounds=False):
    """The Rows of a finished run, one per case that it was chosen for and one per other case of its phase.

    ideal_steps: {case: step} of the ideal run in the job's stimulus and period.
    """
    clock = job.clock()
    window_s = window(job.duty, job.phase)
    waves = None
    if not error:
        try:
            waves = read_waves(Path(folder) / WAVES_FILE, saved_nets(description, grounds), clock.stop(),
                               clock.t0() - RAMP_S / 2)
        except SettlingError as failure:
            error = str(failure)
    rows = []
    for case in job.cases + job.others:
        row = Row(case, job.duty, job.corner.name, window_s, run=str(folder), seconds=seconds,
                  ideal_step=(ideal_steps or {}).get(case, math.nan), period=job.period,
                  stimulus=job.stimulus.name, chosen=case in job.cases)
        if error:
            rows.append(replace(row, error=f"run failed: {error}"))
            continue
        try:
            result = settling(waves, description.integrator(case.integrator).output, clock.t0(), window_s,
                              clock.stop())
        except SettlingError as failure:
            rows.append(replace(row, error=str(failure)))
            continue
        rows.append(replace(row, settling=result))
    return rows


def committed_description():
    """The switched network of the capacitor table, which must be the committed view's."""
    table = captable.design()
    if not COMMITTED_TABLE.is_file():
        raise SettlingError(f"{COMMITTED_TABLE} is missing")
    if captable.view(table) != COMMITTED_TABLE.read_text():
        raise SettlingError(f"captable.design() differs from {COMMITTED_TABLE}; the study runs on the committed table")
    return network.describe(table)


def study(out=DEFAULT_OUT, corners=tuple(CORNERS), duties=DUTIES, spice_dir=DEFAULT_SPICE, workers=WORKERS,
          log=sys.stdout):
    """Picks the stimuli, runs every stretched deck and returns (choices, rows, runs)."""
    description = committed_description()
    amplifier = TransistorOtas(spice_dir)
    amplifier.check(description)
    out = Path(out)

    began = time.monotonic()
    steps, choices = scout(description, out, workers=workers)
    print(f"ideal runs of {len(STIMULI)} stimuli over {SCOUT_PERIODS} periods after reset: "
          f"{time.monotonic() - began:.1f} s", file=log)
    for choice in choices:
        case = choice.case
        print(f"  {case.integrator:<4} {PHASE_LABELS[case.phase]}: {choice.stimulus.name} "
              f"({choice.stimulus.freq:.6g} Hz), period {choice.period}, ideal step {choice.step * 1e3:+.3f} mV",
              file=log)

    jobs = plan(choices, duties, [CORNERS[c] for c in corners])
    decks = [(deck(description, job.clock(), job.stimulus, job.corner, amplifier), job.folder(out)) for job in jobs]
    results = run_all(decks, workers)
    rows, runs = [], []
    for job, (folder, seconds, error) in zip(jobs, results):
        runs.append((job, folder, seconds, error))
        ideal_steps = {case: steps[job.stimulus][case][job.period] for case in job.cases + job.others}
        rows += evaluate(job, description, folder, seconds, error, ideal_steps)
    return choices, rows, runs


def report(rows, runs, limit=RESIDUAL_LIMIT, out=sys.stdout):
    """Prints the run times, each case's worst figure, the table and the verdict; returns the list of failures."""
    for job, folder, seconds, error in runs:
        state = f"failed: {error}" if error else "done"
        print(f"run {folder}: {seconds:.1f} s, {state}", file=out)
    print(file=out)
    order = {name: k for k, name in enumerate(zmodel.NODES)}
    rows = sorted(rows, key=lambda r: (list(CORNERS).index(r.corner), r.duty, not r.case.own(),
                                       order[r.case.integrator], not r.chosen, r.period))

    # each case's figure is its worst judged row over the runs of its phase
    names = {}
    for row in rows:
        if row.judged():
            names.setdefault(row.name(), []).append(row)
    for name, found in names.items():
        w = worst(found)
        print(f"{name} = {w.residual:.4e} (period {w.period})", file=out)
    print(file=out)

    print(f"{'integrator':<10} {'phase':<8} {'duty':>4} {'corner':<6} {'stimulus':<8} {'period':>6} "
          f"{'window ns':>9} {'step mV':>9} {'ideal mV':>9} {'residual':>11} {'drift':>9}  verdict", file=out)
    failures = []
    for row in rows:
        problems = row.failures(limit)
        drift = f"{row.settling.drift:9.1e}" if row.settling else f"{'-':>9}"
        verdict = "pass" if not problems else "fail"
        if not row.judged():
            verdict = "not judged"
        if row.settling and row.small():
            verdict += ", step under 10 mV"
        verdict += "" if row.chosen else ", read in another case's run"
        print(f"{row.case.integrator:<10} {PHASE_LABELS[row.case.phase]:<8} {duty_label(row.duty):>4} "
              f"{row.corner:<6} {row.stimulus:<8} {row.period:>6} {row.window * 1e9:9.2f} {row.step * 1e3:+9.3f} "
              f"{row.ideal_step * 1e3:+9.3f} {row.residual:11.4e} {drift}  {verdict}", file=out)
        failures += [f"{row.name()} in period {row.period}: {p}" for p in problems]
    if names:
        w = worst([r for found in names.values() for r in found])
        print(f"\nworst residual {w.residual:.4e} ({w.name()}, period {w.period}), limit {limit:g}", file=out)
    print("pass" if not failures else "fail:\n  " + "\n  ".join(failures), file=out)
    return failures


# second method

def one_pole_residual(feedback, ground, load, gm, window_s):
    """The residual of an integrator with a one-pole transconductor of gm, by hand.

    feedback is the integrating capacitor, ground the capacitance from the
    virtual ground to AC ground in the phase (the switched capacitors that
    bring the charge) and load that from the output to AC ground. The charge
    shares at once, which moves the output against its step by part of it, and
    then the output settles with tau = C_eff / (beta gm). Its residual is
    therefore k exp(-window / tau), k = (C_s + C_f)(C_L + C_f) / ((C_s + C_f)(C_L + C_f) - C_f^2).
    """
    for what, value in (("feedback", feedback), ("ground", ground), ("gm", gm), ("window", window_s)):
        if not (isinstance(value, float) and value > 0 and math.isfinite(value)):
            raise SettlingError(f"{what} = {value!r} is not a positive number")
    if not (isinstance(load, float) and load >= 0):
        raise SettlingError(f"load = {load!r} is not a capacitance")
    beta = feedback / (feedback + ground)
    c_eff = load + feedback * ground / (feedback + ground)
    tau = c_eff / (beta * gm)
    total = (ground + feedback) * (load + feedback)
    return total / (total - feedback ** 2) * math.exp(-window_s / tau), tau


def vccs_gms(description, factor=1.0, target=RESIDUAL_LIMIT):
    """gm of every OTA from misolt.filter.ota's phase circuits, for the slowest mode that leaves target at 407 ns."""
    tau = ota.time_constant_for(target, ota.WINDOW_S)
    drawn = description.network()
    levels = {name: description.unit_farad * factor for name in drawn.integrators}
    gms = {}
    for label, group in ota.PHASES.items():
        circuit = ota.phase_circuit(deck_network(drawn, group), levels, group, output_load=OUTPUT_LOAD_F)
        gms.update(ota.gms_for(circuit, tau))
    return gms


def deck_network(drawn, group):
    """The network whose phase circuit for group is the deck's.

    ota.phase_circuit places a delayed branch into a settling integrator at its
    virtual ground. In phase 2 the delayed input branch of V1' has its top
    plate on VCM instead, so it is dropped from the network for that phase.
    """
    if not set(group) <= set(ota.PHASES["phase 2"]):
        return drawn
    branches = tuple(b for b in drawn.branches if not (b.into in group and b.op == "delayed"))
    return zmodel.Network(drawn.integrators, branches, drawn.output, drawn.output_gain)


def branch_capacitance(description, case, factor=1.0):
    """(C_f, C_s) of a case: its integrating capacitor and the capacitors that bring its charge, in F.

    Only a case whose charge comes from non-inverting branches alone, whose
    bottom plates sit on VCM in the transfer phase, has no other capacitor at
    its virtual ground and can be taken by hand.
    """
    integrator = description.integrator(case.integrator)
    unit = description.unit_farad * factor
    feedback = description.capacitor(integrator.capacitor).ratio * unit
    bringing = [b for b in description.branches if b.model.into == case.integrator]
    if any(b.arrangement != "non-inverting" or b.transfer != case.phase for b in bringing):
        raise SettlingError(f"{case.integrator} in {PHASE_LABELS[case.phase]} takes charge from more than "
                            "non-inverting branches of that phase")
    return feedback, sum(description.capacitor(b.capacitor).ratio for b in bringing) * unit


def propagate(circuit, gms, state, delays, gain=VCCS_GAIN):
    """The phase circuit's node voltages (about VCM) delays after state, with VCCS OTAs of gms and gain.

    Each OTA drives gm times minus its virtual ground into its output, which
    gm / gain ties to VCM, so C dv/dt = -G v over the phase.
    """
    g = np.zeros_like(circuit.capacitance)
    for name in circuit.otas:
        out = circuit.index(f"out {name}")
        g[out, circuit.index(f"vg {name}")] += gms[name]
        g[out, out] += gms[name] / gain
    rate = -np.linalg.solve(circuit.capacitance, g)
    return [linalg.expm(rate * delay) @ np.asarray(state, dtype=float) for delay in delays]


@dataclass(frozen=True)
class SecondMethod:
    alone: tuple         # (deck Row, hand residual, tau) of I2 and I4 settling alone in phase 1
    coupled: tuple       # (deck Row, residual from misolt.filter.ota's phase circuit) of the phase-2 nodes
    gms: dict
    modes: tuple         # time constants of the phase-2 circuit, slowest first
    seconds: float


SECOND_PERIOD = 13
# the phase-2 state is taken once the switches' own RC has settled
STATE_DELAY_S = 5e-9


def second_method(out, description=None, duty=DUTIES[0], period=SECOND_PERIOD, workers=WORKERS):
    """The same deck with one-pole VCCS OTAs, against a hand calculation and misolt.filter.ota.

    In phase 1, I2 and I4 each settle alone, so their residuals must match
    one_pole_residual. In phase 2, the deck's state just after t0 is carried to
    t0 + window and to t_end through ota.phase_circuit with I2 and I4 holding,
    and the residuals from that must match the deck's. The capacitors are at
    their drawn values and the gms those that put the slowest mode of each
    phase, holding OTAs ideal, at the time constant for 3.98e-3 in 407 ns.
    """
    description = description or committed_description()
    gms = vccs_gms(description)
    amplifier = VccsOtas(gms)
    step = STIMULI[0]
    corner = CORNERS["tt"]
    phase1 = Job("PHI1", step, period, duty, corner, tuple(Case(n, "PHI1") for n in ota.PHASES["phase 1"]))
    phase2 = Job("PHI2", step, period, duty, corner, tuple(Case(n, "PHI2") for n in ota.PHASES["phase 2"]))
    jobs = [(deck(description, job.clock(), step, corner, amplifier, factor=1.0, grounds=True),
             job.folder(Path(out) / "vccs")) for job in (phase1, phase2)]
    began = time.monotonic()
    results = run_all(jobs, workers)
    seconds = time.monotonic() - began
    for folder, _, error in results:
        if error:
            raise SettlingError(f"the VCCS run in {folder} failed: {error}")

    # I2 and I4 alone
    alone = []
    for row in evaluate(phase1, description, *results[0], grounds=True):
        if row.error:
            raise SettlingError(f"{row.name()}: {row.error}")
        feedback, ground = branch_capacitance(description, row.case)
        alone.append((row, *one_pole_residual(feedback, ground, 0.0, gms[row.case.integrator], row.window)))

    # the coupled nodes through the phase circuit
    drawn = description.network()
    levels = {name: description.unit_farad for name in drawn.integrators}
    group, holding = ota.PHASES["phase 2"], ota.HOLDING["phase 2"]
    circuit = ota.phase_circuit(deck_network(drawn, group), levels, group, holding, OUTPUT_LOAD_F)
    clock = phase2.clock()
    t0, t1 = clock.t0(), clock.t0() + STATE_DELAY_S
    waves = read_waves(Path(results[1][0]) / WAVES_FILE, saved_nets(description, grounds=True), clock.stop(),
                       t0 - RAMP_S / 2)
    vcm = corner.vdd / 2
    nets = {}
    for name in circuit.otas:
        integrator = description.integrator(name)
        nets[f"vg {name}"], nets[f"out {name}"] = integrator.vg, integrator.output
    state = [waves.at(nets[node], t1) - vcm for node in circuit.nodes]
    window_s = window(duty, "PHI2")
    at_window, at_end = propagate(circuit, gms, state, [t0 + window_s - t1, clock.stop() - t1])
    coupled = []
    for row in evaluate(phase2, description, *results[1], grounds=True):
        if row.error:
            raise SettlingError(f"{row.name()}: {row.error}")
        k = circuit.index(f"out {row.case.integrator}")
        model = abs(at_window[k] - at_end[k]) / abs(at_end[k] + vcm - row.settling.start)
        coupled.append((row, model))
    return SecondMethod(tuple(alone), tuple(coupled), gms, tuple(ota.time_constants(circuit, gms)), seconds)


def report_second(result, out=sys.stdout):
    print(f"VCCS OTAs {', '.join(f'{k} {v * 1e3:.4f} mS' for k, v in result.gms.items())}; "
          f"both runs {result.seconds:.1f} s", file=out)
    for row, residual, tau in result.alone:
        print(f"{row.case.integrator} alone in {PHASE_LABELS[row.case.phase]}, window {row.window * 1e9:.2f} ns: "
              f"deck {row.residual:.5e} on a step of {row.step * 1e3:+.3f} mV, hand {residual:.5e} "
              f"(tau {tau * 1e9:.3f} ns), ratio {row.residual / residual:.5f}", file=out)
    print(f"phase 2 modes of the phase circuit with I2 and I4 holding: "
          f"{', '.join(f'{tau * 1e9:.2f}' for tau in result.modes)} ns", file=out)
    for row, model in result.coupled:
        print(f"{row.case.integrator} coupled in {PHASE_LABELS[row.case.phase]}, window {row.window * 1e9:.2f} ns: "
              f"deck {row.residual:.5e} on a step of {row.step * 1e3:+.3f} mV, phase circuit {model:.5e}, "
              f"ratio {row.residual / model:.5f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--spice", type=Path, default=DEFAULT_SPICE, help="folder of the OTA and bias netlists")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--duties", nargs="+", type=float, choices=DUTIES, default=list(DUTIES))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--second-method", action="store_true",
                        help="run the VCCS decks against the hand figure and the phase circuit, and stop")
    args = parser.parse_args(argv)
    try:
        if args.second_method:
            report_second(second_method(args.out, workers=args.workers))
            return 0
        began = time.monotonic()
        _, rows, runs = study(args.out, args.corners, args.duties, args.spice, args.workers)
        failures = report(rows, runs)
        print(f"wall time {time.monotonic() - began:.1f} s")
    except (SettlingError, ngspice.SpiceError, kitmod.KitError, ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
