"""The capacitor table of bitas_lowpass: scaled, noise-levelled and drawn in units.

The network of eqs. 8 to 10 at the block's design point is scaled so that
every integrator output peaks at 1.0 V/V. Each integrator is then set to the
impedance level that spends the least capacitance on its kT/C and its OTA's
white noise together, scaled so that the kT/C share meets its budget at the
worst crossing (85 C, cap_bcs). A level is raised by up to LEVEL_SLACK where that leaves every
capacitor of its integrator a remainder of zero or of at least 0.1 unit, and
each capacitor is planned in whole and trimmed units as the capacitor array
generator draws it. `python -m misolt.filter.captable` prints the table and the
budgets.
"""

import csv
import io
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

from misolt import figures
from misolt import kit as kitmod
from misolt.filter import bitas, noise, prototype, recovery, scaling, study, table3, zmodel
from misolt.layout import caparray

FS_HZ = study.FS_HZ
FC_HZ = study.FC_HZ
UNIT_UM = (24.0, 12.0)
KTC_BUDGET_UV = 50.0
MIN_REMAINDER = 0.1
LEVEL_SLACK = 0.05
LEVEL_STEPS = 2000
MIM_LIMIT_UM2 = 174800.0
ARRAY_BUDGET_UM2 = 360000.0
# the denser generator's own targets: arrays with room under the budget, MIM 80 % of MIM.gR
ARRAY_TARGET_UM2 = 350000.0
MIM_TARGET_UM2 = 140000.0
BLOCK_LIMIT_UM2 = 500000.0
OTHER_BUDGET_UM2 = 100000.0
QUANTISATION_DB = 0.03

# the other shares of the noise budget at every corner and the worst crossing
OTA_WHITE_BUDGET_UV = 45.0
FLICKER_BUDGET_UV = 20.0
TOTAL_BUDGET_UV = 72.0

# Each OTA's folded white noise at the worst crossing (85 C, cap_bcs, mos_ss),
# uV rms input-referred, and the levels of the table that it was computed on:
# make noise-total at commit 3e93f7f, an earlier state of the OTA's third
# revision, on the first table (levelled for 55 uV of kT/C). An OTA's white
# power goes as 1/g_k with its integrator's level, as kT/C does, so its power
# at unit level is the square of the figure times that level. The flicker share
# does not scale with the capacitance.
OTA_WHITE_UV = {"V1'": 17.19, "I2": 24.61, "V3": 11.83, "I4": 22.56, "V5'": 7.56}
OTA_WHITE_LEVELS = {"V1'": 2.1647, "I2": 66.1015, "V3": 1.6051, "I4": 54.4080, "V5'": 0.9790}
OTA_FLICKER_UV = 30.35
OTA_SOURCE = "make noise-total at commit 3e93f7f"

# the worst crossing of the kT/C budget, and the signed-off corners
WORST = ("85 C, cap_bcs", 85.0, "bcs")
CORNERS = (("tt", 27.0, "typ"), ("ss", 85.0, "wcs"), ("ff", -40.0, "bcs"))

TAGS = {"V1'": "V1", "I2": "I2", "V3": "V3", "I4": "I4", "V5'": "V5", zmodel.INPUT: "VIN"}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    label: str
    integrator: str
    branch: str
    kind: str
    ratio: float
    whole_units: int
    fraction: tuple  # (width, length) in um, or ()
    drawn_ratio: float
    top: str
    bottom: str
    peak: float


def block_network(fs=FS_HZ, fc=FC_HZ):
    """Eqs. 8 to 10 with every integrator output scaled to a 1.0 V/V peak; VOUT is V5' itself.

    Returns the network and the scale factors. V5''s factor (2) is the gain of
    the block's ideal model over the prototype's.
    """
    ladder = zmodel.ladder(bitas.alphas(prototype.CC052548, bitas.warp(fc, fs)))
    scaled, factors = scaling.equal_peaks(ladder, fs, 1.0)
    return zmodel.Network(scaled.integrators, scaled.branches, scaled.output, 1.0), factors


def remainder_ok(value, minimum=MIN_REMAINDER):
    """True where a ratio in units leaves a remainder of zero (to 1e-9) or of at least minimum."""
    whole, remainder = caparray.split_ratio(value)
    return remainder == 0.0 or remainder >= minimum - 1e-12


def settle_level(capacitors, level, slack=LEVEL_SLACK, steps=LEVEL_STEPS):
    """The least level from level up to level (1 + slack) at which every capacitor's remainder is fit."""
    for step in range(steps + 1):
        trial = level * (1 + slack * step / steps)
        if all(remainder_ok(c * trial) for c in capacitors):
            return trial
    return None


def kind_of(integrator, branch):
    if branch is None:
        return "integrating"
    if branch.source == branch.into:
        return "damping"
    return "unswitched" if branch.op == "unswitched" else branch.op


def nets_of(integrator, branch):
    """(top, bottom) nets of a capacitor in its integrator's array."""
    if branch is None:
        return "VG", "OUT"
    source = TAGS[branch.source]
    if branch.op == "unswitched":
        return "VG", f"X_{source}"
    group = "D" if branch.op == "direct" else "Q"
    return f"T{group}", f"S_{source}_{group}"


def labels_by_branch():
    """{branch name: 'C4/C10'} of the SBLP1 labels that the level reading maps to each branch."""
    fit = recovery.recover(table3.SBLP1, prototype.CC052548)
    found = {}
    for row in study.level_rows(prototype.CC052548, fit)["alpha2"]:
        if not row.how.startswith("level"):
            continue
        for name in row.branch.split(" | "):
            found.setdefault(name, []).append(row.label)
    return {name: "/".join(sorted(labels, key=lambda label: int(label[1:]))) for name, labels in found.items()}


def _figure(what, value, least=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < least or (strict and value == least):
        raise TableError(f"{what} = {value!r} is not a number {'above' if strict else 'of at least'} {least:g}")
    return float(value)


def ota_white_powers(names, white_uv=OTA_WHITE_UV, levels=OTA_WHITE_LEVELS):
    """{integrator: its OTA's white power at unit level, V^2}: the figure squared times the level it was taken at."""
    for table, what in ((white_uv, "OTA white figure"), (levels, "level of the OTA white figure")):
        if not isinstance(table, dict):
            raise TableError(f"{what}s {table!r} are not a table by integrator")
        for name in table:
            if name not in names:
                raise TableError(f"{what} for {name!r}, which is no integrator")
        for name in names:
            if name not in table:
                raise TableError(f"no {what} for {name}")
    return {name: (_figure(f"OTA white figure of {name} (uV)", white_uv[name], strict=False) * 1e-6) ** 2
            * _figure(f"level of the OTA white figure of {name}", levels[name]) for name in names}


@dataclass
class Design:
    network: zmodel.Network        # scaled and levelled, coefficients in units
    factors: dict
    levels: dict
    free_levels: dict
    peaks: dict
    rows: list
    unit_um: tuple
    unit_farad: float
    ota_white: dict                # each OTA's white power at unit level at the worst crossing, V^2


def design(target_uv=KTC_BUDGET_UV, unit_um=UNIT_UM, fs=FS_HZ, fc=FC_HZ, kit=None, ota_white_uv=OTA_WHITE_UV,
           ota_levels=OTA_WHITE_LEVELS):
    """The table: levels from the kT/C budget and the OTAs' white noise at the worst crossing, remainders
    settled, units planned."""
    kit = kit or kitmod.load()
    for side in unit_um:
        if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) \
                or side < kit.rule("Mim_a"):
            raise TableError(f"unit {unit_um!r} um: each side must be at least MIM.a ({kit.rule('Mim_a')} um)")
    network, factors = block_network(fs, fc)
    white = ota_white_powers(tuple(network.integrators), ota_white_uv, ota_levels)
    peaks = scaling.node_peaks(network, fs)
    unit_farad = caparray.unit_capacitance_ff(*unit_um) * 1e-15
    worst = noise.Conditions(unit_farad, WORST[1], kitmod.cap_corner_factor(WORST[2], kit))
    free = noise.optimal_levels(network, fs, worst, target_uv, white=white)
    levels = {}
    for name, level in free.items():
        settled = settle_level(scaling.capacitors_of(network, name), level)
        if settled is None:
            raise TableError(f"no level of {name} within {LEVEL_SLACK:.0%} above {level:.4f} leaves every "
                             f"remainder zero or at least {MIN_REMAINDER} unit")
        levels[name] = settled
    sized = scaling.scale_levels(network, levels)

    labels = labels_by_branch()
    names = {b: name for (name, _, _), b in zip(recovery.branch_values(network)[len(network.integrators):],
                                                  network.branches)}
    integrating = {name: label for (label, name, _) in recovery.branch_values(network)[:len(network.integrators)]}
    rows = []
    for integrator, value in sized.integrators.items():
        rows.append(_row(integrator, None, integrating[integrator], value, labels, peaks, unit_um, kit))
    for branch, original in zip(sized.branches, network.branches):
        rows.append(_row(branch.into, branch, names[original], branch.coefficient, labels, peaks, unit_um, kit))
    return Design(sized, factors, levels, free, peaks, rows, unit_um, unit_farad, white)


def _row(integrator, branch, name, value, labels, peaks, unit_um, kit):
    # Round the ratio to figures.RATIO_DIGITS here, where the generator, the
    # schematic and the views take it from. The scaling's last binary places
    # differ between machines and must not reach a drawn unit.
    value = figures.rounded(value)
    top, bottom = nets_of(integrator, branch)
    capacitor = caparray.Capacitor("C", value, top, bottom)
    pieces = caparray.plan_capacitor(capacitor, *unit_um, kit)
    whole = sum(1 for p in pieces if p.kind == "unit")
    fraction = next(((p.width, p.length) for p in pieces if p.kind == "fraction"), ())
    source = integrator if branch is None else branch.source
    peak = 1.0 if source == zmodel.INPUT else peaks[source]
    return Row(labels.get(name, ""), integrator, name, kind_of(integrator, branch), value, whole, fraction,
               caparray.drawn_ratio(pieces, *unit_um), top, bottom, peak)


def drawn_network(table):
    """The table's network with every capacitor at its drawn ratio."""
    drawn = {(row.integrator, row.branch): row.drawn_ratio for row in table.rows}
    names = [row.branch for row in table.rows if row.kind != "integrating"]
    integrators = {name: drawn[(name, row.branch)] for row in table.rows if row.kind == "integrating"
                   for name in [row.integrator]}
    branches = tuple(replace(b, coefficient=drawn[(b.into, name)]) for b, name in zip(table.network.branches, names))
    return zmodel.Network(integrators, branches, table.network.output, table.network.output_gain)


def passband_deviation_db(reference, other, fs=FS_HZ, edge=FC_HZ, points=2001):
    """Largest |dB difference| of VOUT between two networks from 0 to the band edge."""
    freqs = np.linspace(0.0, edge, points)
    a = np.abs(zmodel.ZModel(reference, fs).output_response(freqs))
    b = np.abs(zmodel.ZModel(other, fs).output_response(freqs))
    return float(np.max(np.abs(20 * np.log10(b / a))))


def within(value, limit):
    """True where a figure that must stay at or below a limit does."""
    return math.isfinite(value) and value <= limit


# totals

def capacitance_pf(table):
    """{integrator: drawn capacitance in pF at the typical corner}."""
    result = {}
    for row in table.rows:
        result[row.integrator] = result.get(row.integrator, 0.0) + row.drawn_ratio * table.unit_farad * 1e12
    return result


def arrays(table):
    """{integrator: [caparray.Capacitor]} of the five arrays, named by their table rows."""
    result = {}
    for k, row in enumerate(table.rows):
        capacitors = result.setdefault(row.integrator, [])
        capacitors.append(caparray.Capacitor(f"C{k}", row.ratio, row.top, row.bottom))
    return result


def array_estimate(capacitors, unit_um, kit):
    """(active cols, rows, MIM with dummies um2, area um2) of one array, by the generator's footprint."""
    cols, rows, width, height, mim = caparray.footprint(capacitors, *unit_um, kit)
    return cols, rows, mim, width * height


def noise_report(table, kit=None):
    """{corner: (total uV, shares)} of the drawn table at the worst crossing and the signed-off corners."""
    kit = kit or kitmod.load()
    drawn = drawn_network(table)
    result = {}
    for name, temp, cap in (WORST,) + CORNERS:
        conditions = noise.Conditions(table.unit_farad, temp, kitmod.cap_corner_factor(cap, kit))
        sources = noise.kt_c_sources(drawn, FS_HZ, conditions)
        result[name] = (noise.total_uv(sources), noise.shares_uv(sources))
    return result


def ota_white_uv(table):
    """{integrator: its OTA's white noise at the worst crossing, uV rms, scaled to the table's level}."""
    return {name: math.sqrt(power / table.levels[name]) * 1e6 for name, power in table.ota_white.items()}


def quadrature(*shares_uv):
    """Root sum of squares of noise shares in uV rms."""
    return math.sqrt(sum(share ** 2 for share in shares_uv))


# view and report

HEADER = "# generated by `python -m misolt.views` from misolt.filter.captable; do not edit\n"
COLUMNS = ["integrator", "capacitor", "label", "branch", "kind", "ratio_units", "whole_units", "fraction_width_um",
           "fraction_length_um", "drawn_ratio", "top", "bottom", "node_peak"]


def view(table, header=HEADER):
    buffer = io.StringIO()
    buffer.write(header)
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for k, row in enumerate(table.rows):
        fraction = [figures.fixed(side, 3) for side in row.fraction] or ["", ""]
        writer.writerow([row.integrator, f"C{k}", row.label, row.branch, row.kind,
                         figures.significant(row.ratio, figures.RATIO_DIGITS), row.whole_units, *fraction,
                         figures.fixed(row.drawn_ratio, 6), row.top, row.bottom, figures.fixed(row.peak, 4)])
    return buffer.getvalue()


def report(out=sys.stdout, kit=None):
    kit = kit or kitmod.load()
    table = design(kit=kit)

    def say(text=""):
        print(text, file=out)

    say(f"bitas_lowpass capacitor table: {FC_HZ:g} Hz at {FS_HZ:g} Hz, unit {table.unit_um[0]} x "
        f"{table.unit_um[1]} um = {table.unit_farad * 1e15:.2f} fF")
    say("scale factors (every integrator output to 1.0 V/V): " +
        ", ".join(f"{k} {v:.5f}" for k, v in table.factors.items()))
    say(f"ideal model's output gain over the prototype: {table.factors[table.network.output]:.6f}")
    say("levels (units per scaled coefficient), optimal and settled: " +
        ", ".join(f"{k} {table.free_levels[k]:.4f} -> {v:.4f}" for k, v in table.levels.items()))
    say()
    say(f"{'integrator':10s} {'cap':4s} {'label':8s} {'kind':12s} {'ratio':>10s} {'whole':>5s} "
        f"{'fraction um':>14s} {'drawn':>10s} {'top':>4s} {'bottom':>8s} {'peak':>6s}  branch")
    for k, row in enumerate(table.rows):
        fraction = f"{row.fraction[0]:.3f}x{row.fraction[1]:.3f}" if row.fraction else ""
        say(f"{row.integrator:10s} C{k:<3d} {row.label:8s} {row.kind:12s} {row.ratio:10.4f} {row.whole_units:5d} "
            f"{fraction:>14s} {row.drawn_ratio:10.4f} {row.top:>4s} {row.bottom:>8s} {row.peak:6.3f}  {row.branch}")
    say()
    pf = capacitance_pf(table)
    say("capacitance per integrator (pF): " + ", ".join(f"{k} {v:.2f}" for k, v in pf.items()) +
        f"; total {sum(pf.values()):.2f} pF")
    mim_total = area_total = 0.0
    for name, capacitors in arrays(table).items():
        cols, rows, mim, area = array_estimate(capacitors, table.unit_um, kit)
        mim_total += mim
        area_total += area
        say(f"array {name}: {len(capacitors)} capacitors, {cols} x {rows} places, MIM with dummies {mim:.0f} um2, "
            f"area about {area / 1e6:.4f} mm2")
    say(f"MIM with dummies {mim_total:.0f} um2 (MIM.gR {MIM_LIMIT_UM2:.0f}, target {MIM_TARGET_UM2:.0f}); arrays "
        f"about {area_total / 1e6:.3f} mm2 (budget {ARRAY_BUDGET_UM2 / 1e6:.2f}, target {ARRAY_TARGET_UM2 / 1e6:.2f}); "
        f"block about {(area_total + OTHER_BUDGET_UM2) / 1e6:.3f} mm2 with {OTHER_BUDGET_UM2 / 1e6:.2f} mm2 for the rest "
        f"(limit {BLOCK_LIMIT_UM2 / 1e6:.2f})")
    say()
    ktc = noise_report(table, kit)
    white = ota_white_uv(table)
    ktc_worst = ktc[WORST[0]][0]
    white_worst = quadrature(*white.values())
    say(f"OTA white at {WORST[0]}, the figures of {OTA_SOURCE} scaled to the levels: " +
        ", ".join(f"{k} {v:.2f}" for k, v in white.items()))
    for name, (total, shares) in ktc.items():
        say(f"kT/C at {name}: {total:.2f} uV rms; " + ", ".join(f"{k} {v:.2f}" for k, v in shares.items()))
    say(f"noise at {WORST[0]}: kT/C {ktc_worst:.2f} uV (share {KTC_BUDGET_UV:g}), OTA white {white_worst:.2f} uV "
        f"(share {OTA_WHITE_BUDGET_UV:g}), OTA flicker {OTA_FLICKER_UV:.2f} uV (share {FLICKER_BUDGET_UV:g}), total "
        f"{quadrature(ktc_worst, white_worst, OTA_FLICKER_UV):.2f} uV (budget {TOTAL_BUDGET_UV:g})")
    say(f"noise at {', '.join(name for name, _, _ in CORNERS)}: kT/C only, because the OTA figures of {OTA_SOURCE} "
        f"are given at {WORST[0]} alone")
    deviation = passband_deviation_db(table.network, drawn_network(table))
    say(f"capacitor quantisation: drawn against exact ratios, {deviation:.5f} dB in the passband "
        f"(share {QUANTISATION_DB} dB)")
    return table


def main(argv=None):
    return study.report_main(report, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
