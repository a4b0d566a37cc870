"""Differential pair: ports, centroids, wiring symmetry, input checks and the pair's layout check."""

import re

import gdstk
import pytest

from misolt import kit as kitmod
from misolt import sweeps
from misolt.check import diffpair as check
from misolt.layout import diffpair


@pytest.fixture(scope="module")
def device_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("diffpair_devices")


@pytest.fixture(scope="module")
def sweep(tmp_path_factory, device_dir):
    out = tmp_path_factory.mktemp("diffpair")
    intents = {name: diffpair.build(name, *values, out_dir=out, device_dir=device_dir)
               for name, values in sweeps.DIFFPAIRS.items()}
    return out, intents


def subckt_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


# schematic

def test_schematic_ports_in_order_and_sizes(sweep):
    out, _ = sweep
    assert subckt_lines(out / "spice" / "diffpair_ref.spice") == [
        ".subckt diffpair_ref D1 D2 G1 G2 S B",
        "XMA D1 G1 S B sg13_hv_nmos w=40u l=1u ng=8",
        "XMB D2 G2 S B sg13_hv_nmos w=40u l=1u ng=8",
        "XMDUMMY B B B B sg13_hv_nmos w=10u l=1u ng=2",
        ".ends diffpair_ref",
    ]


def test_cross_has_four_dummies(sweep):
    out, _ = sweep
    assert "XMDUMMY B B B B sg13_hv_pmos w=1.2u l=0.45u ng=4" in subckt_lines(out / "spice" / "diffpair_p_min.spice")


# layout

@pytest.mark.parametrize("name", sweeps.DIFFPAIRS)
def test_centroids_within_a_grid_step(sweep, name):
    _, intents = sweep
    centre = intents[name]["centre"]
    for side in ("A", "B"):
        x, y = intents[name]["centroids"][side]
        assert abs(x - centre[0]) <= 0.005 and abs(y - centre[1]) <= 0.005


@pytest.mark.parametrize("name", sweeps.DIFFPAIRS)
def test_drain_wiring_symmetric(sweep, name):
    _, intents = sweep
    wiring = intents[name]["wiring"]
    assert wiring["D1"] == wiring["D2"]


@pytest.mark.parametrize("name", sweeps.DIFFPAIRS)
def test_layout_check_passes_on_the_sweep(sweep, kit, name):
    out, intents = sweep
    table = {name: {"device": intents[name]["device"], "gates": [tuple(g) for g in intents[name]["gates"]]}}
    assert check.check_cell(name, out / "gds" / f"{name}.gds", table[name], kit) == []


def test_ring_kind_follows_the_device(sweep):
    _, intents = sweep
    assert intents["diffpair_ref"]["ring"]["kind"] == "p" and intents["diffpair_p_abba"]["ring"]["kind"] == "n"
    assert all(i["ring"]["net"] == "B" for i in intents.values())


def test_committed_table_matches_the_sweep(sweep):
    _, intents = sweep
    table = check.read_table("views/diffpair_table.csv")
    assert set(table) == set(sweeps.DIFFPAIRS)
    for name, entry in table.items():
        drawn = [tuple(g) for g in intents[name]["gates"]]
        assert [s for s, _, _ in entry["gates"]] == [s for s, _, _ in drawn]
        assert all(abs(a[1] - b[1]) < 1e-4 and abs(a[2] - b[2]) < 1e-4 for a, b in zip(entry["gates"], drawn))


# bad inputs

BAD_INPUTS = {
    "width_zero": ({"finger_width": 0.0}, "finger_width 0.0 "),
    "width_negative": ({"finger_width": -1.0}, "finger_width -1.0 "),
    "width_below_min": ({"finger_width": 0.295}, "finger_width 0.295 um is below"),
    "width_off_grid": ({"finger_width": 1.0001}, "finger_width 1.0001 um is off"),
    "length_below_min": ({"length": 0.445}, "length 0.445 um is below"),
    "length_zero": ({"length": 0.0}, "length 0.0 "),
    "length_off_grid": ({"length": 0.4501}, "length 0.4501 um is off"),
    "fingers_odd_abba": ({"fingers": 3}, "fingers 3 is odd; the abba pattern"),
    "fingers_odd_cross": ({"fingers": 1, "pattern": "cross"}, "fingers 1 is odd; the cross pattern"),
    "fingers_zero": ({"fingers": 0}, "fingers 0 "),
    "fingers_float": ({"fingers": 2.0}, "fingers 2.0 "),
    "device": ({"device": "nfet"}, "device 'nfet' is not nmos or pmos"),
    "pattern": ({"pattern": "abab"}, "pattern 'abab'"),
    "cell_name": ({"name": "pair 1"}, "cell name 'pair 1'"),
    "net": ({"nets": {"S": "S+"}}, "net 'S+' of port S"),
    "shared_net": ({"nets": {"D2": "D1"}}, "two ports share one net"),
    "unknown_port": ({"nets": {"G3": "G3"}}, "G3 is not a port"),
    "rows_one": ({"pattern": "rows", "rows": 1}, "rows 1 is not a whole number of 2 or more"),
    "rows_uneven": ({"pattern": "rows", "rows": 2, "fingers": 6}, "fingers 6 a side do not split"),
    "rows_on_abba": ({"rows": 2}, "rows 2 is given, but the abba pattern"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_fails_and_writes_nothing(tmp_path, device_dir, case):
    options, named = BAD_INPUTS[case]
    arguments = {"name": "pair", "device": "nmos", "finger_width": 1.0, "length": 0.45, "fingers": 2,
                 "pattern": "abba", **options}
    out = tmp_path / "out"
    with pytest.raises(diffpair.DiffPairError, match=re.escape(named)):
        diffpair.build(out_dir=out, device_dir=device_dir, **arguments)
    assert not out.exists()


def test_rows_pattern_centroids_and_tap_strips(tmp_path, device_dir, kit):
    intent = diffpair.build("pair_rows", "nmos", 1.0, 0.45, 8, "rows", out_dir=tmp_path, device_dir=device_dir,
                            rows=4)
    assert intent["rows"] == 4
    for side in ("A", "B"):
        x, y = intent["centroids"][side]
        assert abs(x - intent["centre"][0]) <= 0.005 and abs(y - intent["centre"][1]) <= 0.005
    # the second row has its sides swapped
    rows = sorted({y for _, _, y in intent["gates"]}, reverse=True)
    first = [s for s, _, y in sorted(intent["gates"], key=lambda g: g[1]) if y == rows[0]]
    second = [s for s, _, y in sorted(intent["gates"], key=lambda g: g[1]) if y == rows[1]]
    assert [{"A": "B", "B": "A"}.get(s, s) for s in first] == second
    lines = subckt_lines(tmp_path / "spice" / "pair_rows.spice")
    assert "XMDUMMY B B B B sg13_hv_nmos w=8u l=0.45u ng=8" in lines
    assert check.check_cell("pair_rows", tmp_path / "gds" / "pair_rows.gds",
                            {"device": "nmos", "gates": [tuple(g) for g in intent["gates"]]}, kit) == []


def test_wrong_kit_fails_and_writes_nothing(tmp_path, device_dir):
    out = tmp_path / "out"
    with pytest.raises(kitmod.KitError, match="nokit"):
        diffpair.build("pair", "nmos", 1.0, 0.45, 2, "abba", out_dir=out, device_dir=device_dir, kit_name="nokit")
    assert not out.exists()


# layout check limits

ROW = [("dummy", 0.0, 0.0), ("A", 1.0, 0.0), ("B", 2.0, 0.0), ("B", 3.0, 0.0), ("A", 4.0, 0.0), ("dummy", 5.0, 0.0)]


def moved(gates, index, dx):
    side, x, y = gates[index]
    return gates[:index] + [(side, x + dx, y)] + gates[index + 1:]


def test_centroid_at_the_limit_passes():
    # one A finger 0.01 um right moves side A's centroid by 0.005 um, one grid step
    assert check.centroid_failures("pair", moved(ROW, 1, 0.01)) == []


@pytest.mark.parametrize("dx", [0.0104, -0.0104])
def test_centroid_just_past_the_limit_fails(dx):
    failures = check.centroid_failures("pair", moved(ROW, 1, dx))
    assert failures and failures[0].startswith("FAIL pair: centroid: side A")


@pytest.mark.parametrize("index, named", [(4, "side A"), (2, "side B")])
def test_centroid_names_the_side_that_moved(index, named):
    failures = check.centroid_failures("pair", moved(ROW, index, 0.02))
    assert [f for f in failures if named in f]


@pytest.mark.parametrize("gates, end", [(ROW[1:], "left"), (ROW[:-1], "right")])
def test_missing_end_dummy_fails(gates, end):
    assert check.dummy_failures("pair", gates) == [f"FAIL pair: dummies: the row at y = 0.0 has no dummy at its {end} end"]


def test_ring_removed_fails(sweep, kit, tmp_path):
    out, intents = sweep
    library = gdstk.read_gds(str(out / "gds" / "diffpair_n_min.gds"))
    top = [c for c in library.cells if c.name == "diffpair_n_min"][0]
    activ = kit.layer("Activ")
    for polygon in [p for p in top.polygons if (p.layer, p.datatype) == activ]:
        top.remove(polygon)
    gds = tmp_path / "diffpair_n_min.gds"
    library.write_gds(str(gds))
    entry = {"device": "nmos", "gates": [tuple(g) for g in intents["diffpair_n_min"]["gates"]]}
    failures = check.check_cell("diffpair_n_min", gds, entry, kit)
    assert "FAIL diffpair_n_min: guard ring: no closed p tap ring around the fingers" in failures


def test_table_mismatch_fails(sweep, kit):
    out, intents = sweep
    gates = [tuple(g) for g in intents["diffpair_n_min"]["gates"]]
    gates[1] = (gates[1][0], gates[1][1] + 0.005, gates[1][2])
    failures = check.check_cell("diffpair_n_min", out / "gds" / "diffpair_n_min.gds",
                                {"device": "nmos", "gates": gates}, kit)
    assert failures and failures[0].startswith("FAIL diffpair_n_min: table: finger A")


def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(check.CheckError, match="is missing"):
        check.check_cell("pair", tmp_path / "none.gds", {"device": "nmos", "gates": ROW}, kit)


def test_garbled_gds_fails(tmp_path, kit):
    gds = tmp_path / "pair.gds"
    gds.write_text("not a GDS file\n")
    with pytest.raises(check.CheckError):
        check.check_cell("pair", gds, {"device": "nmos", "gates": ROW}, kit)


def test_missing_table_fails(tmp_path):
    with pytest.raises(check.CheckError, match="is missing"):
        check.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("text, named", [
    ("", "is empty"),
    ("cell,side\npair,A\n", "lacks the columns"),
    (",".join(check.COLUMNS) + "\npair,nmos,1,0.45,2,abba,A,1.0\n", "line 2"),
    (",".join(check.COLUMNS) + "\npair,nmos,1,0.45,2,abba,C,1.0,0.0\n", "side 'C'"),
    (",".join(check.COLUMNS) + "\npair,nmos,1,0.45,2,abba,A,x,0.0\n", "line 2"),
])
def test_garbled_table_fails(tmp_path, text, named):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=re.escape(named)):
        check.read_table(path)


def test_cli_fails_on_a_cell_not_in_the_table(capsys):
    assert check.main(["--table", "views/diffpair_table.csv", "--gds", "build/gds", "nocell"]) == 2
    assert capsys.readouterr().out.startswith("FAIL pair check: nocell not in the pair table")
