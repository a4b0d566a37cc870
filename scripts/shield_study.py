#!/usr/bin/env python3
"""Shield study: extracted coupling from a clock line beside caparray_ref to its nets.

The reference array is built by the product package (shield on) and by a copy
of it patched with benches/study/shield_off.patch (shield off). A clock line
CLK on Metal3 or TopMetal1 is added parallel to the top edge, beside the
outermost TopMetal1 shape of the bus, and signoff extracts every study cell.
The coupling of CLK to each port is summed from the extracted netlist and
compared with an ngspice AC run of benches/study/shield.sp on the same cells.
"""

import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

from misolt import kit as kitmod
from misolt import sweeps
from misolt.circuit import Subcircuit
from misolt.layout import caparray
from misolt.measure import coupling

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/study/shield.toml"
SIM_LOG = ROOT / "build" / "signoff" / "shield.sim.shield" / "spec" / "shield" / "tt" / "run.log"
PATCH = ROOT / "benches" / "study" / "shield_off.patch"
REFERENCE = sweeps.REFERENCE
CLOCK = "CLK"
TOP_NET = "TOP"
METAL3_WIDTH = 1.0
# A clock line beside the array edge stands this far outside the outermost TopMetal1 shape.
CLOCK_SPACE = 1.64
# ngspice and the summed netlist must agree within this
AGREEMENT_FF = 0.01
AGREEMENT_REL = 0.005

BUILD = """
import sys
import misolt
from misolt import sweeps
from misolt.layout import caparray
capacitors, width, length = sweeps.CAPARRAYS[sweeps.REFERENCE]
caparray.build(sweeps.REFERENCE, capacitors, width, length, out_dir=sys.argv[1], device_dir=sys.argv[2])
print(misolt.__file__)
"""


class StudyError(RuntimeError):
    pass


def build_reference(package_root, out_dir, device_dir):
    """caparray_ref as drawn by the misolt package found at package_root."""
    done = subprocess.run([sys.executable, "-c", BUILD, str(out_dir), str(device_dir)],
                          cwd=package_root, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"building {REFERENCE} in {package_root} failed:\n{done.stderr}")
    used = Path(done.stdout.split()[-1]).resolve().parent
    if used != (Path(package_root) / "misolt").resolve():
        raise StudyError(f"the build in {package_root} imported misolt from {used}")
    return Path(out_dir) / "gds" / f"{REFERENCE}.gds"


def unshielded_package(folder):
    """A copy of misolt/ with the study patch applied; the product is never patched."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "misolt", folder / "misolt", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=folder, check=True)
    return folder


def top_band(gds_path, kit):
    """Outermost TopMetal1 edge above the MIM plates, and the x span of the shapes there."""
    library = gdstk.read_gds(str(gds_path))
    cell = next(c for c in library.top_level() if c.name == REFERENCE)
    tm1, mim = kit.layer("TopMetal1"), kit.layer("MIM")
    polygons = cell.get_polygons()
    mim_top = max(p.bounding_box()[1][1] for p in polygons if (p.layer, p.datatype) == mim)
    band = [p.bounding_box() for p in polygons
            if (p.layer, p.datatype) == tm1 and p.bounding_box()[0][1] >= mim_top]
    if not band:
        raise StudyError(f"{gds_path}: no TopMetal1 above the MIM plates")
    return (max(b[1][1] for b in band), min(b[0][0] for b in band), max(b[1][0] for b in band))


def add_clock(gds_path, cell_name, layer_name, y0, x0, x1, kit, out_path):
    """The array renamed to cell_name, with a clock line from y0 upwards and its CLK label."""
    library = gdstk.read_gds(str(gds_path))
    cell = next(c for c in library.top_level() if c.name == REFERENCE)
    cell.name = cell_name
    width = METAL3_WIDTH if layer_name == "Metal3" else kit.rule("TM1_a")
    layer, text = kit.layer(layer_name), kit.layer(layer_name, "text")
    y1 = kitmod.snap(y0 + width)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.Label(CLOCK, (kitmod.snap((x0 + x1) / 2), kitmod.snap((y0 + y1) / 2)),
                         layer=text[0], texttype=text[1]))
    library.write_gds(str(out_path))
    return width


def write_schematic(cell_name, kit, out_path):
    """The array's subcircuit with CLK added as a port that no device touches."""
    capacitors, width, length = sweeps.CAPARRAYS[REFERENCE]
    pieces = caparray.plan(capacitors, width, length, kit)
    array = caparray.schematic(REFERENCE, capacitors, pieces)
    circuit = Subcircuit(cell_name, [*array.ports, CLOCK], array.instances,
                         comment=f"{cell_name}: written by scripts/shield_study.py, {REFERENCE} with a clock line")
    out_path.write_text(circuit.spice())
    return circuit.ports


def signoff(*args):
    done = subprocess.run(["signoff", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"signoff {' '.join(args)} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def ac_figures(log_text):
    """NAME_ff figures that the study deck echoed into its run log, in fF."""
    figures = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].endswith("_ff"):
            if words[0] in figures:
                raise StudyError(f"{words[0]} is printed twice in the study run")
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise StudyError(f"garbled figure line {line.strip()!r} in the study run") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/study/shield")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    if out != (ROOT / "build" / "study" / "shield").resolve():
        raise StudyError(f"{CONFIG} reads its cells from build/study/shield, not {args.out}")
    kit = kitmod.load()
    for sub in ("gds", "spice", "extracted"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    devices = out / "devices"

    # both arrays
    shielded = build_reference(ROOT, out / "on", devices)
    unshielded = build_reference(unshielded_package(out / "package_off"), out / "off", devices)
    on_top, x0, x1 = top_band(shielded, kit)
    off_top, _, _ = top_band(unshielded, kit)

    # study cells: the clock line at the shielded array's position, or at the same space from the bare bus
    cells = {}
    for layer_name, tag in (("Metal3", "m3"), ("TopMetal1", "tm1")):
        y = kitmod.snap(on_top + CLOCK_SPACE)
        y_near = kitmod.snap(off_top + CLOCK_SPACE)
        for name, gds, y0, outermost in ((f"shield_on_{tag}", shielded, y, on_top),
                                         (f"shield_off_{tag}", unshielded, y, off_top),
                                         (f"shield_off_{tag}_near", unshielded, y_near, off_top)):
            width = add_clock(gds, name, layer_name, y0, x0, x1, kit, out / "gds" / f"{name}.gds")
            write_schematic(name, kit, out / "spice" / f"{name}.spice")
            cells[name] = {"layer": layer_name, "width_um": width, "clock_y_um": y0,
                           "space_um": round(y0 - outermost, 3), "x0_um": x0, "x1_um": x1}

    # extraction and the AC run
    signoff("extract", CONFIG, *cells)
    for name in cells:
        shutil.copy(ROOT / "build" / "extracted" / f"{name}.spice", out / "extracted" / f"{name}.spice")
    (out / "sim.txt").write_text(signoff("sim", CONFIG, "shield", "--corner", "tt"))
    if not SIM_LOG.is_file():
        raise StudyError(f"the AC run left no {SIM_LOG}")
    shutil.copy(SIM_LOG, out / "run.log")
    figures = ac_figures(SIM_LOG.read_text())

    rows, disagreements = [], []
    for name, placement in cells.items():
        text = (out / "extracted" / f"{name}.spice").read_text()
        totals = coupling.coupling_ff(text, name, CLOCK)
        for net, summed in totals.items():
            key = f"{name}_{net}_ff".lower()
            if key not in figures:
                raise StudyError(f"the AC run printed no {key}")
            ac = figures[key]
            if abs(ac - summed) > max(AGREEMENT_FF, AGREEMENT_REL * abs(summed)):
                disagreements.append(f"{name} CLK to {net}: netlist {summed:.3f} fF, ngspice {ac:.3f} fF")
            rows.append({"cell": name, **placement, "net": net,
                         "netlist_ff": round(summed, 4), "ngspice_ff": round(ac, 4)})

    with open(out / "coupling.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'cell':22} {'space':>7} {'net':5} {'netlist fF':>11} {'ngspice fF':>11}")
    for row in rows:
        print(f"{row['cell']:22} {row['space_um']:7.3f} {row['net']:5} {row['netlist_ff']:11.4f} "
              f"{row['ngspice_ff']:11.4f}")
    print(f"wrote {out / 'coupling.csv'}")
    if disagreements:
        print("\n".join(["the two methods disagree:", *disagreements]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, coupling.CouplingError, kitmod.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
