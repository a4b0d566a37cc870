"""The BITAS sizing study: SBLP1 recovery, the SBLP1 and SODLP1 comparison, and the alpha table.

`python -m misolt.filter.study` prints the whole study; misolt.views writes its
tables as CSV views.
"""

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass

from misolt import figures
from misolt.filter import bitas, prototype, recovery, scaling, table3, zmodel
from misolt.filter.extrema import least

# the block's design point
FC_HZ = 20e3
FS_HZ = 1.024e6

# The column's common node maximum, in volts per volt of input. The paper does
# not state it; equal maxima of 1 V/V read its SODLP1 V1' and V3 capacitors
# within 0.3 %, while VOUT's own peak of 0.5 makes V1's 65 % larger.
SODLP1_PEAK = 1.0

# Branches whose values agree this closely in ratio are one value, and the
# first of them in the network's order is named. Their last binary places
# differ from one machine to the next and must not pick the name.
SAME_VALUE = 1e-9


def label_order(labels):
    return sorted(labels, key=lambda label: int(label[1:]))


def first_nearest(target, values):
    """Index of the first of values nearest to target in ratio, within SAME_VALUE of the nearest."""
    distances = [abs(math.log(value / target)) for value in values]
    _, nearest = least(distances)
    return next(k for k, distance in enumerate(distances) if distance <= nearest + SAME_VALUE)


def nearest_candidate(target, pool):
    """The first candidate of pool nearest to target, by first_nearest."""
    return pool[first_nearest(target, [c.value for c in pool])]


def levels_for(proto, t, alpha2):
    """The impedance levels under which V1' and V3 are drawn with their alpha2 coupling as one unit."""
    return {"V1'": 1 / alpha2, "V3": 1 / alpha2}


# level readings of the unmapped labels
def level_readings(proto, t):
    alpha2 = bitas.alphas(proto, t).a2
    return {
        "alpha2": (alpha2, levels_for(proto, t, alpha2)),
        "alpha2 rounded to 0.939": (round(alpha2, 3), levels_for(proto, t, round(alpha2, 3))),
    }


@dataclass(frozen=True)
class Row:
    label: str
    published: float
    branch: str
    ours: float
    how: str

    @property
    def difference(self):
        return self.ours - self.published

    @property
    def difference_pct(self):
        return 100 * (self.ours - self.published) / self.published


def sblp1_rows(proto, fit):
    """Our value beside every SBLP1 label at the recovered t, unit level."""
    rows = []
    mapped = {m.label: m for m in fit.mapped}
    pool = recovery.candidates(proto, fit.t)
    for label in label_order(table3.SBLP1):
        published = table3.SBLP1[label]
        if label in mapped:
            m = mapped[label]
            rows.append(Row(label, published, " | ".join(m.branches), m.model, "mapped"))
        else:
            best = nearest_candidate(published, pool)
            rows.append(Row(label, published, best.name, best.value, "nearest, not mapped"))
    return rows


def level_rows(proto, fit):
    """Every SBLP1 label against the branches with V1' and V3 at the levels of level_readings."""
    result = {}
    for reading, (alpha2, levels) in level_readings(proto, fit.t).items():
        mapped, still = recovery.map_labels(table3.SBLP1, proto, fit.t, recovery.TOLERANCE, levels)
        pool = recovery.candidates(proto, fit.t, levels)
        rows = [Row(m.label, m.value, " | ".join(m.branches), m.model, f"level 1/{alpha2:.5g}") for m in mapped]
        for label, value, _ in still:
            best = nearest_candidate(value, pool)
            rows.append(Row(label, value, best.name, best.value, "nearest, not mapped"))
        result[reading] = sorted(rows, key=lambda row: int(row.label[1:]))
    return result


def scaled_network(proto, t, fs, peak=SODLP1_PEAK):
    """Eqs. 8 to 10 at t with equal node maxima and the smallest capacitor of each integrator one unit."""
    equal, _ = scaling.equal_peaks(zmodel.ladder(bitas.alphas(proto, t)), fs, peak)
    return scaling.unit_smallest(equal)


def sodlp1_rows(proto, fit, fs):
    """Our scaled value beside every SODLP1 label, for the branch its SBLP1 label maps to."""
    values = {name: value for name, _, value in recovery.branch_values(scaled_network(proto, fit.t, fs))}
    # the level reading maps every label that it can, the unit level the rest
    branches = {row.label: tuple(row.branch.split(" | "))
                for row in level_rows(proto, fit)["alpha2"] if row.how.startswith("level")}
    for m in fit.mapped:
        branches.setdefault(m.label, m.branches)
    result = []
    for label in label_order(table3.SODLP1):
        published = table3.SODLP1[label]
        if label not in branches:
            result.append(Row(label, published, "", math.nan, "no branch"))
            continue
        names = branches[label]
        k = first_nearest(published, [values[name] for name in names])
        others = "; ".join(f"{name} {figures.fixed(values[name], 4)}" for name in names if name != names[k])
        how = "one branch" if len(names) == 1 else f"nearest of {len(names)}: {others}"
        result.append(Row(label, published, names[k], values[names[k]], how))
    return result


def alpha_rows(proto, fit):
    """alpha1 to alpha9 and the ratios of eq. 47 at the recovered SBLP1 t and at the block's design point."""
    designs = [("SBLP1 recovered", fit.t, bitas.ratio_from_warp(fit.t)),
               ("bitas_lowpass", bitas.warp(FC_HZ, FS_HZ), FC_HZ / FS_HZ)]
    rows = []
    for design, t, ratio in designs:
        row = {"design": design, "t": t, "fc_over_fs": ratio}
        row.update(bitas.alphas(proto, t).as_dict())
        row.update({
            "CL2": bitas.inductor_ratio(proto.l2, t), "CCL2": bitas.inductor_unswitched_ratio(proto.l2, t),
            "CL4": bitas.inductor_ratio(proto.l4, t), "CCL4": bitas.inductor_unswitched_ratio(proto.l4, t),
        })
        rows.append(row)
    return rows


# CSV views

def _csv(header, columns, rows):
    buffer = io.StringIO()
    buffer.write(header)
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return buffer.getvalue()


def _number(value, digits=6, scale=None):
    return "" if isinstance(value, float) and math.isnan(value) else figures.significant(value, digits, scale)


def views(header, proto=prototype.CC052548):
    """{file name: text} of the study's CSV views."""
    fit = recovery.recover(table3.SBLP1, proto)
    alphas = alpha_rows(proto, fit)
    columns = list(alphas[0])
    alpha_csv = _csv(header, columns, [[row[c] if c == "design" else _number(row[c], 8) for c in columns]
                                       for row in alphas])

    level = level_rows(proto, fit)["alpha2"]
    level_by_label = {row.label: row for row in level}
    sblp1 = []
    for row in sblp1_rows(proto, fit):
        other = level_by_label.get(row.label)
        sblp1.append([row.label, _number(row.published), row.how, row.branch, _number(row.ours),
                      _number(row.difference, 4, row.published), _number(row.difference_pct, 4, 100),
                      other.branch if other else "", _number(other.ours) if other else "",
                      _number(other.difference_pct, 4, 100) if other else ""])
    sblp1_csv = _csv(header, ["label", "published", "mapping", "branch", "ours", "difference",
                              "difference_pct", "branch_at_level_1_over_alpha2", "ours_at_level",
                              "difference_at_level_pct"], sblp1)

    sodlp1 = [[row.label, _number(row.published), row.branch, _number(row.ours),
               _number(row.difference, 4, row.published), _number(row.difference_pct, 4, 100), row.how]
              for row in sodlp1_rows(proto, fit, table3.FS_HZ)]
    sodlp1_csv = _csv(header, ["label", "published", "branch", "ours", "difference", "difference_pct",
                               "note"], sodlp1)
    return {"bitas_alphas.csv": alpha_csv, "bitas_sblp1.csv": sblp1_csv, "bitas_sodlp1.csv": sodlp1_csv}


# printed study

def report(proto=prototype.CC052548, out=sys.stdout):
    def say(text=""):
        print(text, file=out)

    analysis = prototype.analyse(proto)
    say("prototype CC 052548 (ABCD cascade)")
    say(f"  passband ripple       {analysis.ripple_db:.5f} dB")
    say(f"  least stopband loss   {analysis.stopband_loss_db:.5f} dB")
    say(f"  stopband edge         {analysis.stopband_edge:.6f} (normalised)")
    say(f"  DC gain               {analysis.dc_gain:.6f}")

    fit = recovery.recover(table3.SBLP1, proto)
    say()
    say("SBLP1 recovery (least squares over the labels mapped to t-dependent branches)")
    say(f"  t = {fit.t:.6f}, fc/fs = {fit.fc_over_fs:.6f} "
        f"(hand value t = {table3.HAND_T}, fc/fs = {table3.HAND_RATIO}); "
        f"mapping settled in {fit.rounds} rounds")
    for m in sorted(fit.mapped, key=lambda m: int(m.label[1:])):
        kind = "fitted" if m.depends_on_t else "constant"
        say(f"  {m.label:4s} {m.value:8.4f}  {kind:8s} residual {m.residual:+.2e}  {' | '.join(m.branches)}")
    say("  not mapped, with the nearest branches:")
    for label, value, near in sorted(fit.unmapped, key=lambda u: int(u[0][1:])):
        text = "; ".join(f"{c.name} {c.value:.4f} ({100 * (value / c.value - 1):+.2f} %)" for c in near)
        say(f"  {label:4s} {value:8.4f}  {text}")
    for reading, rows in level_rows(proto, fit).items():
        say(f"  every label with V1' and V3 at the level 1/({reading}):")
        for row in rows:
            say(f"  {row.label:4s} {row.published:8.4f}  {row.how:22s} {row.branch} {row.ours:.4f} "
                f"({row.difference_pct:+.3f} %)")

    say()
    say(f"SODLP1 against eqs. 8 to 10 at the recovered t, node maxima {SODLP1_PEAK} V/V, "
        f"smallest capacitor of each integrator one unit")
    for row in sodlp1_rows(proto, fit, table3.FS_HZ):
        if row.how == "no branch":
            say(f"  {row.label:4s} {row.published:8.4f}  no branch")
            continue
        say(f"  {row.label:4s} {row.published:8.4f}  ours {row.ours:8.4f} ({row.difference_pct:+7.2f} %)  "
            f"{row.branch}; {row.how}")

    say()
    for design, fc, fs in (("SBLP1", table3.FC_HZ, table3.FS_HZ), ("bitas_lowpass", FC_HZ, FS_HZ)):
        model = zmodel.design(proto, fc, fs)
        t = bitas.warp(fc, fs)
        edge = fs / math.pi * math.atan(analysis.stopband_edge * t)
        stop_f, stop = model.stopband_loss_db(edge)
        say(f"z-model of {design} (fc = {fc:g} Hz, fs = {fs:g} Hz, t = {t:.6f})")
        say(f"  DC gain {model.dc_gain():.6f}, ripple {model.passband_ripple_db(fc):.5f} dB, "
            f"least stopband loss {stop:.5f} dB at {stop_f:.1f} Hz above the edge {edge:.1f} Hz")
        say("  node peaks per volt of input: " + ", ".join(
            f"{name} {peak:.4f} at {f / 1e3:.3f} kHz" for name, (f, peak) in model.peaks().items()))
        say("  alphas: " + ", ".join(f"{k} {v:.5f}" for k, v in bitas.alphas(proto, t).as_dict().items()))
    return fit


def report_main(report, description, argv=None):
    """The command line of a printed report: no options, and an error of the design exits with 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.parse_args(argv)
    try:
        report()
    except (ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return report_main(report, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
