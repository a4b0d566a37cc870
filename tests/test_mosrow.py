"""MOS row: unit order, wiring symmetry and input checks."""

import re

import gdstk
import pytest

from misolt.layout import mosrow


@pytest.fixture(scope="module")
def device_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("mosrow_devices")


def centroid(order, label):
    places = [i for i, x in enumerate(order) if x == label]
    return sum(places) / len(places)


# order

def test_two_a_side_is_abba():
    assert "".join(mosrow.common_centroid_order(2, 2)) == "ABBA"


def test_eight_a_side_repeats_abba():
    assert "".join(mosrow.common_centroid_order(8, 8)) == "ABBA" * 4


@pytest.mark.parametrize("counts", [(2, 6), (6, 2), (1, 2), (2, 1), (3, 4), (4, 3), (1, 8), (8, 1), (5, 10), (10, 5)])
def test_unequal_counts_share_the_centroid(counts):
    a, b = counts
    order = mosrow.common_centroid_order(a, b)
    assert order.count("A") == a and order.count("B") == b
    assert centroid(order, "A") == centroid(order, "B") == (a + b - 1) / 2


def test_labels_are_the_callers():
    assert mosrow.common_centroid_order(2, 4, labels=("X1", "X2")) == ["X1", "X2", "X2", "X2", "X2", "X1"]


@pytest.mark.parametrize("counts, named", [
    ((3, 3), "count_a 3 and count_b 3 are both odd"),
    ((1, 3), "count_a 1 and count_b 3 are both odd"),
    ((0, 2), "count_a 0 "),
    ((2, -1), "count_b -1 "),
    ((2.0, 2), "count_a 2.0 "),
    ((2, True), "count_b True "),
])
def test_order_refuses_bad_counts(counts, named):
    with pytest.raises(mosrow.MosRowError, match=re.escape(named)):
        mosrow.common_centroid_order(*counts)


# drawn row

NETS = {"A": ("G1", "D1", "S"), "B": ("G2", "D2", "S")}


def units(order, bulk="B"):
    return mosrow.with_dummies([mosrow.Unit(x, *NETS[x]) for x in order], bulk)


def draw(kit, device_dir, pcell="nmosHV", finger_width=0.3, length=0.45, order=("A", "B", "B", "A"), **options):
    library = gdstk.Library()
    cell = gdstk.Cell("row")
    arguments = {"units": units(order), "above": ["D1", "G1", "G2"], "below": ["D2", "S"], **options}
    row = mosrow.draw(cell, library, pcell, finger_width, length, kit=kit, device_dir=device_dir, **arguments)
    return cell, row


@pytest.mark.parametrize("pcell, finger_width, length", [("nmosHV", 0.3, 0.45), ("pmosHV", 5.0, 1.0),
                                                         ("nmosHV", 2.0, 0.5)])
def test_drain_wiring_is_symmetric(kit, device_dir, pcell, finger_width, length):
    _, row = draw(kit, device_dir, pcell, finger_width, length, order=mosrow.common_centroid_order(4, 4))
    assert row.wiring("D1") == row.wiring("D2")
    stubs = {net: sorted(b[1][1] - b[0][1] for u in row.units for b in u.stubs.get(net, ())) for net in ("D1", "D2")}
    assert stubs["D1"] == stubs["D2"] and len(stubs["D1"]) == 4


def test_gate_centroids_meet_at_the_centre(kit, device_dir):
    _, row = draw(kit, device_dir, order=mosrow.common_centroid_order(4, 4))
    for label in ("A", "B"):
        gates = row.gates(label)
        x = sum((g[0][0] + g[1][0]) / 2 for g in gates) / len(gates)
        assert abs(x - row.centre[0]) < 0.005 / 2


def test_units_share_one_pitch_and_dummies_have_no_stubs(kit, device_dir):
    _, row = draw(kit, device_dir)
    lefts = [u.gates[0][0][0] for u in row.units]
    steps = {round(b - a, 6) for a, b in zip(lefts, lefts[1:])}
    assert steps == {row.pitch}
    assert [u.unit.is_dummy for u in row.units] == [True, False, False, False, False, True]
    assert all(not u.stubs for u in row.units if u.unit.is_dummy) and len(row.ties) == 2


def test_tracks_stand_symmetric_about_the_strips(kit, device_dir):
    _, row = draw(kit, device_dir)
    centre = lambda net: (row.tracks[net].box[0][1] + row.tracks[net].box[1][1]) / 2
    assert abs(centre("D1") + centre("D2") - 2 * row.centre[1]) < 1e-6
    assert row.tracks["D1"].box[0][0] == row.tracks["D2"].box[0][0]
    assert row.tracks["D1"].box[1][0] == row.tracks["D2"].box[1][0]


def _pitch(row, first, second):
    centre = lambda net: (row.tracks[net].box[0][1] + row.tracks[net].box[1][1]) / 2
    return round(abs(centre(second) - centre(first)), 6)


def test_track_space_sets_the_track_pitch(kit, device_dir):
    _, plain = draw(kit, device_dir)
    _, wide = draw(kit, device_dir, track_space=1.5)
    height = plain.tracks["D1"].box[1][1] - plain.tracks["D1"].box[0][1]
    # by hand: one track's height plus the space asked for, on both sides
    assert _pitch(wide, "D1", "G1") == pytest.approx(height + 1.5, abs=0.005)
    assert _pitch(wide, "D2", "S") == pytest.approx(height + 1.5, abs=0.005)
    assert _pitch(plain, "D1", "G1") == pytest.approx(height + kit.rule("Mn_b"), abs=0.005)
    # the nearest track keeps its place
    assert wide.tracks["D1"].box == plain.tracks["D1"].box


def test_a_track_space_under_the_rule_keeps_the_rule(kit, device_dir):
    _, plain = draw(kit, device_dir)
    _, narrow = draw(kit, device_dir, track_space=kit.rule("Mn_b") / 2)
    assert _pitch(narrow, "D1", "G1") == _pitch(plain, "D1", "G1")


BAD_ROWS = {
    "track_space": ({"track_space": 0.0}, "track_space 0.0 "),
    "track_space_text": ({"track_space": "1.5"}, "track_space '1.5' "),
    "pcell": ({"pcell": "nmos"}, "pcell 'nmos'"),
    "finger_width": ({"finger_width": 0.0}, "finger_width 0.0 "),
    "length": ({"length": -1.0}, "length -1.0 "),
    "unit_fingers": ({"unit_fingers": 0}, "unit_fingers 0 "),
    "no_end_dummy": ({"units": [mosrow.Unit("A", *NETS["A"]), mosrow.dummy("B")]}, "dummy at both ends"),
    "no_track": ({"below": ["D2"]}, "net S has no track"),
    "gate_below": ({"above": ["D1", "G1"], "below": ["D2", "S", "G2"]}, "gate net G2 must have its track above"),
    "two_tracks": ({"below": ["D2", "S", "D1"]}, "more than one track"),
    "bad_dummy": ({"units": [mosrow.Unit("dummy", "B", "D1", "B"), mosrow.Unit("A", *NETS["A"]), mosrow.dummy("B")]},
                  "a dummy unit has its gate, drain and source on one net"),
}


@pytest.mark.parametrize("case", BAD_ROWS)
def test_bad_row_fails(kit, device_dir, case):
    options, named = BAD_ROWS[case]
    with pytest.raises(mosrow.MosRowError, match=re.escape(named)):
        draw(kit, device_dir, **options)
