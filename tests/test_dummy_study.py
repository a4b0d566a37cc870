"""Classification and statistics of the dummy study, on grids and values made here."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("dummy_study", ROOT / "scripts" / "dummy_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid_places(cols, rows):
    return {f"U{(row - 1) * cols + col - 1:02d}": (col, row)
            for row in range(1, rows + 1) for col in range(1, cols + 1)}


def intent_of(cols, rows):
    """An intent of a cols x rows active grid in its ring, one unit per place."""
    units = []
    for row in range(rows + 2):
        for col in range(cols + 2):
            ring = col in (0, cols + 1) or row in (0, rows + 1)
            name = None if ring else f"U{(row - 1) * cols + col - 1:02d}"
            units.append({"capacitor": name, "kind": "dummy" if ring else "unit", "ring": ring,
                          "col": col, "row": row, "width": 4.0 if col in (0, cols + 1) else 12.0,
                          "length": 4.0 if row in (0, rows + 1) else 12.0})
    return {"array": "grid", "cols": cols, "rows": rows, "units": units}


# classification

def test_classes_of_a_four_by_three_grid(study):
    classes = study.classify(grid_places(4, 3), 4, 3)
    by_place = {place: classes[name] for name, place in grid_places(4, 3).items()}
    assert [by_place[(c, 1)] for c in range(1, 5)] == ["corner", "edge", "edge", "corner"]
    assert [by_place[(c, 2)] for c in range(1, 5)] == ["edge", "inner", "inner", "edge"]
    assert [by_place[(c, 3)] for c in range(1, 5)] == ["corner", "edge", "edge", "corner"]


def test_class_counts_of_the_study_grids(study):
    for cols, rows in ((6, 4), (4, 6)):
        classes = list(study.classify(grid_places(cols, rows), cols, rows).values())
        assert [classes.count(c) for c in study.CLASSES] == [4, 12, 8]


def test_places_read_from_an_intent(study):
    assert study.places(intent_of(4, 3)) == grid_places(4, 3)
    assert study.drawn_depth(intent_of(4, 3)) == (4.0, 4.0)


def test_an_empty_place_is_no_unit(study):
    intent = intent_of(4, 3)
    inner = next(u for u in intent["units"] if u["capacitor"] == "U05")
    inner.update(capacitor=None, kind="dummy")
    assert "U05" not in study.places(intent)


@pytest.mark.parametrize("cols, rows", [(2, 3), (3, 2)])
def test_grid_without_inner_place_fails(study, cols, rows):
    with pytest.raises(study.StudyError, match="no inner place"):
        study.classify(grid_places(cols, rows), cols, rows)


def test_three_by_three_grid_has_one_inner_place(study):
    classes = study.classify(grid_places(3, 3), 3, 3)
    assert list(classes.values()).count("inner") == 1


@pytest.mark.parametrize("place", [(0, 2), (5, 2), (2, 0), (2, 4)])
def test_place_outside_the_grid_fails(study, place):
    places = grid_places(4, 3)
    places["U05"] = place
    with pytest.raises(study.StudyError, match="outside the active grid"):
        study.classify(places, 4, 3)


def test_shared_place_fails(study):
    places = grid_places(4, 3)
    places["U05"] = places["U06"]
    with pytest.raises(study.StudyError, match="share the place"):
        study.classify(places, 4, 3)


def test_grid_without_inner_unit_fails(study):
    places = {n: p for n, p in grid_places(4, 3).items() if p[1] != 2 or p[0] in (1, 4)}
    with pytest.raises(study.StudyError, match="no inner unit"):
        study.classify(places, 4, 3)


def test_unit_of_two_pieces_fails(study):
    intent = intent_of(4, 3)
    ring = next(u for u in intent["units"] if u["ring"])
    ring.update(capacitor="U05", kind="unit", ring=False)
    with pytest.raises(study.StudyError, match="U05 has more than one unit"):
        study.places(intent)


def test_ring_of_several_depths_fails(study):
    intent = intent_of(4, 3)
    next(u for u in intent["units"] if u["col"] == 0 and u["row"] == 2)["width"] = 12.0
    with pytest.raises(study.StudyError, match="several depths"):
        study.drawn_depth(intent)


# statistics

def values_of(classes, corner=100.0, edge=100.0, inner=(100.0, 100.0)):
    values, inner_left = {}, list(inner)
    for name, cls in classes.items():
        values[name] = corner if cls == "corner" else edge if cls == "edge" else inner_left.pop(0)
    return values


@pytest.fixture
def classes(study):
    return study.classify(grid_places(4, 3), 4, 3)


def test_class_means_and_spread(study, classes):
    figures = study.class_statistics(values_of(classes, 99.0, 101.0, (199.0, 201.0)), classes)
    assert figures["corner_ff"] == pytest.approx(99.0)
    assert figures["edge_ff"] == pytest.approx(101.0)
    assert figures["inner_ff"] == pytest.approx(200.0)
    assert figures["corner_pct"] == pytest.approx(-50.5)
    assert figures["inner_spread_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("corner, edge, worst_class, worst_pct", [
    (99.6, 100.3, "corner", -0.4),
    (100.3, 99.6, "edge", -0.4),
    (99.7, 100.4, "edge", 0.4),
    (100.4, 99.7, "corner", 0.4),
])
def test_largest_difference_in_either_order(study, classes, corner, edge, worst_class, worst_pct):
    figures = study.class_statistics(values_of(classes, corner, edge), classes)
    assert figures["worst_class"] == worst_class
    assert figures["worst_pct"] == pytest.approx(worst_pct)


@pytest.mark.parametrize("order", [(100.0, 100.6), (100.6, 100.0)])
def test_one_edge_unit_past_the_others(study, classes, order):
    values = values_of(classes, 100.1, 100.2)
    edges = sorted(n for n in classes if classes[n] == "edge")[:2]
    values[edges[0]], values[edges[1]] = order
    figures = study.class_statistics(values, classes)
    assert figures["worst_unit"] == edges[order.index(100.6)]
    assert figures["worst_pct"] == pytest.approx(0.6)


def test_missing_value_fails(study, classes):
    values = values_of(classes)
    del values["U05"]
    with pytest.raises(study.StudyError, match="disagree on unit U05"):
        study.class_statistics(values, classes)


def test_value_of_no_unit_fails(study, classes):
    values = values_of(classes)
    values["U99"] = 100.0
    with pytest.raises(study.StudyError, match="disagree on unit U99"):
        study.class_statistics(values, classes)


@pytest.mark.parametrize("value", [0.0, -100.0, float("nan"), float("inf"), "100"])
def test_bad_value_fails(study, classes, value):
    values = values_of(classes)
    values["U05"] = value
    with pytest.raises(study.StudyError, match="not a positive capacitance"):
        study.class_statistics(values, classes)


# run log

def test_log_values_are_read(study):
    assert study.read_values("u00_ff = 219.1\nu01_ff = 219.2\n", ["U00", "U01"]) == {"U00": 219.1, "U01": 219.2}


@pytest.mark.parametrize("text, message", [
    ("u00_ff = 219.1\n", "no line 'u01_ff = number'"),
    ("u00_ff = 219.1\nu01_ff = 2l9.2\n", "is not a number"),
    ("u00_ff = 219.1\nu01_ff = 219.2\nu01_ff = 219.3\n", "printed twice"),
    ("u00_ff = 219.1\nu01_ff = -219.2\n", "not a positive capacitance"),
    ("", "no line 'u00_ff = number'"),
])
def test_bad_log_fails(study, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_values(text, ["U00", "U01"])


# full dummies in the study process only

def test_ring_depth_is_restored(study):
    product = study.caparray.RING_DEPTH
    with pytest.raises(KeyError):
        with study.ring_depth(study.FULL_DEPTH):
            assert study.caparray.ring_depth(24.0, 12.0) == (24.0, 12.0)
            raise KeyError
    assert study.caparray.RING_DEPTH == product
    assert study.caparray.ring_depth(24.0, 12.0) == (product, product)


# wiring of full against reduced dummies

@pytest.mark.parametrize("b00, b01, net, difference", [
    ((1.2, 1.1), (1.0, 1.05), "B00", 0.1),
    ((1.0, 1.05), (1.2, 1.1), "B01", 0.1),
    ((1.1, 1.2), (1.0, 1.05), "B00", -0.1),
    ((1.0, 1.05), (1.1, 1.2), "B01", -0.1),
])
def test_wiring_difference_in_either_order(study, b00, b01, net, difference):
    full = {"B00": b00[0], "B01": b01[0], "VSS": 225.5}
    reduced = {"B00": b00[1], "B01": b01[1], "VSS": 208.4}
    found, value = study.wiring_difference(full, reduced)
    assert found == net
    assert value == pytest.approx(difference)


def test_equal_wiring_differs_by_zero(study):
    full = {"B00": 1.2, "B01": 1.1, "VSS": 225.5}
    assert study.wiring_difference(full, {**full, "VSS": 208.4})[1] == 0.0


def test_wiring_of_other_nets_fails(study):
    with pytest.raises(study.StudyError, match="net a_1_n touches the top net in one netlist only"):
        study.wiring_difference({"B00": 1.2, "VSS": 225.5}, {"B00": 1.2, "a_1_n": 0.1, "VSS": 208.4})


def test_wiring_to_vss_alone_fails(study):
    with pytest.raises(study.StudyError, match="no net but VSS"):
        study.wiring_difference({"VSS": 225.5}, {"VSS": 208.4})
