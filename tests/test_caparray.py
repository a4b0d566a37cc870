"""Unit plan, common-centroid placement and input checks of the capacitor array generator."""

import math
import re

import gdstk
import pytest

from misolt import kit as kitmod
from misolt.layout import caparray
from misolt.layout.caparray import Capacitor as C

UNIT = 12.0
GRID = 0.005
RATIO_TOLERANCE = 3e-4

REFERENCE = [C("CU", 1, "TOP", "BU"), C("C1", 2.1299, "TOP", "B1"), C("C9", 8.869, "TOP", "B9")]


def hand_width(remainder):
    # C(12, 12) = 1.5 * 144 + 0.04 * 48 = 217.92 fF, and
    # 1.5 * 12 * w + 0.04 * 2 * (w + 12) = r * 217.92 gives w = (217.92 * r - 0.96) / 18.08
    return (217.92 * remainder - 0.96) / 18.08


def hand_scale(size_units):
    # 216 * s**2 + 1.92 * s = size_units * 217.92 for a square plate of 12 * s um
    target = size_units * 217.92
    return (-1.92 + math.sqrt(1.92 ** 2 + 4 * 216 * target)) / (2 * 216)


def plan(ratio, kit):
    return caparray.plan_capacitor(C("A", ratio, "TOP", "BA"), UNIT, UNIT, kit)


def build(out_dir, device_dir, capacitors, name="arr"):
    return caparray.build(name, capacitors, UNIT, UNIT, out_dir=out_dir, device_dir=device_dir)


# fractional unit

def test_trimmed_width_matches_hand_formula():
    # r = 0.1299: (28.3078 - 0.96) / 18.08 = 1.5126 um
    assert hand_width(0.1299) == pytest.approx(1.5126, abs=1e-4)
    for remainder in (0.1, 0.1299, 0.5, 0.869):
        assert caparray.trimmed_width(remainder, UNIT, UNIT) == pytest.approx(hand_width(remainder), abs=1e-9)


def test_planned_fraction_is_hand_width_on_grid(kit):
    pieces = plan(2.1299, kit)
    assert [p.kind for p in pieces] == ["unit", "unit", "fraction"]
    fraction = pieces[-1]
    assert fraction.length == UNIT
    assert fraction.width == pytest.approx(1.515, abs=1e-9)
    assert abs(fraction.width - hand_width(0.1299)) <= GRID / 2


@pytest.mark.parametrize("ratio", [
    2.1299,
    8.869,
    2.1,
    2.098,
    1.0037,
])
def test_drawn_ratio_within_grid_effect(kit, ratio):
    pieces = plan(ratio, kit)
    assert abs(caparray.drawn_ratio(pieces, UNIT, UNIT) - ratio) <= RATIO_TOLERANCE


# small remainders

def test_remainder_100_gives_trimmed_unit_of_full_length(kit):
    pieces = plan(2.1, kit)
    assert [p.kind for p in pieces] == ["unit", "unit", "fraction"]
    fraction = pieces[-1]
    assert fraction.length == UNIT
    assert fraction.width >= kit.rule("Mim_a")
    # (21.792 - 0.96) / 18.08 = 1.1522 um
    assert fraction.width == pytest.approx(1.15, abs=1e-9)


def test_remainder_098_gives_enlarged_unit(kit):
    # (21.356 - 0.96) / 18.08 = 1.1281 um would break MIM.a
    assert kitmod.snap(hand_width(0.098)) < kit.rule("Mim_a")
    pieces = plan(2.098, kit)
    assert [p.kind for p in pieces] == ["unit", "fraction"]
    enlarged = pieces[-1]
    assert enlarged.width > UNIT and enlarged.length > UNIT
    assert abs(enlarged.width - enlarged.length) <= GRID + 1e-9
    # s = 1.04807, a plate of 12.577 um
    assert abs(enlarged.width - UNIT * hand_scale(1.098)) <= GRID
    assert abs(enlarged.length - UNIT * hand_scale(1.098)) <= GRID


def test_ratio_1_0037_gives_one_enlarged_unit(kit):
    pieces = plan(1.0037, kit)
    assert [p.kind for p in pieces] == ["fraction"]
    enlarged = pieces[0]
    assert enlarged.width > UNIT and enlarged.length > UNIT
    assert abs(enlarged.width - enlarged.length) <= GRID + 1e-9
    # s = 1.00186, a plate of 12.022 um
    assert abs(enlarged.width - UNIT * hand_scale(1.0037)) <= GRID


# near-integer ratios

@pytest.mark.parametrize("ratio", [3 * (1 + 1e-12), 3 * (1 - 1e-12), 0.3 / 0.1])
def test_near_integer_ratio_gives_whole_units(kit, ratio):
    assert caparray.split_ratio(ratio) == (3, 0.0)
    pieces = plan(ratio, kit)
    assert [p.kind for p in pieces] == ["unit"] * 3
    assert all((p.width, p.length) == (UNIT, UNIT) for p in pieces)


# placement

CENTROID_CASES = {
    "reference": REFERENCE,
    "reference_reversed": REFERENCE[::-1],
    "pair_3_5": [C("A", 3, "TOP", "BA"), C("B", 5, "TOP", "BB")],
    "pair_5_3": [C("A", 5, "TOP", "BA"), C("B", 3, "TOP", "BB")],
}


def centre(unit):
    return unit["x"] + unit["width"] / 2, unit["y"] + unit["length"] / 2


def pitches(units):
    """Smallest centre distance of neighbouring ring units, in x and in y."""
    ring = [u for u in units if u["ring"]]
    bottom_row = min(u["row"] for u in ring)
    left_col = min(u["col"] for u in ring)
    xs = sorted(centre(u)[0] for u in ring if u["row"] == bottom_row)
    ys = sorted(centre(u)[1] for u in ring if u["col"] == left_col)
    return min(b - a for a, b in zip(xs, xs[1:])), min(b - a for a, b in zip(ys, ys[1:]))


@pytest.mark.parametrize("case", CENTROID_CASES)
def test_centroids_at_array_centre(tmp_path, device_dir, case):
    capacitors = CENTROID_CASES[case]
    units = build(tmp_path, device_dir, capacitors)["units"]
    x0 = min(u["x"] for u in units)
    x1 = max(u["x"] + u["width"] for u in units)
    y0 = min(u["y"] for u in units)
    y1 = max(u["y"] + u["length"] for u in units)
    mid_x, mid_y = (x0 + x1) / 2, (y0 + y1) / 2
    pitch_x, pitch_y = pitches(units)

    for capacitor in capacitors:
        own = [u for u in units if u["capacitor"] == capacitor.name]
        area = sum(u["width"] * u["length"] for u in own)
        gx = sum(u["width"] * u["length"] * centre(u)[0] for u in own) / area
        gy = sum(u["width"] * u["length"] * centre(u)[1] for u in own) / area
        assert abs(gx - mid_x) < pitch_x / 2, capacitor.name
        assert abs(gy - mid_y) < pitch_y / 2, capacitor.name


@pytest.mark.parametrize("case", CENTROID_CASES)
def test_unit_counts_and_dummy_ring(tmp_path, device_dir, kit, case):
    capacitors = CENTROID_CASES[case]
    intent = build(tmp_path, device_dir, capacitors)
    units = intent["units"]
    for capacitor in capacitors:
        planned = caparray.plan_capacitor(capacitor, UNIT, UNIT, kit)
        own = [u for u in units if u["capacitor"] == capacitor.name]
        assert len(own) == len(planned), capacitor.name
        assert sorted((u["width"], u["length"]) for u in own) == sorted((p.width, p.length) for p in planned)

    cols, rows = intent["cols"], intent["rows"]
    ring = [u for u in units if u["ring"]]
    assert len(ring) == (cols + 2) * (rows + 2) - cols * rows
    assert all(u["capacitor"] is None for u in ring)
    expected = {(c, r) for c in range(cols + 2) for r in range(rows + 2)
                if c in (0, cols + 1) or r in (0, rows + 1)}
    assert {(u["col"], u["row"]) for u in ring} == expected


def gds_shapes(path):
    shapes = {}
    for cell in gdstk.read_gds(str(path)).cells:
        polygons = sorted((p.layer, p.datatype, p.points.round(4).tolist()) for p in cell.polygons)
        references = sorted((r.cell.name, tuple(r.origin)) for r in cell.references)
        labels = sorted((label.text, tuple(label.origin)) for label in cell.labels)
        shapes[cell.name] = (polygons, references, labels)
    return shapes


def test_same_input_gives_same_layout(tmp_path, device_dir):
    first = build(tmp_path / "first", device_dir, REFERENCE)
    second = build(tmp_path / "second", device_dir, REFERENCE)
    assert first == second
    for sub, suffix in (("spice", "spice"), ("intent", "json")):
        assert (tmp_path / "first" / sub / f"arr.{suffix}").read_text() == \
            (tmp_path / "second" / sub / f"arr.{suffix}").read_text()
    assert gds_shapes(tmp_path / "first" / "gds" / "arr.gds") == gds_shapes(tmp_path / "second" / "gds" / "arr.gds")


# bad inputs

BAD_INPUTS = {
    "ratio_zero": ([C("A", 1, "TOP", "BA"), C("B", 0, "TOP", "BB")], {}, "capacitor B: ratio 0 "),
    "ratio_negative": ([C("A", 1, "TOP", "BA"), C("B", -2.5, "TOP", "BB")], {}, "capacitor B: ratio -2.5 "),
    "ratio_nan": ([C("A", 1, "TOP", "BA"), C("B", float("nan"), "TOP", "BB")], {}, "capacitor B: ratio nan "),
    "ratio_string": ([C("A", 1, "TOP", "BA"), C("B", "2", "TOP", "BB")], {}, "capacitor B: ratio '2' "),
    "unit_below_mim_a": ([C("A", 1, "TOP", "BA")], {"unit_width": 1.0}, "unit width 1.0 um is below MIM.a"),
    "unit_area_below_mim_f": ([C("A", 1, "TOP", "BA")], {"unit_width": 1.14, "unit_length": 1.14},
                              "unit area 1.2996 um2 is below MIM.f"),
    "duplicate_name": ([C("A", 1, "TOP", "BA"), C("A", 2, "TOP", "BB")], {}, "capacitor A is given twice"),
    "kit_nokit": ([C("A", 1, "TOP", "BA")], {"kit_name": "nokit"}, "nokit"),
    "four_top_nets": ([C("A", 1, "T1", "BA"), C("B", 2, "T2", "BB"), C("D", 3, "T3", "BD"), C("E", 4, "T4", "BE")],
                      {}, "4 top nets"),
    "top_is_other_bottom": ([C("A", 1, "TOP", "BA"), C("B", 2, "BA", "BB")], {},
                            "net BA is both a top and a bottom net"),
    "shared_nets": ([C("A", 1, "TOP", "BA"), C("B", 2, "TOP", "BA")], {},
                    "capacitor B: shares top TOP and bottom BA with capacitor A"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_fails_and_writes_nothing(tmp_path, device_dir, case):
    capacitors, options, named = BAD_INPUTS[case]
    arguments = {"unit_width": UNIT, "unit_length": UNIT, **options}
    error = kitmod.KitError if "kit_name" in options else caparray.CapArrayError
    out = tmp_path / "out"
    with pytest.raises(error, match=re.escape(named)):
        caparray.build("arr", capacitors, out_dir=out, device_dir=device_dir, **arguments)
    for sub in ("gds", "spice", "intent"):
        assert not (out / sub).exists()


def test_three_top_nets_get_an_odd_count_of_columns(kit):
    # the V1' array of the filter at the unit that gave an even count: its centre net needs one centre column
    from misolt.filter import captable
    table = captable.design(unit_um=(28.8, 20.0), kit=kit)
    capacitors = captable.arrays(table)["V1'"]
    pieces = caparray.plan(capacitors, 28.8, 20.0, kit)
    _, _, cols, rows, sides, assignment = caparray.arrange(capacitors, pieces)
    assert cols % 2 == 1
    centre = sides[2]
    for (col, row), piece in assignment.items():
        top = {c.name: c.top for c in capacitors}[piece.capacitor]
        if top == centre:
            assert col == cols // 2
        if top == sides[1]:
            assert col != cols // 2


def test_three_top_nets_refuse_an_even_count():
    with pytest.raises(caparray.CapArrayError, match="odd count of columns"):
        caparray.channel_plan(6, ["VG", "TD", "TQ"], ("TD", "VG", "TQ"))
