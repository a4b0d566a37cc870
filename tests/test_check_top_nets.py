"""Layout check of the capacitor arrays above the plates and at the shield lines' gaps, on planted copies."""

import dataclasses
import importlib.util
import shutil
from pathlib import Path

import gdstk
import pytest

from misolt import kit as kitmod
from misolt import sweeps
from misolt.check import caparray as check
from misolt.layout import caparray

ROOT = Path(__file__).resolve().parent.parent
ARRAY_TABLE = ROOT / "views" / "caparray_table.csv"
FILTER_TABLE = ROOT / "views" / "bitas_lowpass_caps.csv"
STRAP = "shield: TQ on TopMetal2 runs beyond its own TopMetal1, over units of C0, C5, C8 and over routes of TD, "
SPACE, LINE = 1.64, 1.64


def load_cases():
    spec = importlib.util.spec_from_file_location("planted_copies", ROOT / "tests" / "cases" / "planted_copies.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_cases()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """caps_v1 and caps_i2 as the generator builds them: {name: (GDS, intent)}."""
    folder = tmp_path_factory.mktemp("built")
    arrays = sweeps.filter_arrays()
    result = {}
    for name in ("caps_v1", "caps_i2"):
        capacitors, width, length = arrays[name]
        intent = caparray.build(name, capacitors, width, length, out_dir=folder,
                                device_dir=tmp_path_factory.getbasetemp() / "devices")
        result[name] = (folder / "gds" / f"{name}.gds", intent)
    return result


def run(gds):
    lines = []
    name = gds.stem
    failed = check.run(ARRAY_TABLE, gds.parent, {name}, out=lines.append, filter_table_path=FILTER_TABLE)
    assert len(lines) == 1, lines
    return failed, lines[0]


def planted(tmp_path, name):
    folder = tmp_path / name.split(".")[0]
    folder.mkdir()
    return folder / name


def v1(built):
    gds, intent = built["caps_v1"]
    return gds, intent["units"], intent["unit_width"]


# as built

@pytest.mark.parametrize("name", ["caps_v1", "caps_i2"])
def test_built_arrays_pass(built, tmp_path, name):
    gds = built[name][0]
    copy = planted(tmp_path, gds.name)
    shutil.copy(gds, copy)
    failed, line = run(copy)
    assert failed == 0, line


# TopMetal2 of a top net

def test_strap_beside_the_route_fails(built, tmp_path):
    gds, units, width = v1(built)
    failed, line = run(cases.strap(gds, planted(tmp_path, "caps_v1.gds"), units, width))
    assert failed == 1
    assert line.startswith("FAIL caps_v1: " + STRAP), line
    assert ";" not in line, line


def test_route_carried_on_topmetal2_fails_on_the_strap(built, tmp_path):
    gds, units, width = v1(built)

    # the cut alone leaves the units below it on no net
    cut = cases.route_cut(gds, planted(tmp_path, "cut.gds"), units, width)
    cut_only = planted(tmp_path, "caps_v1.gds")
    shutil.copy(cut, cut_only)
    failed, line = run(cut_only)
    assert failed == 1 and "has top None and bottom S_VIN_Q, which is no capacitor of the table" in line, line

    # carried on TopMetal2, every unit is on its net and the strap is what fails
    carried = tmp_path / "carried"
    carried.mkdir()
    failed, line = run(cases.strap(cut, carried / "caps_v1.gds", units, width))
    assert failed == 1
    assert line.startswith("FAIL caps_v1: " + STRAP), line
    assert ";" not in line, line


def test_floating_strap_fails(built, tmp_path):
    gds, units, width = v1(built)
    failed, line = run(cases.strap(gds, planted(tmp_path, "caps_v1.gds"), units, width, vias=False))
    assert failed == 1
    assert line.startswith("FAIL caps_v1: shield: TopMetal2 on no labelled net runs over units of C0, C5, C7, C8 "
                           "and over routes of TD, TQ, "), line


@pytest.mark.parametrize("overhang, passes", [(0.0, True), (0.005, False)])
def test_pad_on_its_own_plate_either_side_of_the_edge(built, tmp_path, overhang, passes):
    gds, units, width = v1(built)
    copy = planted(tmp_path, "caps_v1.gds")
    edge = cases.plate_pad(gds, copy, units, width, overhang)
    failed, line = run(copy)
    assert (failed == 0) == passes, line
    if not passes:
        plate = cases.whole_units(units, "TQ", width)[0]
        where = (round(edge, 3), round(plate["y"] + plate["length"] / 2 - 1.0, 3))
        assert line == f"FAIL caps_v1: shield: TQ on TopMetal2 runs beyond its own TopMetal1, 0.01 um2 from {where}"


@pytest.mark.parametrize("offset, passes", [(0.0, True), (-0.005, False)])
def test_floating_pad_either_side_of_a_plate(built, tmp_path, offset, passes):
    # unit (5, 5) of caps_v1 is a whole unit of C0, with only VSS line lanes between it and the next route
    gds, units, _ = v1(built)
    copy = cases.channel_pad(gds, planted(tmp_path, "caps_v1.gds"), units, 5, 5, offset)
    failed, line = run(copy)
    assert (failed == 0) == passes, line
    if not passes:
        assert line.startswith("FAIL caps_v1: shield: TopMetal2 on no labelled net runs over units of C0, 0.01 um2 "), \
            line


def test_kit_without_topvia2_cannot_run(built):
    kit = kitmod.load()
    layers = {key: value for key, value in kit.layers.items() if key != "TopVia2.drawing"}
    with pytest.raises(kitmod.KitError, match="TopVia2.drawing"):
        check.Traced(built["caps_v1"][0], dataclasses.replace(kit, layers=layers))


# a shield line cut short beside a stub's gap

@pytest.mark.parametrize("cut, passes", [(2.0, False), (0.01, False), (0.005, True)])
def test_shield_line_cut_beside_a_stub(built, tmp_path, cut, passes):
    # the line leaves exactly TM1.b open above the stub, so only the check's 5 nm tolerance passes a cut
    gds = cases.shield_line_cut(built["caps_i2"][0], planted(tmp_path, "caps_i2.gds"), cut)
    failed, line = run(gds)
    assert (failed == 0) == passes, line
    if not passes:
        assert ";" not in line
        assert line.startswith("FAIL caps_i2: shield: ")
        assert f" has {cut - 0.005:.3f} um of route edge with no VSS line within 1.64 um" in line


# drawn routes: two stubs close together, and a route's end at its port

def draw(path, shapes, labels):
    kit = kitmod.load()
    cell = gdstk.Cell(path.stem)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=kit.layer(layer)[0], datatype=kit.layer(layer)[1]))
    for layer, text, (x, y) in labels:
        cell.add(gdstk.Label(text, (x, y), layer=kit.layer(layer, "text")[0], texttype=kit.layer(layer, "text")[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def shield(path):
    kit = kitmod.load()
    return check.shield_failures(check.Traced(path, kit), ["TOP"], kit)


def line(x, y0, y1):
    return [("TopMetal1", (x, y0, x + LINE, y1)), ("TopVia1", (x + 0.61, y0 + 0.5, x + 1.03, y0 + 0.92))]


def two_stubs(path, between, line_between):
    """Two units of 10 x 3 um, one above the other, with stubs along their tops into one route."""
    route_x, left = 16.0, 16.0 - SPACE - LINE
    stubs = [(2.67 - LINE, 2.67)]
    stubs.append((stubs[0][1] + between, stubs[0][1] + between + LINE))
    shapes = []
    for _, stub_top in stubs:
        y = stub_top + 0.33 - 3
        shapes += [("MIM", (0, y, 10, y + 3)), ("Metal5", (-0.6, y - 0.6, 10.6, y + 3.6)),
                   ("Vmim", (4, y + 1, 5, y + 2)), ("TopMetal1", (0.33, y + 0.33, 9.67, stub_top)),
                   ("TopMetal1", (5, stub_top - LINE, route_x + LINE, stub_top))]
    top = stubs[1][1]
    shapes += [("TopMetal1", (route_x, stubs[0][0], route_x + LINE, top)), ("Metal5", (11.25, -6, 30, top + 6))]

    # VSS lines: the right one whole, the left one broken one space around each stub
    shapes += line(route_x + LINE + SPACE, -4, top + 4) + line(left, -4, stubs[0][0] - SPACE) \
        + line(left, top + SPACE, top + 4)
    if line_between:
        shapes += line(left, stubs[0][1] + SPACE, stubs[1][0] - SPACE)
    labels = [("Metal5", "BOT", (0, 0)), ("Metal5", "VSS", (29, 2)), ("TopMetal1", "TOP", (route_x + 0.8, 2))]
    return draw(path, shapes, labels)


@pytest.mark.parametrize("between, passes", [(2 * SPACE + LINE - 0.005, True), (2 * SPACE + LINE, False)])
def test_stretch_between_two_stubs_without_a_line(tmp_path, between, passes):
    # no line fits between stubs closer than two gaps and a line; at that distance one must be drawn
    failures = shield(two_stubs(tmp_path / "stubs.gds", round(between, 3), line_between=False))
    assert (failures == []) == passes, failures
    if not passes:
        assert len(failures) == 1 and "TOP has 1.630 um of route edge" in failures[0], failures


def test_stretch_between_two_stubs_with_its_line_passes(tmp_path):
    assert shield(two_stubs(tmp_path / "stubs.gds", 2 * SPACE + LINE, line_between=True)) == []


def port(path, line_top):
    """A unit, its stub and a route rising to a port at the cell's top edge (50 um), lines to line_top."""
    route_x, left = 16.0, 16.0 - SPACE - LINE
    shapes = [("MIM", (0, 0, 10, 30)), ("Metal5", (-0.6, -0.6, 10.6, 30.6)), ("Vmim", (4, 14, 6, 16)),
              ("TopMetal1", (0.5, 0.5, 9.5, 29.5)), ("TopMetal1", (5, 27.86, route_x + LINE, 29.5)),
              ("TopMetal1", (route_x, 1, route_x + LINE, 50)), ("Metal5", (11.25, -4, 30, 50))]
    shapes += line(route_x + LINE + SPACE, -2, line_top) + line(left, -2, 27.86 - SPACE) \
        + line(left, 29.5 + SPACE, line_top)
    labels = [("Metal5", "BOT", (0, 0)), ("Metal5", "VSS", (29, 32)), ("TopMetal1", "TOP", (route_x + 0.8, 49))]
    return draw(path, shapes, labels)


@pytest.mark.parametrize("short, passes", [(check.PORT_REACH, True), (check.PORT_REACH + 0.01, False)])
def test_lines_ending_short_of_the_port(tmp_path, short, passes):
    failures = shield(port(tmp_path / "port.gds", 50 - short))
    assert (failures == []) == passes, failures
    if not passes:
        # 5 nm on each side past the reach and its tolerance
        assert len(failures) == 1 and "TOP has 0.010 um of route edge" in failures[0], failures
