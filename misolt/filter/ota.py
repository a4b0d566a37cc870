"""What the ladder's OTAs must deliver: DC gain, settling residual, gm and current.

The gain target is the least DC gain at which the finite-gain error of the
z-model stays within its share of the passband deviation. The settling residual
is taken as a gain error on each integrator's update in the z-model, which fixes
the residual that the settling share allows. Each OTA is then a single-pole
transconductor in feedback through the capacitors connected in its phase, and
the eigenmodes of each phase's capacitance and conductance matrices give the gm
that brings the slowest mode within the window.

`python -m misolt.filter.ota` prints every figure.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg, optimize

from misolt.filter import bitas, scaling, zmodel
from misolt.filter.extrema import greatest, polish
from misolt.filter.prototype import CC052548

# the block's design point
FC_HZ = 20e3
FS_HZ = 1.024e6
NODE_PEAK = 1.0

# shares of the passband deviation budget (architecture, section OTA)
GAIN_SHARE_DB = 0.05
SETTLING_SHARE_DB = 0.08

# 45 % duty less non-overlap, early phase and edges
WINDOW_S = 407e-9
OUTPUT_LOAD_F = 2e-12

# gm/Id of the hv input devices at ss, from the design review
GM_PER_ID = 14.4

# A folded cascode draws its tail (2 Id) and two folded branches of Id each,
# so 4 Id per OTA with the folded branches at the input devices' current.
SUPPLY_PER_ID = 4.0

# bias 40 uA, clock drivers 50 uA and the 10 uA reference
OTHER_SUPPLY_A = 100e-6
SUPPLY_ESTIMATE_A = 0.8e-3
SUPPLY_LIMIT_A = 1.5e-3

# noise budget: the OTA share, the totals at the worst crossing and at the
# signed-off corners, and the part of each OTA's power left to flicker
NOISE_OTA_UV = 25.0
NOISE_TOTAL_WORST_UV = 60.0
NOISE_TOTAL_CORNER_UV = 56.0
FLICKER_FRACTION = 0.5
OTA_BUDGET_A = {"V1'": 170e-6, "I2": 90e-6, "V3": 170e-6, "I4": 90e-6, "V5'": 170e-6}

# The design review's drawn capacitance per integrator at its noise-optimal
# level, kept for the tests; the report takes the capacitor table's.
REVIEW_TOTALS_F = {"V1'": 33e-12, "I2": 33e-12, "V3": 41e-12, "I4": 27e-12, "V5'": 22e-12}


def table_totals(cap_factor=1.0):
    """{integrator: drawn capacitance in F} of the filter's capacitor table, at a capacitor corner's factor."""
    from misolt.filter import captable
    _check_positive("capacitor corner factor", cap_factor)
    return {name: pf * 1e-12 * cap_factor for name, pf in captable.capacitance_pf(captable.design()).items()}


def ss_totals(kit=None):
    """The table's capacitance at ss, whose capacitors are cap_wcs: the loads that the gm targets hold at."""
    from misolt import kit as kitmod
    return table_totals(kitmod.cap_corner_factor("wcs", kit))

# integrators that take charge in each phase, and the OTAs that hold their
# outputs while those drive capacitors into the settling virtual grounds
PHASES = {"phase 2": ("V1'", "V3", "V5'"), "phase 1": ("I2", "I4")}
HOLDING = {"phase 2": ("I2", "I4")}

# search range of the gain target, in dB
GAIN_SEARCH_DB = (20.0, 160.0)


class TargetError(ValueError):
    pass


def _check_positive(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise TargetError(f"{what} = {value!r} is not a positive number")


def scaled_ladder(fc=FC_HZ, fs=FS_HZ, peak=NODE_PEAK):
    """The ladder of eqs. 8 to 10 with every integrator output scaled to peak."""
    network, _ = scaling.equal_peaks(zmodel.ladder(bitas.alphas(CC052548, bitas.warp(fc, fs))), fs, peak)
    return network


# passband deviation

def passband_deviation_db(reference, model, fc=FC_HZ, points=2001):
    """Greatest |difference in dB| of |VOUT| between two z-models over 0 to fc."""
    _check_positive("passband edge", fc)
    if fc > model.fs / 2:
        raise TargetError(f"passband edge {fc!r} Hz lies above fs/2")

    def difference(freqs):
        h = np.abs(model.output_response(freqs))
        h_ref = np.abs(reference.output_response(freqs))
        if np.any(h == 0) or np.any(h_ref == 0):
            raise TargetError("the response is zero inside the passband")
        return np.abs(20 * np.log10(h / h_ref))

    grid = np.linspace(0.0, fc, points)
    index, _ = greatest(difference(grid))
    return polish(lambda f: float(difference([f])[0]), grid, index, +1)[1]


def gain_deviation_db(network, fs, gain, fc=FC_HZ):
    """Passband deviation of the network with OTA gain (one number or {integrator: gain}) from its ideal."""
    return passband_deviation_db(zmodel.ZModel(network, fs), zmodel.ZModel(network, fs, gain=gain), fc)


def db(value):
    return 20 * math.log10(value)


def gain_for_share(network, fs, share_db=GAIN_SHARE_DB, names=None, fc=FC_HZ):
    """The DC gain (V/V) at which the gain share of the deviation is share_db.

    names: the integrators whose OTAs have that gain, the others being ideal;
    None for all of them.
    """
    _check_positive("gain share", share_db)
    names = tuple(network.integrators) if names is None else tuple(names)
    if not names:
        raise TargetError("no integrator to give a gain")
    for name in names:
        if name not in network.integrators:
            raise TargetError(f"{name!r} is no integrator")

    def excess(gain_db):
        gains = {name: 10 ** (gain_db / 20) for name in names}
        return gain_deviation_db(network, fs, gains, fc) - share_db

    low, high = GAIN_SEARCH_DB
    if excess(low) <= 0 or excess(high) >= 0:
        raise TargetError(f"the gain for {share_db} dB lies outside {low} to {high} dB")
    return 10 ** (optimize.brentq(excess, low, high, xtol=1e-6) / 20)


# settling residual as an update error

def settled_network(network, residuals):
    """The network in which each integrator's update reaches (1 - eps) of its target.

    residuals: {integrator: eps}. With D the integrator's direct branches from
    itself (its damping), y(n) = y(n-1) + (1 - eps) (y* - y(n-1)) holds for
    the integrating coefficient (C + eps D) / (1 - eps), where y* is the value
    that the charge balance asks for with the other nodes as they stand.
    """
    integrators = dict(network.integrators)
    for name, eps in residuals.items():
        if name not in integrators:
            raise TargetError(f"settling residual for {name!r}, which is no integrator")
        if isinstance(eps, bool) or not isinstance(eps, (int, float, np.floating)) \
                or not math.isfinite(eps) or not 0 <= eps < 1:
            raise TargetError(f"settling residual {eps!r} of {name} is not in 0 to 1")
        damping = -sum(b.sign * b.coefficient for b in network.branches
                       if b.into == name and b.source == name and b.op == "direct")
        integrators[name] = (integrators[name] + eps * damping) / (1 - eps)
        if integrators[name] <= 0:
            raise TargetError(f"settling residual {eps!r} leaves {name} no integrating capacitor")
    return zmodel.Network(integrators, network.branches, network.output, network.output_gain)


def settling_deviation_db(network, fs, residuals, fc=FC_HZ):
    """Passband deviation of the network with the settling residuals {integrator: eps} from its ideal."""
    return passband_deviation_db(zmodel.ZModel(network, fs),
                                 zmodel.ZModel(settled_network(network, residuals), fs), fc)


def residual_for_share(network, fs, share_db=SETTLING_SHARE_DB, names=None, fc=FC_HZ):
    """The residual eps, common to the integrators names (None for all), that costs share_db."""
    _check_positive("settling share", share_db)
    names = tuple(network.integrators) if names is None else tuple(names)
    if not names:
        raise TargetError("no integrator to give a residual")

    def excess(log_eps):
        return settling_deviation_db(network, fs, {name: 10 ** log_eps for name in names}, fc) - share_db

    low, high = -8.0, -0.5
    if excess(low) >= 0 or excess(high) <= 0:
        raise TargetError(f"the residual for {share_db} dB lies outside 1e-8 to 10 ** {high}")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-9)


def time_constant_for(residual, window=WINDOW_S):
    """The time constant that leaves exactly residual of a step at the end of the window."""
    _check_positive("window", window)
    if isinstance(residual, bool) or not isinstance(residual, (int, float, np.floating)) \
            or not 0 < residual < 1:
        raise TargetError(f"settling residual {residual!r} is not inside 0 to 1")
    return window / math.log(1 / residual)


# capacitor loads

def levels_for_totals(network, totals):
    """Farads per unit coefficient of each integrator, so that its capacitors sum to totals[name]."""
    missing = [name for name in network.integrators if name not in totals]
    if missing:
        raise TargetError(f"no drawn capacitance for integrator {missing[0]}")
    levels = {}
    for name, total in totals.items():
        if name not in network.integrators:
            raise TargetError(f"drawn capacitance for {name!r}, which is no integrator")
        _check_positive(f"drawn capacitance of {name}", total)
        levels[name] = total / sum(scaling.capacitors_of(network, name))
    return levels


@dataclass(frozen=True)
class PhaseCircuit:
    """Capacitance matrix (farads) over the virtual grounds and outputs of the OTAs settling in one phase."""
    otas: tuple
    nodes: tuple
    capacitance: np.ndarray

    def index(self, node):
        return self.nodes.index(node)


def _ground(node):
    return f"vg {node}"


def _out(node):
    return f"out {node}"


def phase_circuit(network, levels, group, holding=(), output_load=OUTPUT_LOAD_F):
    """The capacitors connected in the phase in which the integrators group take charge.

    A branch into an integrator of the group has its top plate at that
    virtual ground and its bottom plate at an output of the circuit (an
    unswitched or direct branch) or at a held node, which is AC ground.
    holding names integrators whose OTAs hold their output in this phase and
    are kept in the circuit, with their integrating and unswitched capacitors
    in feedback. Any other integrator, and the input, is an ideal source. A
    delayed branch samples its source in the phase in which its integrator
    does not take charge, so it loads that source here. output_load is added
    at the network's output if it is in the circuit.
    """
    group, holding = tuple(group), tuple(holding)
    if not group:
        raise TargetError("no integrator settles in this phase")
    if set(group) & set(holding):
        raise TargetError(f"{sorted(set(group) & set(holding))[0]} both settles and holds in one phase")
    otas = group + holding
    for name in otas:
        if name not in network.integrators:
            raise TargetError(f"{name!r} is no integrator")
    for name in network.integrators:
        if name not in levels:
            raise TargetError(f"no impedance level for {name}")
        _check_positive(f"impedance level of {name}", levels[name])
    if output_load != 0:
        _check_positive("output load", output_load)
    nodes = tuple(_ground(name) for name in otas) + tuple(_out(name) for name in otas)
    index = {node: k for k, node in enumerate(nodes)}
    c = np.zeros((len(nodes), len(nodes)))

    def connect(a, b, value):
        i = index[a]
        c[i, i] += value
        if b is not None:
            j = index[b]
            c[j, j] += value
            c[i, j] -= value
            c[j, i] -= value

    for name in otas:
        connect(_ground(name), _out(name), levels[name] * network.integrators[name])
    for b in network.branches:
        value = levels[b.into] * b.coefficient
        bottom = _out(b.source) if b.source in otas else None
        if b.into in group:
            connect(_ground(b.into), bottom if b.op != "delayed" else None, value)
        elif b.op == "unswitched":
            if b.into in holding:
                connect(_ground(b.into), bottom, value)
            elif bottom is not None:
                connect(bottom, None, value)
        elif b.op == "delayed" and bottom is not None:
            connect(bottom, None, value)
    if network.output in otas and output_load:
        connect(_out(network.output), None, output_load)
    return PhaseCircuit(otas, nodes, c)


def isolated(circuit, name):
    """(beta, C_eff) of one OTA with every other output held: tau = C_eff / (beta gm)."""
    if name not in circuit.otas:
        raise TargetError(f"{name!r} does not settle in this phase")
    c = circuit.capacitance
    x, y = circuit.index(_ground(name)), circuit.index(_out(name))
    feedback = -c[x, y]
    at_ground = c[x, x] - feedback
    at_output = c[y, y] - feedback
    beta = feedback / (feedback + at_ground)
    return beta, at_output + (1 - beta) * feedback


def time_constants(circuit, gms):
    """Time constants of the phase's settling modes, slowest first.

    Every OTA drives gm times its virtual ground's voltage out of its output
    node. The capacitance and conductance matrices give as many settling modes
    as there are OTAs, and one mode of zero rate per virtual ground, which is
    the charge that it holds.
    """
    for name in circuit.otas:
        if name not in gms:
            raise TargetError(f"no gm for {name}")
        _check_positive(f"gm of {name}", gms[name])
    g = _conductance(circuit, gms)
    if np.linalg.cond(circuit.capacitance) > 1e12:
        raise TargetError("the phase's capacitance matrix is singular; a node has no capacitor")
    rates = linalg.eigvals(g, circuit.capacitance)
    scale = max(abs(r) for r in rates)
    modes = sorted((r for r in rates if abs(r) > 1e-9 * scale), key=lambda r: r.real)
    if len(modes) != len(circuit.otas):
        raise TargetError(f"{len(modes)} settling modes for {len(circuit.otas)} OTAs")
    if modes[0].real <= 0:
        raise TargetError(f"a mode grows at the rate {modes[0]}; the phase's network is unstable")
    return [1 / r.real for r in modes]


def slowest(taus):
    """The longest of a list of time constants."""
    return greatest(taus)[1]


def gms_for(circuit, tau):
    """gm of every OTA, in proportion to its isolated C_eff / beta, so that the slowest mode is tau."""
    _check_positive("target time constant", tau)
    base = {}
    for name in circuit.otas:
        beta, c_eff = isolated(circuit, name)
        base[name] = c_eff / beta
    factor = slowest(time_constants(circuit, base)) / tau
    return {name: value * factor for name, value in base.items()}


def _conductance(circuit, gms):
    g = np.zeros_like(circuit.capacitance)
    for name in circuit.otas:
        g[circuit.index(_out(name)), circuit.index(_ground(name))] += gms[name]
    return g


def step_residual(circuit, gms, window=WINDOW_S):
    """Largest fraction of an output step not settled at the end of the window.

    Each virtual ground in turn takes a charge, and the outputs' errors at the
    end of the window are held against the largest output step. This carries
    the modes' own weights, which the slowest mode alone does not. The settled
    state has every virtual ground at zero with its charge kept.
    """
    _check_positive("window", window)
    time_constants(circuit, gms)
    c = circuit.capacitance
    grounds = [circuit.index(_ground(name)) for name in circuit.otas]
    outputs = [circuit.index(_out(name)) for name in circuit.otas]
    at_end = linalg.expm(-np.linalg.solve(c, _conductance(circuit, gms)) * window)
    worst = []
    for k in grounds:
        start = np.linalg.solve(c, np.eye(len(circuit.nodes))[k])
        settled = np.zeros_like(start)
        settled[outputs] = np.linalg.solve(c[np.ix_(grounds, outputs)], c[grounds] @ start)
        step = np.abs(settled - start)[outputs].max()
        worst.append(np.abs(at_end @ start - settled)[outputs].max() / step)
    return greatest(worst)[1]


# the targets

@dataclass(frozen=True)
class OtaTarget:
    name: str
    residual: float
    gm: float
    beta: float
    c_eff: float
    isolated_tau: float
    slowest_tau: float
    phase: str

    @property
    def id_input(self):
        return self.gm / GM_PER_ID

    @property
    def supply(self):
        return SUPPLY_PER_ID * self.id_input


@dataclass(frozen=True)
class PhaseResult:
    phase: str
    otas: tuple
    taus: tuple
    step_residual: float


def settling_targets(network, levels, residual, window=WINDOW_S, output_load=OUTPUT_LOAD_F,
                     phases=PHASES, holding=None):
    """Per-OTA targets for one residual common to every integrator, and each phase's modes.

    Each phase gives every OTA in its circuit a gm; an OTA gets the greatest
    of its phases' figures, and the phases' modes are then taken again with
    those. The row of an OTA names the phase that set its gm.
    """
    holding = holding or {}
    tau = time_constant_for(residual, window)
    circuits = {phase: phase_circuit(network, levels, group, holding.get(phase, ()), output_load)
                for phase, group in phases.items()}
    asked = {}
    for phase, circuit in circuits.items():
        for name, gm in gms_for(circuit, tau).items():
            asked.setdefault(name, []).append((gm, phase))
    gms = {}
    setting = {}
    for name, figures in asked.items():
        index, gm = greatest([gm for gm, _ in figures])
        gms[name], setting[name] = gm, figures[index][1]
    results = []
    for phase, circuit in circuits.items():
        taus = time_constants(circuit, {name: gms[name] for name in circuit.otas})
        results.append(PhaseResult(phase, circuit.otas, tuple(taus), step_residual(circuit, gms, window)))
    targets = []
    for name in network.integrators:
        if name not in gms:
            raise TargetError(f"{name} settles in no phase")
        circuit = circuits[setting[name]]
        beta, c_eff = isolated(circuit, name)
        slow = slowest([slowest(r.taus) for r in results if name in r.otas])
        targets.append(OtaTarget(name, residual, gms[name], beta, c_eff, c_eff / (beta * gms[name]), slow,
                                 setting[name]))
    return targets, results


def _settling_table(write, targets, results):
    write("  OTA   set by   beta  C_eff/pF  alone/ns  slowest/ns  gm/mS  Id/uA  supply/uA  budget/uA\n")
    for t in targets:
        write(f"  {t.name:<4}  {t.phase}  {t.beta:.3f}  {t.c_eff * 1e12:8.2f}  {t.isolated_tau * 1e9:8.1f}"
              f"  {t.slowest_tau * 1e9:10.1f}  {t.gm * 1e3:5.3f}  {t.id_input * 1e6:5.1f}"
              f"  {t.supply * 1e6:9.1f}  {OTA_BUDGET_A[t.name] * 1e6:9.0f}\n")
    for r in results:
        taus = ", ".join(f"{tau * 1e9:.1f}" for tau in r.taus)
        write(f"  {r.phase} ({', '.join(r.otas)}): modes {taus} ns, step residual {r.step_residual:.3e}\n")
    total = sum(t.supply for t in targets)
    write(f"  OTAs in all {total * 1e3:.3f} mA, with bias, clock drivers and reference"
          f" {(total + OTHER_SUPPLY_A) * 1e3:.3f} mA (estimate {SUPPLY_ESTIMATE_A * 1e3:.1f} mA,"
          f" limit {SUPPLY_LIMIT_A * 1e3:.1f} mA)\n")


def report(network, fs=FS_HZ, totals=None, out=sys.stdout):
    totals = totals or ss_totals()
    write = out.write
    write("OTA targets of bitas_lowpass, scaled ladder at 20 kHz and 1.024 MHz\n\n")

    write(f"DC gain for a {GAIN_SHARE_DB} dB gain share, 0 to {FC_HZ / 1e3:g} kHz\n")
    write(f"  every OTA             {db(gain_for_share(network, fs)):6.2f} dB\n")
    for name in network.integrators:
        write(f"  {name:<4} alone, rest ideal {db(gain_for_share(network, fs, names=(name,))):6.2f} dB\n")
    for gain_db in (70, 60):
        write(f"  deviation at {gain_db} dB    {gain_deviation_db(network, fs, 10 ** (gain_db / 20)):.4f} dB\n")
    write("\n")

    write(f"Settling residual for a {SETTLING_SHARE_DB} dB settling share\n")
    residual = residual_for_share(network, fs)
    write(f"  every integrator      {residual:.3e}\n")
    for phase, group in PHASES.items():
        write(f"  {phase} alone ({', '.join(group)})  {residual_for_share(network, fs, names=group):.3e}\n")
    for eps in (0.01, 0.02):
        node = settling_deviation_db(network, fs, {name: eps for name in PHASES["phase 2"]})
        write(f"  {eps:.0%} on the node integrators costs {node:.4f} dB\n")
    write(f"  slowest mode in {WINDOW_S * 1e9:.0f} ns     {time_constant_for(residual) * 1e9:.1f} ns\n\n")

    levels = levels_for_totals(network, totals)
    write("Impedance levels from the drawn capacitance of the capacitor table at ss (cap_wcs)\n")
    for name in network.integrators:
        write(f"  {name:<4} {totals[name] * 1e12:5.1f} pF  {levels[name] * 1e12:7.4f} pF per unit coefficient\n")
    write("\n")

    write(f"Per OTA at gm/Id = {GM_PER_ID} /V (ss) and {SUPPLY_PER_ID:g} Id per OTA, eps = {residual:.3e}\n")
    write("holding OTAs ideal\n")
    _settling_table(write, *settling_targets(network, levels, residual))
    write(f"I2 and I4 holding in phase 2\n")
    targets, results = settling_targets(network, levels, residual, holding=HOLDING)
    _settling_table(write, targets, results)
    write("\n")

    # noise: the OTA share that the kT/C share of the table leaves, at the worst crossing
    from misolt import kit as kitmod
    from misolt.filter import captable, noise
    table = captable.design()
    worst = captable.noise_report(table, kitmod.load())
    ktc = worst[captable.WORST[0]][0]
    share = noise.ota_share_uv(ktc, NOISE_TOTAL_WORST_UV, NOISE_OTA_UV)
    corners = {name: noise.ota_share_uv(total, NOISE_TOTAL_CORNER_UV, NOISE_OTA_UV)
               for name, (total, _) in worst.items() if name != captable.WORST[0]}
    write(f"Noise: kT/C {ktc:.2f} uV at {captable.WORST[0]} leaves the OTAs {share:.2f} uV "
          f"(at most {NOISE_OTA_UV} uV, total at most {NOISE_TOTAL_WORST_UV} uV there); at the corners "
          + ", ".join(f"{k} {v:.2f}" for k, v in corners.items()) + f" uV (total at most {NOISE_TOTAL_CORNER_UV})\n")
    noise_targets = noise.ota_noise_targets(network, fs, {t.name: t.isolated_tau for t in targets}, share,
                                            FLICKER_FRACTION)
    write(f"  each OTA {share / math.sqrt(len(noise_targets)):.2f} uV, {FLICKER_FRACTION:.0%} of its power "
          f"for flicker from 1 Hz to 20 kHz\n")
    write("  OTA   fold  white nV/rtHz  flicker K/V2  at 1 kHz nV/rtHz  corner/kHz\n")
    for t in noise_targets.values():
        write(f"  {t.integrator:<4} {t.fold:5.1f}  {t.white_density * 1e9:13.2f}  {t.flicker_k:12.3e}"
              f"  {math.sqrt(t.flicker_k / 1e3) * 1e9:16.1f}  {t.corner_hz / 1e3:10.1f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    report(scaled_ladder())
    return 0


if __name__ == "__main__":
    sys.exit(main())
