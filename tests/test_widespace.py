"""Wide-line spacing check (M1.e, M1.f, Mn.e, Mn.f) on written cases, garbled input and the kit's deck."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

from misolt.check import widespace

ROOT = Path(__file__).resolve().parent.parent


def load_case(name="wide_lines"):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "cases" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = load_case()
METAL3 = CASE.LAYERS["Metal3"]


def failures(tmp_path, kit, **arguments):
    return widespace.cell_failures(CASE.write(tmp_path / "case.gds", **arguments), kit)


# (layer, rule, space, width, run) as the kit's rule table gives them
RULES = [
    ("Metal1", "M1.e", 0.22, 0.3, 1.0),
    ("Metal2", "M2.e", 0.24, 0.39, 1.0),
    ("Metal3", "M3.e", 0.24, 0.39, 1.0),
    ("Metal4", "M4.e", 0.24, 0.39, 1.0),
    ("Metal5", "M5.e", 0.24, 0.39, 1.0),
    ("Metal1", "M1.f", 0.6, 10.0, 10.0),
    ("Metal3", "M3.f", 0.6, 10.0, 10.0),
    ("Metal5", "M5.f", 0.6, 10.0, 10.0),
]


def test_rules_are_the_kits(kit):
    found = {(layer, name): (space, width, run) for layer, name, space, width, run in widespace.rules(kit)}
    for layer, name, space, width, run in RULES:
        assert found[(layer, name)] == (space, width, run)
    assert len(found) == 10


def write_boxes(path, boxes, name="boxes"):
    """Writes one cell of boxes (x0, y0, x1, y1, (layer, datatype)) to path."""
    cell = gdstk.Cell(name)
    for x0, y0, x1, y1, (number, datatype) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def named(lines, name):
    return [line for line in lines if f" {name}:" in line]


@pytest.mark.parametrize("layer, name, space, width, run", RULES)
def test_space_just_below_the_rule_fails(tmp_path, kit, layer, name, space, width, run):
    lines = failures(tmp_path, kit, layer=layer, gap=round(space - 0.005, 3), width=width + 0.2, run=run + 2)
    assert len(named(lines, name)) == 1, lines
    assert f"stands {space - 0.005:.3f} um" in named(lines, name)[0]


@pytest.mark.parametrize("layer, name, space, width, run", RULES)
def test_space_at_the_rule_passes(tmp_path, kit, layer, name, space, width, run):
    assert named(failures(tmp_path, kit, layer=layer, gap=space, width=width + 0.2, run=run + 2), name) == []


@pytest.mark.parametrize("layer, name, space, width, run", RULES)
def test_line_of_the_rule_width_is_not_wide(tmp_path, kit, layer, name, space, width, run):
    assert named(failures(tmp_path, kit, layer=layer, gap=0.21, width=width, run=run + 2), name) == []


@pytest.mark.parametrize("layer, name, space, width, run", RULES)
def test_line_just_wider_than_the_rule_width_fails(tmp_path, kit, layer, name, space, width, run):
    assert len(named(failures(tmp_path, kit, layer=layer, gap=0.21, width=width + 0.01, run=run + 2), name)) == 1


@pytest.mark.parametrize("layer, name, space, width, run", RULES)
def test_run_of_the_rule_length_passes(tmp_path, kit, layer, name, space, width, run):
    assert named(failures(tmp_path, kit, layer=layer, gap=0.21, width=width + 0.2, run=run), name) == []


@pytest.mark.parametrize("layer, name, space, width, run", RULES)
def test_run_just_longer_than_the_rule_length_fails(tmp_path, kit, layer, name, space, width, run):
    assert len(named(failures(tmp_path, kit, layer=layer, gap=0.21, width=width + 0.2, run=run + 0.01), name)) == 1


@pytest.mark.parametrize("sense", ["left", "right", "below", "above"])
def test_every_sense_fails(tmp_path, kit, sense):
    lines = failures(tmp_path, kit, sense=sense)
    assert len(named(lines, "M3.e")) == 1, lines
    assert "1 place(s)" in lines[0] and "stands 0.210 um" in lines[0]


def test_the_bars_of_the_ota_cells(tmp_path, kit):
    # the bottom bars of the OTA cells at commit dd0bb78: 1 um high, 0.21 um apart, 101.69 um long
    bars = [(0.0, y, 101.69, y + 1.0, METAL3) for y in (0.0, 1.21, 2.42, 3.63)]
    lines = widespace.cell_failures(write_boxes(tmp_path / "bars.gds", bars), kit)
    assert len(lines) == 1 and "M3.e: 3 place(s)" in lines[0] and "stands 0.210 um" in lines[0], lines


@pytest.mark.parametrize("sense", ["left", "right"])
def test_least_gap_of_two_in_either_order(tmp_path, kit, sense):
    # a second narrow line at 0.22 um on the far side of the wide line, drawn on either side
    width, run = 1.0, 5.0
    extra = [(-0.22 - 0.2, 0.0, -0.22, 20.0)]
    lines = failures(tmp_path, kit, gap=0.23, width=width, run=run, sense=sense, extra=extra)
    assert len(lines) == 1, lines
    assert "M3.e: 2 place(s)" in lines[0] and "stands 0.220 um" in lines[0], lines
    lines = failures(tmp_path, kit, gap=0.215, width=width, run=run, sense=sense, extra=extra)
    assert "M3.e: 2 place(s)" in lines[0] and "stands 0.215 um" in lines[0], lines


def test_notch_in_a_wide_line_fails(tmp_path, kit):
    # a wide arm and a narrow arm 0.21 um apart, joined at the bottom: a notch, not two lines
    extra = [(0.0, -1.0, 2.21, 0.0)]
    lines = failures(tmp_path, kit, gap=0.21, width=1.0, run=20.0, extra=extra)
    assert len(named(lines, "M3.e")) == 1, lines


def test_line_end_facing_a_wide_line_passes(tmp_path, kit):
    # the narrow line's end stands 0.21 um above the wide line's top: a run of 0.2 um
    path = write_boxes(tmp_path / "end.gds", [(0, 0, 5, 1, METAL3), (2, 1.21, 2.2, 5, METAL3)])
    assert widespace.cell_failures(path, kit) == []


def test_lines_on_two_metals_pass(tmp_path, kit):
    path = write_boxes(tmp_path / "two.gds", [(0, 0, 1, 20, METAL3), (1.1, 0, 1.3, 20, CASE.LAYERS["Metal2"])])
    assert widespace.cell_failures(path, kit) == []


def test_lines_in_a_subcell_are_found(tmp_path, kit):
    path = tmp_path / "nested.gds"
    inner = gdstk.Cell("inner")
    inner.add(gdstk.rectangle((0, 0), (1, 20), layer=METAL3[0], datatype=METAL3[1]))
    inner.add(gdstk.rectangle((1.21, 0), (1.41, 20), layer=METAL3[0], datatype=METAL3[1]))
    top = gdstk.Cell("outer")
    top.add(gdstk.Reference(inner, (5, 5)))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(inner, top)
    library.write_gds(str(path))
    lines = widespace.cell_failures(path, kit)
    assert len(lines) == 1 and "first at (6.105, 15.000)" in lines[0], lines


def test_clean_cell_passes(tmp_path, kit):
    assert failures(tmp_path, kit, gap=0.24) == []


def test_missing_gds_fails(tmp_path):
    assert widespace.main(["--gds", str(tmp_path), "absent"]) == 2


def test_empty_folder_fails(tmp_path):
    assert widespace.main(["--gds", str(tmp_path)]) == 2


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a GDS file\n" * 10)
    assert widespace.main(["--gds", str(tmp_path)]) == 2


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(gdstk.Cell("one"), gdstk.Cell("two"))
    library.write_gds(str(tmp_path / "two.gds"))
    assert widespace.main(["--gds", str(tmp_path)]) == 2


def test_failing_cell_exits_1(tmp_path):
    CASE.write(tmp_path / "case.gds")
    assert widespace.main(["--gds", str(tmp_path)]) == 1


def test_passing_cell_exits_0(tmp_path):
    CASE.write(tmp_path / "case.gds", gap=0.24)
    assert widespace.main(["--gds", str(tmp_path)]) == 0


def test_odd_rule_width_fails():
    import klayout.db as kdb
    with pytest.raises(widespace.CheckError):
        widespace.region_places(kdb.Region(kdb.Box(0, 0, 1000, 1000)), 0.001, 0.24, 0.391, 1.0)


def test_kit_drc_reports_mn_e_beside_one_wide_line(tmp_path, kit_drc):
    CASE.write(tmp_path / "mn_e_case.gds", top="mn_e_case")
    out = kit_drc("mn_e_case")
    assert "FAIL  drc" in out and "mn_e_case/M3.e" in out, out


def test_kit_drc_reports_mn_e_between_two_wide_lines(tmp_path, kit_drc):
    # two 1 um Metal3 lines 0.21 um apart over 5 um; only the kit deck's known miss is listed
    CASE.write(tmp_path / "mn_e_case.gds", top="mn_e_case", narrow=1.0)
    out = kit_drc("mn_e_case")
    if "M3.e" not in out:
        pytest.xfail("tool: the kit's DRC deck, as signoff run runs it, reports no M3.e between two Metal3 lines "
                     "1 um wide 0.21 um apart; listed in signoff/pending as kitdrc:mn_e and in KNOWN_ISSUES.md as "
                     "mn_e_case_drc:drc:mn_e_case/M3.e")
    assert "FAIL  drc" in out, out


@pytest.mark.parametrize("cell, expected", [
    ("mn_e_case", "M3.e: 1 place(s) where Metal3 wider than 0.39 um stands 0.210 um from other Metal3 over more than "
                  "1 um, below 0.24 um, first at (1.105, 17.500)"),
    ("mn_f_case", "M5.f: 1 place(s) where Metal5 wider than 10 um stands 0.300 um from other Metal5 over more than "
                  "10 um, below 0.6 um, first at (13.350, 6.600)"),
])
def test_known_issue_inputs_are_found_at_their_places(tmp_path, kit, cell, expected):
    # the two inputs of KNOWN_ISSUES.md, found by our check at the places given there
    if cell == "mn_e_case":
        path = CASE.write(tmp_path / "mn_e_case.gds", top="mn_e_case", narrow=1.0)
    else:
        path = load_case("mn_f_wide_plates").write(tmp_path / "mn_f_case.gds")
    assert widespace.cell_failures(path, kit) == [f"FAIL {cell} {expected}"]
    assert f"`{cell}_drc:drc:{cell}/{expected[:4]}`" in (ROOT / "KNOWN_ISSUES.md").read_text()


@pytest.mark.parametrize("gap, fails", [(0.21, True), (0.25, False)])
def test_lines_at_45_degrees(tmp_path, kit, gap, fails):
    # the case's lines turned by 45 degrees about the origin, snapped to the grid by the GDS
    path = tmp_path / "diagonal.gds"
    cell = gdstk.Cell("diagonal")
    for x0, y0, x1, y1 in CASE.lines(gap, 1.0, 5.0):
        box = gdstk.rectangle((x0, y0), (x1, y1), layer=METAL3[0], datatype=METAL3[1])
        cell.add(box.rotate(0.7853981633974483))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    lines = widespace.cell_failures(path, kit)
    assert (len(named(lines, "M3.e")) == 1) == fails, lines
