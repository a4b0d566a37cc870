"""Common centroid of arrays whose small capacitors have two singles, and the generator's own guards."""

import re
import tomllib
from pathlib import Path

import pytest

from misolt.check import caparray as check
from misolt.layout import caparray
from misolt.layout.caparray import CapArrayError, Piece
from misolt.layout.caparray import Capacitor as C

ROOT = Path(__file__).resolve().parent.parent
CASES = {entry["name"]: entry for entry in
         tomllib.loads((ROOT / "tests" / "cases" / "centroid_arrays.toml").read_text())["array"]}


def table_array(name, capacitors, unit_width, unit_length, intent, kit):
    """The array as the committed table would give it, from the generator's plan."""
    pieces = caparray.plan(capacitors, unit_width, unit_length, kit)
    rows = []
    for c in capacitors:
        whole = [p for p in pieces[c.name] if p.kind == "unit"]
        fraction = [(p.width, p.length) for p in pieces[c.name] if p.kind == "fraction"]
        rows.append(check.TableCapacitor(c.name, c.ratio, c.top, c.bottom, len(whole),
                                         fraction[0] if fraction else None))
    return check.TableArray(name, (unit_width, unit_length), intent["cols"], intent["rows"], rows,
                            caparray.RING_DEPTH)


# the cases through the layout check

@pytest.mark.parametrize("name", CASES)
def test_case_passes_the_check_or_is_refused(tmp_path, device_dir, kit, name):
    case = CASES[name]
    capacitors = [C(*entry) for entry in case["capacitors"]]
    unit_width, unit_length = case["unit"]
    if case["expect"] == "refused":
        named = f"capacitor {case['refused']}: "
        with pytest.raises(CapArrayError, match=re.escape(named)):
            caparray.build(name, capacitors, unit_width, unit_length, out_dir=tmp_path, device_dir=device_dir)
        assert not (tmp_path / "gds").exists()
        return
    intent = caparray.build(name, capacitors, unit_width, unit_length, out_dir=tmp_path, device_dir=device_dir)
    array = table_array(name, capacitors, unit_width, unit_length, intent, kit)
    failures, summary = check.check_array(array, tmp_path / "gds" / f"{name}.gds", kit)
    assert failures == [], failures
    assert summary.startswith(f"{sum(len(v) for v in caparray.plan(capacitors, unit_width, unit_length, kit).values())} "
                              f"units in {len(capacitors)} capacitors")


def test_reported_array_keeps_c3_in_the_centre_column(kit):
    case = CASES["report_three_nets"]
    capacitors = [C(*entry) for entry in case["capacitors"]]
    pieces = caparray.plan(capacitors, *case["unit"], kit)
    _, _, cols, rows, sides, assignment = caparray.arrange(capacitors, pieces)
    assert (cols, rows, sides[2]) == (9, 5, "T1")
    c3 = sorted(cell for cell, piece in assignment.items() if piece.capacitor == "C3")
    assert [cell[0] for cell in c3] == [4, 4]
    _, y = caparray.centroid_offsets(pieces, assignment, cols, rows)["C3"]
    assert abs(y) <= 0.5


# singles among the places nearest the centre

def single(name, kind="unit"):
    return Piece(name, kind, 10.0, 10.0)


def test_single_at_the_centre_passes():
    caparray.hold_singles_at_centre({(1, 1): single("A")}, 3, 3)


def test_single_one_place_out_of_reach_fails():
    with pytest.raises(CapArrayError, match=re.escape("capacitor A: its single unit at (0, 1) is not among the 1 "
                                                      "places nearest the centre of the 3 x 3 grid")):
        caparray.hold_singles_at_centre({(0, 1): single("A")}, 3, 3)


def test_second_single_at_distance_one_passes_and_at_a_corner_fails():
    caparray.hold_singles_at_centre({(1, 1): single("A"), (1, 0): single("B", "fraction")}, 3, 3)
    with pytest.raises(CapArrayError, match=re.escape("capacitor B: its trimmed unit at (0, 0)")):
        caparray.hold_singles_at_centre({(1, 1): single("A"), (0, 0): single("B", "fraction")}, 3, 3)


@pytest.mark.parametrize("near, far", [("A", "B"), ("B", "A")])
def test_farthest_single_is_named(near, far):
    # on a 5 x 5 grid the two singles may stand at distance 1 at most
    singles = {(2, 3): single(near), (0, 0): single(far)}
    with pytest.raises(CapArrayError, match=re.escape(f"capacitor {far}: its single unit at (0, 0)")):
        caparray.hold_singles_at_centre({(2, 1): single("C"), **singles}, 5, 5)
    singles = {(2, 3): single(far), (0, 0): single(near)}
    with pytest.raises(CapArrayError, match=re.escape(f"capacitor {near}: its single unit at (0, 0)")):
        caparray.hold_singles_at_centre({(2, 1): single("C"), **singles}, 5, 5)


def test_held_column_is_named():
    with pytest.raises(CapArrayError, match="which its top net holds to column 2$"):
        caparray.hold_singles_at_centre({(2, 2): single("C"), (2, 0): single("D")}, 5, 5, {"D": {2}})


@pytest.mark.parametrize("place", [(3, 1), (1, -1)])
def test_single_off_the_grid_fails(place):
    with pytest.raises(CapArrayError, match=re.escape(f"place {place} lies outside the 3 x 3 grid")):
        caparray.hold_singles_at_centre({(1, 1): single("B"), place: single("A")}, 3, 3)


# centroids in places, and the exchange of singles

def pieces(name, *areas):
    return [Piece(name, "unit", area, 1.0) for area in areas]


def test_offset_of_exactly_half_a_pitch_is_kept():
    # A single of area 1 one place out, of a capacitor of area 2: half a pitch
    by_cap = {"A": pieces("A", 1.0, 1.0)}
    assignment = {(0, 1): by_cap["A"][0]}
    assert caparray.centroid_offsets(by_cap, assignment, 3, 3)["A"] == (-0.5, 0.0)
    caparray.balance_singles(by_cap, assignment, 3, 3)
    assert assignment == {(0, 1): by_cap["A"][0]}


def test_offset_just_past_half_a_pitch_fails():
    by_cap = {"A": pieces("A", 1.0, 0.999)}
    with pytest.raises(CapArrayError, match=re.escape("capacitor A: its singles at (0, 1) of the 3 x 3 grid put its "
                                                      "centroid (-0.500, 0.000) pitches")):
        caparray.balance_singles(by_cap, {(0, 1): by_cap["A"][0]}, 3, 3)


def test_whole_unit_takes_the_centre_from_its_own_trimmed_unit():
    unit, trimmed = Piece("A", "unit", 10.0, 10.0), Piece("A", "fraction", 9.0, 10.0)
    by_cap = {"A": [unit, trimmed]}
    assignment = {(1, 1): trimmed, (1, 0): unit}
    assert caparray.centroid_offsets(by_cap, assignment, 3, 3)["A"][1] == pytest.approx(-100 / 190)
    caparray.balance_singles(by_cap, assignment, 3, 3)
    assert assignment == {(1, 1): unit, (1, 0): trimmed}


@pytest.mark.parametrize("worse", ["A", "B"])
def test_worst_of_two_held_capacitors_is_named(worse):
    # each held to its own column, so no exchange is allowed; offsets of 1 / 1.8 and 1 / 1.5 pitches
    areas = {"A": 0.8, "B": 0.8}
    areas[worse] = 0.5
    by_cap = {name: pieces(name, 1.0, area) for name, area in areas.items()}
    assignment = {(0, 1): by_cap["A"][0], (2, 1): by_cap["B"][0]}
    with pytest.raises(CapArrayError, match=f"^capacitor {worse}: .*which its top net holds to column"):
        caparray.balance_singles(by_cap, assignment, 3, 3, {"A": {0}, "B": {2}})


@pytest.mark.parametrize("assignment, named", [
    ({(0, 3): Piece("A", "unit", 1.0, 1.0)}, "place (0, 3) lies outside the 3 x 3 grid"),
    ({(0, 1): Piece("Z", "unit", 1.0, 1.0)}, "holds a piece of Z, which is no capacitor of the array"),
])
def test_garbled_placement_fails(assignment, named):
    with pytest.raises(CapArrayError, match=re.escape(named)):
        caparray.centroid_offsets({"A": pieces("A", 1.0)}, assignment, 3, 3)


def test_capacitor_without_pieces_fails():
    with pytest.raises(CapArrayError, match="capacitor A has no plate area"):
        caparray.centroid_offsets({"A": []}, {}, 3, 3)


# the drawn units' centroids in um

TOLERANCE = 0.005


def unit(capacitor, centre_x, length=10.0, width=10.0):
    """A unit of the 5 x 1 test row, whose places stand at x = 5, 25, 45, 65 and 85 um."""
    return {"capacitor": capacitor, "x": centre_x - width / 2, "y": 5 - length / 2, "width": width,
            "length": length}


def row(*units):
    ends = [unit(None, 5), unit(None, 85)]
    return ends + list(units)


@pytest.mark.parametrize("near, far, refused", [
    (10.0, 10.0, False),        # 10 um out, exactly half the pitch of 20 um
    (9.996, 10.004, False),     # 10.004 um, within the grid step
    (9.99, 10.01, True),        # 10.01 um
])
def test_centroid_at_and_past_half_the_central_pitch(near, far, refused):
    units = row(unit("A", 45, length=near), unit("A", 25, length=far))
    if refused:
        with pytest.raises(CapArrayError, match=re.escape("capacitor A: its centroid lies (10.010, 0.000) um from "
                                                          "the array centre, more than half the central pitch "
                                                          "(10.000, 0.000) um")):
            caparray.refuse_stray_centroids(units, TOLERANCE)
    else:
        caparray.refuse_stray_centroids(units, TOLERANCE)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_farthest_stray_centroid_is_named(first, second):
    caparray.refuse_stray_centroids(row(unit(first, 45), unit(second, 45)), TOLERANCE)
    with pytest.raises(CapArrayError, match=f"^capacitor {first}: its centroid lies \\(40.000"):
        caparray.refuse_stray_centroids(row(unit(first, 5), unit(second, 65)), TOLERANCE)
    with pytest.raises(CapArrayError, match=f"^capacitor {second}: its centroid lies \\(40.000"):
        caparray.refuse_stray_centroids(row(unit(first, 65), unit(second, 5)), TOLERANCE)


def test_trimmed_unit_a_grid_step_off_its_place_is_one_place():
    # a trimmed unit centred 2.5 nm off the centre place leaves the central pitch at 20 um
    caparray.refuse_stray_centroids(row(unit("A", 45.0025, width=9.995), unit(None, 25), unit(None, 65),
                                        unit("B", 25), unit("B", 65)), TOLERANCE)


@pytest.mark.parametrize("units, named", [
    ([], "no units"),
    ([{"capacitor": "A", "x": 0.0, "y": 0.0, "width": 10.0}], "can't be read"),
    ([{"capacitor": "A", "x": 0.0, "y": 0.0, "width": "wide", "length": 10.0}], "can't be read"),
    (row(unit("A", 45, width=0.0)), "no area"),
])
def test_garbled_units_fail(units, named):
    with pytest.raises(CapArrayError, match=named):
        caparray.refuse_stray_centroids(units, TOLERANCE)
