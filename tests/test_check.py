"""Layout check of the capacitor arrays on clean, planted and garbled input."""

import csv
import io
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from misolt import kit as kitmod
from misolt import sweeps, views
from misolt.check import caparray as check
from misolt.check.caparray import CheckError, TableArray, TableCapacitor
from misolt.filter import captable
from misolt.layout import caparray

ROOT = Path(__file__).resolve().parent.parent
NAME = "caparray_ref"
FAULTS = {
    "unit_dropped": "C9 has 7 whole units",
    "guard_removed": "guard ring",
    "dummy_removed": "dummy ring",
    "shield_removed": "shield: TOP on TopMetal1 lies over no Metal5 VSS",
    "shield_lines_removed": "shield: TOP has",
    "unit_moved": "placement: C9 has 2 whole units without a partner",
    "trimmed_moved": "placement: C1's trimmed unit at (4, 0) is not among the 3 places nearest the centre",
}

BUILD = """
import sys
import misolt
from misolt import sweeps
from misolt.layout import caparray
capacitors, width, length = sweeps.CAPARRAYS["caparray_ref"]
caparray.build("caparray_ref", capacitors, width, length, out_dir=sys.argv[1], device_dir=sys.argv[2])
print(misolt.__file__)
"""


@pytest.fixture(scope="module")
def reference(tmp_path_factory, device_dir):
    folder = tmp_path_factory.mktemp("reference")
    capacitors, width, length = sweeps.CAPARRAYS[NAME]
    caparray.build(NAME, capacitors, width, length, out_dir=folder, device_dir=device_dir)
    table = folder / "caparray_table.csv"
    table.write_text(views.caparray_table())
    return table, folder / "gds"


@pytest.fixture(scope="module")
def planted(tmp_path_factory, device_dir):
    """GDS folder of caparray_ref built by a patched copy of the package, per fault."""
    folders = {}
    for fault in FAULTS:
        folder = tmp_path_factory.mktemp(fault)
        shutil.copytree(ROOT / "misolt", folder / "misolt", ignore=shutil.ignore_patterns("__pycache__"))
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                       cwd=folder, check=True)
        done = subprocess.run([sys.executable, "-c", BUILD, str(folder / "out"), str(device_dir)],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert Path(done.stdout.split()[-1]).parent == folder / "misolt"
        folders[fault] = folder / "out" / "gds"
    return folders


def run(table, gds_dir, names=(NAME,)):
    lines = []
    failed = check.run(table, gds_dir, set(names), out=lines.append)
    return failed, lines


def cli(table, gds_dir, *names):
    return subprocess.run([sys.executable, "-m", "misolt.check", "--table", str(table), "--gds", str(gds_dir),
                           *names], cwd=ROOT, capture_output=True, text=True)


def edited(text, capacitor, columns=None, **changes):
    """The table text with one row of caparray_ref changed, comment lines kept."""
    lines = text.splitlines(keepends=True)
    comments = "".join(line for line in lines if line.startswith("#"))
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    for row in rows:
        if row["array"] == NAME and row["capacitor"] == capacitor:
            row.update(changes)
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=columns or views.COLUMNS, lineterminator="\n",
                            extrasaction="ignore")
    writer.writeheader()
    writer.writerows(rows)
    return comments + buffer.getvalue()


# clean array

@pytest.mark.parametrize("source", ["generated", "committed"])
def test_clean_array_passes(reference, source):
    table, gds_dir = reference
    if source == "committed":
        table = ROOT / "views" / "caparray_table.csv"
    failed, lines = run(table, gds_dir)
    assert failed == 0, lines
    assert len(lines) == 1
    assert lines[0].startswith("PASS caparray_ref")


# planted faults

@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails(reference, planted, fault):
    table, _ = reference
    failed, lines = run(table, planted[fault])
    assert failed == 1
    assert len(lines) == 1
    assert lines[0].startswith("FAIL caparray_ref: ")
    assert FAULTS[fault] in lines[0]
    if fault == "shield_lines_removed":
        # the strips stay, so the route is covered and only the flank test fails
        assert "lies over no Metal5 VSS" not in lines[0]


def test_swapped_units_of_two_capacitors_fail(tmp_path, device_dir):
    # caparray_large, whose counts the swap keeps: only the placement test can see it
    folder = tmp_path / "swapped"
    shutil.copytree(ROOT / "misolt", folder / "misolt", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "units_swapped.patch")],
                   cwd=folder, check=True)
    script = BUILD.replace("caparray_ref", "caparray_large")
    done = subprocess.run([sys.executable, "-c", script, str(folder / "out"), str(device_dir)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    table = tmp_path / "caparray_table.csv"
    table.write_text(views.caparray_table())
    failed, lines = run(table, folder / "out" / "gds", ("caparray_large",))
    assert failed == 1
    assert "placement: A has 3 whole units without a partner" in lines[0]
    assert "placement: B has 3 whole units without a partner" in lines[0]
    assert "units in 2 capacitors" not in lines[0]


def test_strips_removed_in_every_array_fail(tmp_path, device_dir):
    folder = tmp_path / "strips"
    shutil.copytree(ROOT / "misolt", folder / "misolt", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "strips_removed.patch")],
                   cwd=folder, check=True)
    script = ("import sys\nfrom misolt import sweeps\nfrom misolt.layout import caparray\n"
              "for name, (caps, w, l) in sweeps.CAPARRAYS.items():\n"
              "    caparray.build(name, caps, w, l, out_dir=sys.argv[1], device_dir=sys.argv[2])\n")
    done = subprocess.run([sys.executable, "-c", script, str(folder / "out"), str(device_dir)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    table = tmp_path / "caparray_table.csv"
    table.write_text(views.caparray_table())
    failed, lines = run(table, folder / "out" / "gds", tuple(sweeps.CAPARRAYS))
    assert failed == len(sweeps.CAPARRAYS), lines
    assert all("lies over no Metal5 VSS" in line for line in lines), lines


def test_planted_fault_fails_on_command_line(reference, planted):
    table, _ = reference
    done = cli(table, planted["guard_removed"], NAME)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "guard ring" in done.stdout


# missing GDS

def test_missing_gds_fails(reference, tmp_path):
    table, _ = reference
    failed, lines = run(table, tmp_path)
    assert failed == 1
    assert lines == [f"FAIL caparray_ref: {tmp_path / 'caparray_ref.gds'} is missing"]
    assert cli(table, tmp_path, NAME).returncode != 0


# garbled table

def garbled(text, case):
    if case == "empty":
        return ""
    if case == "missing_column":
        return edited(text, "C9", columns=[c for c in views.COLUMNS if c != "whole_units"])
    if case == "whole_units_not_a_number":
        return edited(text, "C9", whole_units="eight")
    if case == "too_few_fields":
        lines = text.splitlines(keepends=True)
        return "".join(",".join(line.split(",")[:6]) + "\n" if line.startswith(f"{NAME},C1,") else line
                       for line in lines)
    if case == "unit_changes":
        return edited(text, "C9", unit_width_um="11.000")
    raise ValueError(case)


GARBLED = {
    "missing_file": "is missing",
    "empty": "is empty",
    "missing_column": "lacks the columns whole_units",
    "whole_units_not_a_number": "'eight'",
    "too_few_fields": "wrong number of fields",
    "unit_changes": "array caparray_ref changes its unit or grid",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(reference, tmp_path, case):
    table, gds_dir = reference
    bad = tmp_path / "caparray_table.csv"
    if case != "missing_file":
        bad.write_text(garbled(table.read_text(), case))
    with pytest.raises(CheckError, match=GARBLED[case]):
        run(bad, gds_dir)
    done = cli(bad, gds_dir, NAME)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout.startswith("FAIL layout check: ")


def test_unknown_array_fails(reference):
    table, gds_dir = reference
    with pytest.raises(CheckError, match="arrays caparray_absent are not in the capacitor table"):
        run(table, gds_dir, names=(NAME, "caparray_absent"))
    assert cli(table, gds_dir, "caparray_absent").returncode == 2


def test_garbled_line_is_named_as_in_the_file(reference, tmp_path):
    table, gds_dir = reference
    text = edited(table.read_text(), "C9", whole_units="eight")
    number = next(i for i, line in enumerate(text.splitlines(), start=1) if line.startswith(f"{NAME},C9,"))
    bad = tmp_path / "caparray_table.csv"
    bad.write_text(text)
    with pytest.raises(CheckError, match=f"line {number}:"):
        run(bad, gds_dir)


# counts and nets against the table

@pytest.mark.parametrize("whole_units", [9, 7])
def test_unit_count_off_the_table_fails(reference, tmp_path, whole_units):
    table, gds_dir = reference
    bad = tmp_path / "caparray_table.csv"
    bad.write_text(edited(table.read_text(), "C9", whole_units=str(whole_units)))
    failed, lines = run(bad, gds_dir)
    assert failed == 1
    assert f"C9 has 8 whole units, the table says {whole_units}" in lines[0]


def test_unit_on_unknown_nets_fails(reference, tmp_path):
    table, gds_dir = reference
    bad = tmp_path / "caparray_table.csv"
    bad.write_text(edited(table.read_text(), "C1", bottom="BX"))
    failed, lines = run(bad, gds_dir)
    assert failed == 1
    assert "has top TOP and bottom B1, which is no capacitor of the table" in lines[0]
    assert "C1 has 0 whole units, the table says 2" in lines[0]


# centroid rule

@pytest.mark.parametrize("places, centre, pitch", [
    ([0, 10, 25, 35], 17.5, 15),
    ([35, 25, 10, 0], 17.5, 15),
    ([0, 10, 20], 10, 10),
    ([20, 10, 0], 10, 10),
    ([5], 5, 0),
])
def test_central_pitch(places, centre, pitch):
    assert check._central_pitch(places, centre) == pitch


UNIT = 10.0
PITCH = 20.0


def draw_row(path, fraction_width, kit):
    """5 x 3 places at a 20 um pitch, ring of dummies around A (whole), B (whole), A (trimmed).

    A's centroid then lies 20 * (10 - w) / (10 + w) um left of the centre.
    """
    cell = gdstk.Cell("row")

    def rect(name, x0, y0, x1, y1):
        layer, datatype = kit.layer(name)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def label(name, text, x, y):
        layer, texttype = kit.layer(name, "text")
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))

    def ring(name, outer, inner):
        (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = outer, inner
        rect(name, ox0, oy0, ox1, iy0)
        rect(name, ox0, iy1, ox1, oy1)
        rect(name, ox0, iy0, ix0, iy1)
        rect(name, ix1, iy0, ox1, iy1)

    # units
    for col in range(5):
        for row in range(3):
            x, y = col * PITCH + UNIT / 2, row * PITCH + UNIT / 2
            width = fraction_width if (col, row) == (3, 1) else UNIT
            rect("MIM", x - width / 2, y - UNIT / 2, x + width / 2, y + UNIT / 2)
            rect("Vmim", x - 0.5, y - 0.5, x + 0.5, y + 0.5)

    # top plates
    rect("TopMetal1", 19, 19, 71, 31)
    label("TopMetal1", "TOP", 45, 25)

    # bottom plates, A's two joined on Metal4
    for col in (1, 2, 3):
        x = col * PITCH + UNIT / 2
        rect("Metal5", x - 5.6, 19.4, x + 5.6, 30.6)
    rect("Metal4", 20, 20, 70, 22)
    rect("Via4", 24.5, 20.5, 25.5, 21.5)
    rect("Via4", 64.5, 20.5, 65.5, 21.5)
    label("Metal5", "BA", 25, 25)
    label("Metal5", "BB", 45, 25)

    # dummy plates on VSS
    ring("TopMetal1", (-6, -6, 96, 56), (12, 12, 78, 38))
    ring("Metal5", (-6, -6, 96, 56), (12, 12, 78, 38))
    rect("TopVia1", -5, 20, -4, 21)
    label("Metal5", "VSS", -3, 25)

    # guard ring, tied to the Metal5 ring at one corner
    for name in ("Activ", "pSD", "Metal1"):
        ring(name, (-6, -6, 96, 56), (-4, -4, 94, 54))
    for name in ("Cont", "Via1", "Via2", "Via3", "Via4"):
        rect(name, -5.3, -5.3, -4.7, -4.7)
    for name in ("Metal2", "Metal3", "Metal4"):
        rect(name, -6, -6, -4, -4)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


@pytest.mark.parametrize("fraction_width, passes", [(3.36, True), (3.31, False)])
def test_centroid_near_half_pitch(tmp_path, fraction_width, passes):
    kit = kitmod.load()
    offset = PITCH * (UNIT - fraction_width) / (UNIT + fraction_width)
    assert abs(offset - PITCH / 2) < 0.1
    assert (offset <= PITCH / 2) == passes
    gds = tmp_path / "row.gds"
    draw_row(gds, fraction_width, kit)
    array = TableArray("row", (UNIT, UNIT), 3, 1, [
        TableCapacitor("A", 1.331, "TOP", "BA", 1, (fraction_width, UNIT)),
        TableCapacitor("B", 1.0, "TOP", "BB", 1, None),
    ])
    failures, summary = check.check_array(array, gds, kit)
    # the drawn row carries no shield, which this test leaves to the shield tests
    failures = [f for f in failures if not f.startswith("shield:")]
    if passes:
        assert failures == [], failures
        assert f"centroids within ({offset:.3f}, 0.000) um" in summary
    else:
        assert failures == [f"A's centroid lies ({offset:.3f}, 0.000) um from the centre, more than half "
                            f"a pitch (10.000, 10.000)"]


def test_two_capacitors_on_the_same_nets_are_refused(reference, tmp_path):
    table, gds_dir = reference
    text = table.read_text()
    bad = tmp_path / "caparray_table.csv"
    bad.write_text(edited(text, "C1", bottom="B9"))
    with pytest.raises(CheckError, match="C9 shares its top and bottom nets"):
        run(bad, gds_dir)


# shield rule on a drawn route: one unit, its stub, a route and two VSS lines

SPACE, LINE = 1.64, 1.64


def shield_case(path, left_gap=SPACE, right_gap=SPACE, strip_gap=1.25, left_line=True):
    """A unit of 10 x 30 um with its stub and route over a VSS strip; returns the GDS path."""
    kit = kitmod.load()
    cell = gdstk.Cell("shield_case")

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=kit.layer(layer)[0], datatype=kit.layer(layer)[1]))

    def label(layer, text, x, y):
        cell.add(gdstk.Label(text, (x, y), layer=kit.layer(layer, "text")[0], texttype=kit.layer(layer, "text")[1]))

    # unit: MIM, its bottom plate on BOT, its top plate through Vmim
    box("MIM", 0, 0, 10, 30)
    box("Metal5", -0.6, -0.6, 10.6, 30.6)
    label("Metal5", "BOT", 0, 0)
    box("Vmim", 4, 14, 6, 16)
    box("TopMetal1", 0.5, 0.5, 9.5, 29.5)

    # stub and route on TOP; the route is 28 um long, about 21 um of it away from the stub
    route_x = 16.0
    box("TopMetal1", 5, 14.18, route_x + LINE, 15.82)
    box("TopMetal1", route_x, 1, route_x + LINE, 29)
    label("TopMetal1", "TOP", route_x + 0.8, 27)

    # VSS strip under the route, and VSS lines beside it tied down by TopVia1
    strip_x = 10.6 + strip_gap - 0.6
    box("Metal5", strip_x, -4, 30, 34)
    label("Metal5", "VSS", 29, 32)
    lines = [(route_x + LINE + right_gap, -2, 32)]
    if left_line:
        # the left line stops one space short of the stub
        lines += [(route_x - left_gap - LINE, -2, 14.18 - SPACE), (route_x - left_gap - LINE, 15.82 + SPACE, 32)]
    for x, y0, y1 in lines:
        box("TopMetal1", x, y0, x + LINE, y1)
        box("TopVia1", x + 0.61, y0 + 0.5, x + 1.03, y0 + 0.92)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def shield(path):
    kit = kitmod.load()
    return check.shield_failures(check.Traced(path, kit), ["TOP"], kit)


def test_shield_case_passes(tmp_path):
    assert shield(shield_case(tmp_path / "clean.gds")) == []


@pytest.mark.parametrize("side", ["left_gap", "right_gap"])
def test_shield_line_just_too_far_fails(tmp_path, side):
    failures = shield(shield_case(tmp_path / "far.gds", **{side: SPACE + 0.01}))
    assert len(failures) == 1
    assert "TOP has" in failures[0] and "no VSS line within 1.64 um" in failures[0]
    # the whole edge away from the stub's junction: 28 um less the stub and its two gaps on the left
    length = float(failures[0].split(" has ")[1].split(" um")[0])
    assert length == pytest.approx(28.0 if side == "right_gap" else 28.0 - 1.64 - 2 * (SPACE + 0.005), abs=0.002)


def test_shield_line_missing_fails(tmp_path):
    failures = shield(shield_case(tmp_path / "one_line.gds", left_line=False))
    assert len(failures) == 1 and "route edge with no VSS line" in failures[0]


@pytest.mark.parametrize("gap, passes", [(1.25, True), (1.27, False)])
def test_stub_gap_either_side_of_the_allowance(tmp_path, gap, passes):
    failures = shield(shield_case(tmp_path / "gap.gds", strip_gap=gap))
    assert (failures == []) == passes, failures
    if not passes:
        assert "lies over no Metal5 VSS" in failures[0]


def test_top_net_without_topmetal1_fails(tmp_path):
    kit = kitmod.load()
    traced = check.Traced(shield_case(tmp_path / "clean.gds"), kit)
    assert check.shield_failures(traced, ["TOP", "TB"], kit) == ["shield: top net TB has no TopMetal1"]


# placement rule on drawn places: a 3 x 3 grid of 10 um units at a 20 um pitch

def placed(spots, width=10.0):
    return [{"x": 20.0 * col, "y": 20.0 * row, "width": width, "length": 10.0} for col, row in spots]


GRID_XS = [-20.0, 0.0, 20.0, 40.0, 60.0]


def placement(capacitors, counted):
    array = TableArray("grid", (10.0, 10.0), 3, 3, capacitors)
    return check.placement_failures(array, counted, GRID_XS, GRID_XS)


def test_point_symmetric_pairs_pass():
    caps = [TableCapacitor("A", 4, "T", "BA", 4, None), TableCapacitor("B", 5, "T", "BB", 5, None)]
    counted = {"A": placed([(0, 0), (2, 2), (2, 0), (0, 2)]),
               "B": placed([(1, 1), (0, 1), (2, 1), (1, 0), (1, 2)])}
    assert placement(caps, counted) == []


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_broken_pair_fails_in_either_order(order):
    caps = [TableCapacitor("A", 4, "T", "BA", 4, None), TableCapacitor("B", 5, "T", "BB", 5, None)]
    a = [(0, 0), (2, 2), (2, 0), (1, 2)]   # (1, 2) has no A at its mirror (1, 0)
    b = [(1, 1), (0, 1), (2, 1), (1, 0), (0, 2)]
    if order == "reversed":
        a, b = a[::-1], b[::-1]
    failures = placement(caps, {"A": placed(a), "B": placed(b)})
    # B's (1, 0) and (0, 2) face units of A, and its centre unit is the single that its odd count allows
    assert any("A has 2 whole units without a partner" in f for f in failures), failures
    assert any("B has 3 whole units without a partner" in f and "allows 1" in f for f in failures), failures


def test_odd_single_at_the_centre_passes_and_at_a_corner_fails():
    caps = [TableCapacitor("A", 1, "T", "BA", 1, None), TableCapacitor("B", 8, "T", "BB", 8, None)]
    ring = [(0, 0), (2, 2), (1, 0), (1, 2), (2, 0), (0, 2), (0, 1), (2, 1)]
    assert placement(caps, {"A": placed([(1, 1)]), "B": placed(ring)}) == []
    swapped = [(1, 1) if spot == (0, 0) else spot for spot in ring]
    failures = placement(caps, {"A": placed([(0, 0)]), "B": placed(swapped)})
    # B's unit at the centre and its unit at (2, 2), which lost its partner, are singles too
    assert "placement: A's unit at (0, 0) is not among the 3 places nearest the centre" in failures
    assert any("B has 2 whole units without a partner" in f for f in failures), failures


@pytest.mark.parametrize("spot, passes", [((1, 1), True), ((0, 1), False)])
def test_trimmed_unit_next_to_the_centre_only(spot, passes):
    caps = [TableCapacitor("A", 2.5, "T", "BA", 2, (5.0, 10.0))]
    counted = {"A": placed([(0, 0), (2, 2)]) + placed([spot], width=5.0)}
    failures = placement(caps, counted)
    assert (failures == []) == passes, failures


# Mn.f between wide Metal5 plates

def metal5_of(path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    region = kdb.Region()
    for shape in top.begin_shapes_rec(layout.layer(67, 0)).each():
        region.insert(shape.shape().polygon.transformed(shape.trans()))
    return region, layout.dbu


def load_case():
    import importlib.util
    spec = importlib.util.spec_from_file_location("mn_f_wide_plates", ROOT / "tests" / "cases" / "mn_f_wide_plates.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("gap, offset, width, passes", [
    (0.3, 0.0, 13.2, False),     # the case the kit's deck let through
    (0.595, 0.0, 13.2, False),   # just below Mn.f
    (0.6, 0.0, 13.2, True),
    (0.3, 3.5, 13.2, True),      # parallel run 9.7 um, not more than 10 um
    (0.3, 3.0, 13.2, False),     # parallel run 10.2 um
    (0.3, 0.0, 9.9, True),       # plates of 9.9 um are not wide
])
def test_wide_metal5_space(tmp_path, gap, offset, width, passes):
    kit = kitmod.load()
    path = load_case().write(tmp_path / "case.gds", gap=gap, offset=offset, width=width)
    region, dbu = metal5_of(path)
    failures = check.wide_metal5_failures(region, dbu, kit)
    assert (failures == []) == passes, failures
    if not passes:
        assert failures[0].startswith(f"Mn.f: 1 place(s) where wide Metal5 stands {gap:.3f} um")


def test_kit_drc_reports_mn_f_on_the_case(tmp_path, kit_drc):
    # A run that gives no verdict fails in kit_drc; only the kit deck's known miss is listed.
    load_case().write(tmp_path / "mn_f_case.gds")
    out = kit_drc("mn_f_case")
    if "Mn.f" not in out:
        pytest.xfail("tool: the kit's DRC deck, as signoff run runs it, reports no Mn.f between the two "
                     "plates; listed in signoff/pending as kitdrc:mn_f and in KNOWN_ISSUES.md as "
                     "mn_f_case_drc:drc:mn_f_case/M5.f")
    assert "FAIL  drc" in out, out


# a route that leaves at a port on the top edge, above the units' rows

def exit_case(path, left_line_to_top=True):
    """A unit, its stub and a route rising past the unit to the cell's top edge, lines beside it."""
    kit = kitmod.load()
    cell = gdstk.Cell("exit_case")

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=kit.layer(layer)[0], datatype=kit.layer(layer)[1]))

    box("MIM", 0, 0, 10, 30)
    box("Metal5", -0.6, -0.6, 10.6, 30.6)
    cell.add(gdstk.Label("BOT", (0, 0), layer=kit.layer("Metal5", "text")[0], texttype=kit.layer("Metal5", "text")[1]))
    box("Vmim", 4, 14, 6, 16)
    box("TopMetal1", 0.5, 0.5, 9.5, 29.5)
    route_x = 16.0
    box("TopMetal1", 5, 27.86, route_x + LINE, 29.5)
    box("TopMetal1", route_x, 1, route_x + LINE, 50)
    cell.add(gdstk.Label("TOP", (route_x + 0.8, 49), layer=kit.layer("TopMetal1", "text")[0],
                         texttype=kit.layer("TopMetal1", "text")[1]))
    box("Metal5", 11.25, -4, 30, 50)
    cell.add(gdstk.Label("VSS", (29, 32), layer=kit.layer("Metal5", "text")[0], texttype=kit.layer("Metal5", "text")[1]))
    lines = [(route_x + LINE + SPACE, -2, 50), (route_x - SPACE - LINE, -2, 27.86 - SPACE)]
    if left_line_to_top:
        lines.append((route_x - SPACE - LINE, 29.5 + SPACE, 50))
    for x, y0, y1 in lines:
        box("TopMetal1", x, y0, x + LINE, y1)
        box("TopVia1", x + 0.61, y0 + 0.5, x + 1.03, y0 + 0.92)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def test_route_to_a_port_on_the_top_edge_passes(tmp_path):
    assert shield(exit_case(tmp_path / "exit.gds")) == []


def test_route_above_the_rows_without_its_line_fails(tmp_path):
    # the left line stops below the stub, so the route's left edge from the stub's gap (TM1.b
    # above its top at 29.5 um) up to the port's last 0.5 um below the edge at 50 um has none
    failures = shield(exit_case(tmp_path / "exit_short.gds", left_line_to_top=False))
    assert len(failures) == 1 and "route edge with no VSS line" in failures[0]
    length = float(failures[0].split(" has ")[1].split(" um")[0])
    assert length == pytest.approx(50 - 29.5 - (SPACE + 0.005) - (check.PORT_REACH + 0.005), abs=0.002)


@pytest.mark.parametrize("at_column, at_row, size", [
    (False, False, (12.0, 12.0)), (True, False, (4.0, 12.0)), (False, True, (12.0, 4.0)), (True, True, (4.0, 4.0))])
def test_ring_dummy_sizes(at_column, at_row, size):
    array = TableArray("a", (12.0, 12.0), 3, 3, [], 4.0)
    assert array.ring_size(at_column, at_row) == size
    # a unit below the depth keeps its own size, and no depth means whole units
    assert TableArray("b", (3.0, 3.0), 3, 3, [], 4.0).ring_size(at_column, at_row) == (3.0, 3.0)
    assert TableArray("c", (12.0, 12.0), 3, 3, [], None).ring_size(at_column, at_row) == (12.0, 12.0)


# the filter's arrays against the filter's capacitor table

FILTER_ARRAY = "caps_v3"
FILTER_TABLE = ROOT / "views" / "bitas_lowpass_caps.csv"
ARRAY_TABLE = ROOT / "views" / "caparray_table.csv"

FILTER_BUILD = """
import sys
from misolt import sweeps
from misolt.layout import caparray
capacitors, width, length = sweeps.filter_arrays()["caps_v3"]
caparray.build("caps_v3", capacitors, width, length, out_dir=sys.argv[1], device_dir=sys.argv[2])
"""


def build_filter_array(folder, device_dir, fault=None):
    """GDS folder of caps_v3, built by a copy of the package with the fault's patch applied."""
    shutil.copytree(ROOT / "misolt", folder / "misolt", ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                       cwd=folder, check=True)
    done = subprocess.run([sys.executable, "-c", FILTER_BUILD, str(folder / "out"), str(device_dir)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / "out" / "gds"


@pytest.fixture(scope="module")
def filter_array(tmp_path_factory, device_dir):
    return build_filter_array(tmp_path_factory.mktemp("caps_v3"), device_dir)


@pytest.fixture(scope="module")
def c9_short(tmp_path_factory, device_dir):
    return build_filter_array(tmp_path_factory.mktemp("c9_short"), device_dir, "c9_short")


def run_filter(gds_dir, filter_table=FILTER_TABLE, table=ARRAY_TABLE, names=(FILTER_ARRAY,)):
    lines = []
    failed = check.run(table, gds_dir, set(names), out=lines.append, filter_table_path=filter_table)
    return failed, lines


def filter_edited(capacitor, columns=None, **changes):
    """The committed filter table with one capacitor of V3 changed, comment lines kept."""
    lines = FILTER_TABLE.read_text().splitlines(keepends=True)
    comments = "".join(line for line in lines if line.startswith("#"))
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    for row in rows:
        if row["integrator"] == "V3" and row["capacitor"] == capacitor:
            row.update(changes)
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=columns or captable.COLUMNS, lineterminator="\n",
                            extrasaction="ignore")
    writer.writeheader()
    writer.writerows(rows)
    return comments + buffer.getvalue()


def test_filter_array_passes_against_the_committed_tables(filter_array):
    failed, lines = run_filter(filter_array)
    assert failed == 0, lines
    assert lines[0].startswith("PASS caps_v3: ") and "counts as in the filter's capacitor table" in lines[0]


def test_c9_short_fails_on_its_count(c9_short):
    failed, lines = run_filter(c9_short)
    assert failed == 1
    assert "C2 has 72 whole units, the filter's capacitor table says 73" in lines[0]


@pytest.mark.parametrize("whole_units", [74, 72], ids=["one_short", "one_over"])
def test_count_off_the_filter_table_fails(filter_array, tmp_path, whole_units):
    bad = tmp_path / "bitas_lowpass_caps.csv"
    bad.write_text(filter_edited("C2", whole_units=str(whole_units)))
    failed, lines = run_filter(filter_array, bad)
    assert failed == 1
    assert f"C2 has 73 whole units, the filter's capacitor table says {whole_units}" in lines[0]


@pytest.mark.parametrize("width", ["18.835", "18.855"])
def test_trimmed_unit_off_the_filter_table_fails(filter_array, tmp_path, width):
    bad = tmp_path / "bitas_lowpass_caps.csv"
    bad.write_text(filter_edited("C2", fraction_width_um=width))
    failed, lines = run_filter(filter_array, bad)
    assert failed == 1
    assert f"C2 has trimmed units [(18.845, 12.0)], the filter's capacitor table says [({float(width)}, 12.0)]" \
        in lines[0]


def test_capacitor_missing_from_the_filter_table_fails(filter_array, tmp_path):
    lines = FILTER_TABLE.read_text().splitlines(keepends=True)
    bad = tmp_path / "bitas_lowpass_caps.csv"
    bad.write_text("".join(line for line in lines if not line.startswith("V3,C14,")))
    failed, printed = run_filter(filter_array, bad)
    assert failed == 1
    assert "C14 of the array table is not in the filter's capacitor table" in printed[0]


def test_nets_off_the_filter_table_fail(filter_array, tmp_path):
    bad = tmp_path / "bitas_lowpass_caps.csv"
    bad.write_text(filter_edited("C12", bottom="X_V2"))
    failed, lines = run_filter(filter_array, bad)
    assert failed == 1
    assert "C12 lies between VG and X_V1 in the array table, between VG and X_V2" in lines[0]


def test_filter_array_without_the_filter_table_fails(filter_array):
    with pytest.raises(CheckError, match="caps_v3 are the filter's and need its capacitor table"):
        run_filter(filter_array, None)


def garbled_filter(case):
    text = FILTER_TABLE.read_text()
    if case == "empty":
        return "# a header alone\n"
    if case == "missing_column":
        return filter_edited("C2", columns=[c for c in captable.COLUMNS if c != "whole_units"])
    if case == "whole_units_not_a_number":
        return filter_edited("C2", whole_units="seventy-three")
    if case == "negative_fraction":
        return filter_edited("C2", fraction_width_um="-18.845")
    if case == "unknown_integrator":
        return text.replace("\nV3,C2,", "\nV9,C2,")
    if case == "too_few_fields":
        return "".join(",".join(line.split(",")[:6]) + "\n" if line.startswith("V3,C2,") else line
                       for line in text.splitlines(keepends=True))
    if case == "duplicate":
        row = next(line for line in text.splitlines(keepends=True) if line.startswith("V3,C2,"))
        return text + row
    raise ValueError(case)


GARBLED_FILTER = {
    "missing_file": "is missing",
    "empty": "is empty",
    "missing_column": "lacks the columns whole_units",
    "whole_units_not_a_number": "'seventy-three'",
    "negative_fraction": "a value out of range",
    "unknown_integrator": "integrator 'V9' has no array",
    "too_few_fields": "wrong number of fields",
    "duplicate": "C2 appears twice in caps_v3",
}


@pytest.mark.parametrize("case", GARBLED_FILTER)
def test_garbled_filter_table_fails(filter_array, tmp_path, case):
    bad = tmp_path / "bitas_lowpass_caps.csv"
    if case != "missing_file":
        bad.write_text(garbled_filter(case))
    with pytest.raises(CheckError, match=GARBLED_FILTER[case]):
        run_filter(filter_array, bad)
    done = subprocess.run([sys.executable, "-m", "misolt.check", "--table", str(ARRAY_TABLE), "--filter-table",
                           str(bad), "--gds", str(filter_array), FILTER_ARRAY],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout.startswith("FAIL layout check: ")


def test_c9_short_fails_on_the_command_line(c9_short):
    done = subprocess.run([sys.executable, "-m", "misolt.check", "--table", str(ARRAY_TABLE), "--gds", str(c9_short),
                           FILTER_ARRAY], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "FAIL caps_v3: C2 has 72 whole units, the filter's capacitor table says 73" in done.stdout
