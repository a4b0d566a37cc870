"""MIM total of a configuration: measured area, shares, the sweep's budget and broken input."""

import gdstk
import pytest

from misolt import sweeps
from misolt.check import mim
from misolt.layout import caparray


def write_gds(path, boxes, kit, cell="top"):
    layer, datatype = kit.layer("MIM")
    library = gdstk.Library()
    top = library.new_cell(cell)
    for (x0, y0, x1, y1) in boxes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(path)


def write_config(folder, cells):
    listed = ", ".join(f'"{c}"' for c in cells)
    path = folder / "config.toml"
    path.write_text(f'[library]\ncells = [{listed}]\nlayout = "gds/{{cell}}.gds"\n')
    return path


def test_areas_are_summed_per_cell_and_overlaps_merged(tmp_path, kit):
    (tmp_path / "gds").mkdir()
    write_gds(tmp_path / "gds" / "a.gds", [(0, 0, 10, 10), (5, 0, 15, 10)], kit)
    write_gds(tmp_path / "gds" / "b.gds", [(0, 0, 2, 3)], kit)
    areas = mim.measure(write_config(tmp_path, ["a", "b"]), tmp_path)
    assert areas == {"a": pytest.approx(150.0), "b": pytest.approx(6.0)}


def test_cell_without_mim_counts_zero(tmp_path, kit):
    (tmp_path / "gds").mkdir()
    library = gdstk.Library()
    library.new_cell("empty").add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    library.write_gds(tmp_path / "gds" / "empty.gds")
    assert mim.measure(write_config(tmp_path, ["empty"]), tmp_path) == {"empty": 0.0}


def test_shares_split_the_filter_arrays_from_the_sweep():
    filter_cell = next(iter(sweeps.FILTER_CELLS.values()))
    own, filtered = mim.shares({"caparray_ref": 3.0, filter_cell: 100.0, "tgate_ref": 0.0})
    assert (own, filtered) == (3.0, 100.0)


def test_sweep_budget_just_past_fails_and_at_budget_passes():
    filter_cell = next(iter(sweeps.FILTER_CELLS.values()))
    lines = []
    assert mim.report({"a": 600.0, "b": 400.0, filter_cell: 5000.0}, out=lines.append, budget=1000.0) == []
    failures = mim.report({"a": 600.5, "b": 400.0, filter_cell: 5000.0}, out=lines.append, budget=1000.0)
    assert failures and "over their budget of 1000" in failures[0]


def test_growth_room_is_the_limit_less_the_sweep_over_the_filter():
    filter_cell = next(iter(sweeps.FILTER_CELLS.values()))
    lines = []
    mim.report({"a": 15000.0, filter_cell: 100000.0}, out=lines.append, limit=174800.0)
    assert "grow 1.598 times" in lines[-1]
    assert "total 115000 um2 against MIM.gR 174800 um2" in lines[-2]


def test_missing_gds_fails(tmp_path, kit):
    (tmp_path / "gds").mkdir()
    write_gds(tmp_path / "gds" / "a.gds", [(0, 0, 1, 1)], kit)
    with pytest.raises(mim.MimError, match="b.gds is missing"):
        mim.measure(write_config(tmp_path, ["a", "b"]), tmp_path)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "a.gds").write_bytes(b"not a gds file")
    with pytest.raises(mim.MimError):
        mim.measure(write_config(tmp_path, ["a"]), tmp_path)


@pytest.mark.parametrize("text, words", [
    ("[library\ncells = [", "config.toml: "),
    ('cells = ["a"]\n', "no [library]"),
    ('[library]\ncells = []\nlayout = "gds/{cell}.gds"\n', "not a list"),
    ('[library]\ncells = ["a"]\nlayout = "gds/a.gds"\n', "with {cell}"),
])
def test_garbled_configuration_fails(tmp_path, text, words):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(mim.MimError) as error:
        mim.configured_cells(path)
    assert words in str(error.value)


def test_missing_configuration_fails(tmp_path):
    assert mim.main([str(tmp_path / "none.toml"), "--root", str(tmp_path)]) == 2


def test_smallest_array_against_a_hand_count(tmp_path, kit):
    # caparray_min: two active 1.715 um units; the ring depth is the unit's
    # side, so the ring of ten dummies is ten more units: 12 x 1.715^2.
    capacitors, width, length = sweeps.CAPARRAYS["caparray_min"]
    caparray.build("caparray_min", capacitors, width, length, out_dir=tmp_path, device_dir=tmp_path / "devices")
    measured = mim.mim_area_um2(tmp_path / "gds" / "caparray_min.gds", kit)
    assert measured == pytest.approx(12 * 1.715 ** 2, rel=1e-6)
    assert measured == pytest.approx(caparray.footprint(capacitors, width, length, kit)[4], rel=1e-6)
