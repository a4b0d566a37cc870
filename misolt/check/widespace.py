"""Wide-line spacing of Metal1 to Metal5 (rules M1.e, M1.f, Mn.e and Mn.f) on built GDS files.

Each of these rules asks a larger space beside a line wider than a width,
over a parallel run of more than a length: on Metal1 0.22 um beside lines
wider than 0.3 um (M1.e), on Metal2 to Metal5 0.24 um beside lines wider than
0.39 um (Mn.e), and on all five 0.6 um beside lines wider than 10 um (M1.f,
Mn.f), each over a run of more than the rule's length (1 um, 10 um). The
values are read from the kit's rule table. The kit's DRC deck, as sign-off
runs it, reported neither M3.e nor M5.f between two lines that are both wide
(signoff/pending, rows kitdrc:mn_e and kitdrc:mn_f), so this check holds all
four rules itself on every built cell. TopMetal1 has no rule of this kind,
and TopMetal2's TM2.bR is a recommended rule, which this check does not hold.

A metal's wide part is what an opening by half the width keeps (a line of
exactly the width vanishes). A place is a pair of facing edges of the merged
metal closer than the rule's space, one of which lies on the wide part along
more than the run, projected onto the other. Notches count as spaces. The
report gives each broken rule's count of places, the least gap and the centre
of the gap of least x, then least y.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from misolt import kit as kitmod
from misolt.check import read_layout

# (drawn layer, rule prefix, rule name prefix in reports)
METALS = (("Metal1", "M1", "M1"), ("Metal2", "Mn", "M2"), ("Metal3", "Mn", "M3"), ("Metal4", "Mn", "M4"),
          ("Metal5", "Mn", "M5"))
SUFFIXES = ("e", "f")


class CheckError(ValueError):
    """An input that can't be read: the check fails without a verdict."""


def rules(kit):
    """[(layer, report name, space, width, run)] in um, from the kit's rule table."""
    found = []
    for layer, prefix, name in METALS:
        for suffix in SUFFIXES:
            key = f"{prefix}_{suffix}"
            found.append((layer, f"{name}.{suffix}", kit.rule(key), kit.rule(f"{key}_w"), kit.rule(f"{key}_cr")))
    return found


def _overlap(part, other):
    """Length of part's projection onto other's line that falls within other, in dbu."""
    length = other.length()
    if length == 0:
        return 0
    ux, uy = (other.p2.x - other.p1.x) / length, (other.p2.y - other.p1.y) / length
    low, high = sorted(((p.x - other.p1.x) * ux + (p.y - other.p1.y) * uy) for p in (part.p1, part.p2))
    return max(0.0, min(high, length) - max(low, 0.0))


def region_places(metal, dbu, space, width, run):
    """Edge pairs of merged region metal that break one wide-line rule, with their gaps in dbu."""
    space_dbu = round(space / dbu)
    width_dbu = round(width / dbu)
    run_dbu = round(run / dbu)
    if width_dbu % 2:
        raise CheckError(f"a rule width of {width} um is an odd number of database units")
    merged = kdb.Region()
    merged.insert(metal)
    merged.merge()
    half = width_dbu // 2
    wide = merged.sized(-half).sized(half) & merged
    if wide.is_empty():
        return []
    # the wide part's border, grown by one unit so that edges lying on it are inside
    wide_band = wide.sized(1)
    pairs = merged.space_check(space_dbu, False, kdb.Metrics.Projection, None, run_dbu + 1, None)
    places = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = kdb.Edges([edge]) & wide_band
            if any(_overlap(part, other) > run_dbu for part in on_wide.each()):
                places.append(pair)
                break
    return places


def layer_region(layout, top, kit, name):
    """The merged, flattened drawn shapes of one metal in a cell."""
    index = layout.find_layer(*kit.layer(name))
    region = kdb.Region()
    if index is not None:
        region.insert(top.begin_shapes_rec(index))
    region.merge()
    return region


def cell_failures(gds, kit):
    """Failure lines of one built cell: one per broken rule, with the count, the least gap and the first place."""
    layout, top = read_layout(gds, CheckError)
    dbu = layout.dbu
    failures = []
    for layer, name, space, width, run in rules(kit):
        places = region_places(layer_region(layout, top, kit, layer), dbu, space, width, run)
        if not places:
            continue
        least = min(pair.distance() for pair in places) * dbu
        # a place is told by the centre of its gap, and the first is the one of least x, then least y
        centres = sorted((pair.bbox().center().x * dbu, pair.bbox().center().y * dbu) for pair in places)
        failures.append(f"FAIL {top.name} {name}: {len(places)} place(s) where {layer} wider than {width:g} um "
                        f"stands {least:.3f} um from other {layer} over more than {run:g} um, below {space:g} um, "
                        f"first at ({centres[0][0]:.3f}, {centres[0][1]:.3f})")
    return failures


def run(gds_folder, cells, kit=None):
    """Checks the named cells (every GDS in gds_folder when none is named); returns how many fail."""
    kit = kit or kitmod.load()
    folder = Path(gds_folder)
    if cells:
        paths = [folder / f"{cell}.gds" for cell in sorted(cells)]
    else:
        paths = sorted(folder.glob("*.gds"))
        if not paths:
            raise CheckError(f"{folder} holds no GDS file")
    failed = 0
    for path in paths:
        failures = cell_failures(path, kit)
        for line in failures:
            print(line)
        if failures:
            failed += 1
        else:
            print(f"PASS {path.stem}: M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        failed = run(args.gds, set(args.cells))
    except (CheckError, kitmod.KitError, OSError, RuntimeError) as error:
        print(f"FAIL wide-line spacing: {error}")
        return 2
    print(f"wide-line spacing: {'FAIL' if failed else 'PASS'}, {failed} cell(s) failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
