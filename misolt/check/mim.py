"""MIM area of every cell that one sign-off configuration lists, measured on the built GDS.

Sign-off's DRC judges rule MIM.gR on the whole configuration, so the filter's
arrays share the kit's MIM total with the primitive sweep's own arrays. This
report prints each cell's MIM, the sweep's share, the filter's share and how
far the filter's arrays can grow before the configuration reaches MIM.gR. It
fails when the sweep's own arrays take more than their budget, and when a
listed cell's GDS is missing or the configuration can't be read.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from misolt import kit as kitmod
from misolt import sweeps
from misolt.check import read_layout
from misolt.filter.captable import MIM_LIMIT_UM2

# The sweep's own arrays stay below this, so that the filter's table, raised
# for noise to 141,500 um2 with dummies, leaves room under MIM.gR.
SWEEP_BUDGET_UM2 = 20000.0


class MimError(ValueError):
    """A configuration or a GDS that the report can't read."""


def configured_cells(config_path):
    """(cells, layout pattern) of a configuration's [library] table."""
    path = Path(config_path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MimError(f"{path}: {error}") from error
    library = config.get("library")
    if not isinstance(library, dict):
        raise MimError(f"{path} has no [library] table")
    cells, layout = library.get("cells"), library.get("layout")
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise MimError(f"{path}: [library] cells is not a list of cell names")
    if not isinstance(layout, str) or "{cell}" not in layout:
        raise MimError(f"{path}: [library] layout is not a path with {{cell}}")
    return cells, layout


def mim_area_um2(gds_path, kit):
    """Merged MIM area of a GDS file's top cell and everything below it, in um2."""
    layout, top = read_layout(gds_path, MimError)
    layer, datatype = kit.layer("MIM")
    index = layout.find_layer(layer, datatype)
    if index is None:
        return 0.0
    region = kdb.Region(top.begin_shapes_rec(index)).merged()
    return region.area() * layout.dbu ** 2


def measure(config_path, root="."):
    """{cell: MIM um2} of every cell of the configuration, in its order."""
    kit = kitmod.load()
    cells, pattern = configured_cells(config_path)
    return {cell: mim_area_um2(Path(root) / pattern.format(cell=cell), kit) for cell in cells}


def shares(areas, filter_cells=frozenset(sweeps.FILTER_CELLS.values())):
    """(sweep's own MIM, filter's MIM) of a configuration's cells."""
    own = sum(a for cell, a in areas.items() if cell not in filter_cells)
    filtered = sum(a for cell, a in areas.items() if cell in filter_cells)
    return own, filtered


def report(areas, out=print, limit=MIM_LIMIT_UM2, budget=SWEEP_BUDGET_UM2):
    """Prints the cells with MIM and the totals; returns the failures (an empty list when within budget)."""
    for cell, area in areas.items():
        if area > 0:
            out(f"{cell:20s} {area:10.0f} um2")
    own, filtered = shares(areas)
    total = own + filtered
    out(f"{sum(1 for a in areas.values() if a > 0)} of {len(areas)} cells hold MIM: sweep's own arrays "
        f"{own:.0f} um2 (budget {budget:.0f}), filter's arrays {filtered:.0f} um2, total {total:.0f} um2 "
        f"against MIM.gR {limit:.0f} um2")
    if filtered > 0:
        out(f"the filter's arrays can grow {(limit - own) / filtered:.3f} times before the configuration "
            f"reaches MIM.gR")
    failures = []
    if own > budget:
        failures.append(f"the sweep's own arrays hold {own:.0f} um2 of MIM, over their budget of {budget:.0f} um2")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", nargs="?", default="signoff/primitives.toml")
    parser.add_argument("--root", default=".", help="folder that the configuration's paths are relative to")
    args = parser.parse_args(argv)
    print(f"MIM of {args.config}, measured on the built GDS")
    try:
        areas = measure(args.config, args.root)
    except (MimError, kitmod.KitError) as error:
        print(f"FAIL MIM total: {error}")
        return 2
    failures = report(areas)
    for failure in failures:
        print(f"FAIL MIM total: {failure}")
    print(f"MIM total: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
