"""OTA layout: the generator's input checks, its cells' pins and groups, and the OTA layout check."""

import dataclasses
import math

import gdstk
import pytest

from misolt import kit as kitmod
from misolt import sweeps
from misolt.blocks import ota_folded
from misolt.check import ota as check
from misolt.layout import ota

CASES = "tests/cases"


@pytest.fixture(scope="module")
def built(tmp_path_factory, device_dir):
    out = tmp_path_factory.mktemp("ota")
    intents = {name: ota.build(name, out_dir=out, device_dir=device_dir) for name in ("ota_min", "ota_bias")}
    return out, intents


def table_of(name):
    return check.read_table("views/ota_table.csv")[name]


# the generator

def test_pins_on_the_edges(built):
    _, intents = built
    intent = intents["ota_min"]
    pins = intent["pins"]
    top = max(box[1][1] for box in pins.values())
    bottom = min(box[0][1] for box in pins.values())
    for net in ota.TOP_PORTS:
        assert pins[net][1][1] == top
    assert set(pins) == set(ota_folded.OTA_PORTS)
    assert pins["VSS"][0][1] == bottom
    assert set(intents["ota_bias"]["pins"]) == set(ota_folded.BIAS_PORTS)


def test_regions_top_to_bottom(built):
    _, intents = built
    assert [r["name"] for r in intents["ota_min"]["regions"]] == ["pair", "cascodes", "pmos", "nmos"]
    assert [(r["kind"], r["net"]) for r in intents["ota_min"]["regions"]] == [
        ("p", "VSS"), ("p", "VSS"), ("n", "VDD"), ("p", "VSS")]


def test_every_drawn_finger_is_a_device_finger(built):
    _, intents = built
    for name, intent in intents.items():
        active = [f for f in intent["gate_fingers"] if f["device"] != "dummy"]
        counts = {i: sum(1 for f in active if f["device"] == i) for i in intent["devices"]}
        assert counts == {i: d["fingers"] for i, d in intent["devices"].items()}


def test_layout_check_passes_on_the_built_cells(built, kit):
    out, _ = built
    for name in ("ota_min", "ota_bias"):
        assert check.check_cell(name, out / "gds" / f"{name}.gds", table_of(name), kit) == []


def test_the_committed_table_is_the_generators():
    assert open("views/ota_table.csv").read() == ota.table(sweeps.OTA_CELLS)


def test_a_device_added_to_the_schematic_is_drawn(tmp_path, device_dir, monkeypatch):
    devices = ota_folded.devices

    def more(size):
        return {**devices(size), "M14": ("sink", 16.0)}

    monkeypatch.setattr(ota_folded, "devices", more)
    monkeypatch.setattr(ota_folded, "NETS", {**ota_folded.NETS, "M14": ("OUT", "VBN", "VSS")})
    intent = ota.build("ota_min", out_dir=tmp_path, device_dir=device_dir)
    assert sum(1 for f in intent["gate_fingers"] if f["device"] == "M14") == 2
    assert "XM14 OUT VBN VSS VSS sg13_hv_nmos" in (tmp_path / "spice" / "ota_min.spice").read_text()


def test_a_device_the_layout_cannot_draw_is_refused(tmp_path, device_dir, monkeypatch):
    drawn = ota_folded.drawn_devices

    def with_capacitor(name, size):
        found = drawn(name, size)
        found["C1"] = dataclasses.replace(found["M0"], model="cap_cmim")
        return found

    monkeypatch.setattr(ota_folded, "drawn_devices", with_capacitor)
    monkeypatch.setattr(ota_folded, "NETS", {**ota_folded.NETS, "C1": ("OUT", "OUT1", "OUT1")})
    with pytest.raises(ota.OtaLayoutError, match="ota_min: C1 is a cap_cmim"):
        ota.build("ota_min", out_dir=tmp_path / "out", device_dir=device_dir)
    assert not (tmp_path / "out").exists()


BAD_SIZES = {
    "side_negative": ({"side_ua": -1.0}, "ota_bad: side_ua = -1.0 is outside"),
    "pair_nan": ({"pair_width_um": math.nan}, "ota_bad: pair_width_um = nan is not a number"),
    "k_text": ({"mirror_fraction": "k"}, "ota_bad: mirror_fraction = 'k' is not a number"),
    "load_past_limit": ({"load_length_um": 10.000001}, "ota_bad: load_length_um = 10.000001 is outside"),
}


@pytest.mark.parametrize("case", BAD_SIZES)
def test_bad_size_names_the_ota_and_writes_nothing(tmp_path, device_dir, case):
    change, named = BAD_SIZES[case]
    size = dataclasses.replace(ota_folded.OTAS["ota_min"], **change)
    out = tmp_path / "out"
    with pytest.raises(ota_folded.OtaError, match=named.replace("(", r"\(")):
        ota.build("ota_bad", size, out_dir=out, device_dir=device_dir)
    assert not out.exists()


def test_unknown_ota_is_refused_and_writes_nothing(tmp_path, device_dir):
    with pytest.raises(ota_folded.OtaError, match="ota_none is not an OTA"):
        ota.build("ota_none", out_dir=tmp_path / "out", device_dir=device_dir)
    assert not (tmp_path / "out").exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, device_dir):
    with pytest.raises(kitmod.KitError, match="nokit"):
        ota.build("ota_min", out_dir=tmp_path / "out", device_dir=device_dir, kit_name="nokit")
    assert not (tmp_path / "out").exists()


# placement rules

def test_centroid_rows_are_point_symmetric():
    rows = ota.centroid_rows({"M3": 6, "M4": 4, "M5": 2}, 4)
    assert len(rows) == 4 and rows[3] == rows[0][::-1] and rows[2] == rows[1][::-1]
    single = ota.centroid_rows({"A": 4, "B": 4}, 8)
    assert single == [single[0]] and single[0] == single[0][::-1]


@pytest.mark.parametrize("counts", [{"A": 3, "B": 4}, {"A": 0, "B": 2}])
def test_centroid_rows_refuse_odd_or_empty_counts(counts):
    with pytest.raises(ota.OtaLayoutError, match="even count"):
        ota.centroid_rows(counts, 8)


# the layout check's limits

def finger(device, x, y):
    return {"device": device, "x": x, "y": y}


GROUP = [finger("dummy", 0.0, 0.0), finger("M3", 1.0, 0.0), finger("M4", 2.0, 0.0), finger("M4", 3.0, 0.0),
         finger("M3", 4.0, 0.0), finger("dummy", 5.0, 0.0),
         finger("dummy", 0.0, -10.0), finger("M3", 1.0, -10.0), finger("M4", 2.0, -10.0), finger("M4", 3.0, -10.0),
         finger("M3", 4.0, -10.0), finger("dummy", 5.0, -10.0)]


def moved(fingers, index, dx=0.0, dy=0.0):
    result = [dict(f) for f in fingers]
    result[index]["x"] += dx
    result[index]["y"] += dy
    return result


def test_centroid_at_the_limit_passes():
    # one of four M3 fingers 0.02 um right moves M3's centroid by 0.005 um, one grid step
    assert check.centroid_failures("ota", ("M3", "M4"), moved(GROUP, 1, dx=0.02)) == []


@pytest.mark.parametrize("dx", [0.0204, -0.0204])
def test_centroid_just_past_the_limit_fails(dx):
    failures = check.centroid_failures("ota", ("M3", "M4"), moved(GROUP, 1, dx=dx))
    assert failures and failures[0].startswith("FAIL ota: centroid: M3")


@pytest.mark.parametrize("dx, dy, off", [(0.04, -0.024, "0.0100"), (0.024, -0.04, "0.0100")])
def test_centroid_takes_the_worse_of_x_and_y(dx, dy, off):
    # one of M4's four fingers moved inside the group's extent moves M4's
    # centroid by a quarter of the step; the worse direction is the one reported
    failures = check.centroid_failures("ota", ("M3", "M4"), moved(GROUP, 2, dx=dx, dy=dy))
    assert any(f"M4 at" in f and f"is {off} um off" in f for f in failures)


def test_centroid_of_a_device_without_fingers_fails():
    fingers = [f for f in GROUP if f["device"] != "M4"]
    assert "FAIL ota: centroid: M4 has no finger" in check.centroid_failures("ota", ("M3", "M4"), fingers)


@pytest.mark.parametrize("index, end", [(0, "left"), (5, "right")])
def test_missing_end_dummy_fails(index, end):
    fingers = [f for i, f in enumerate(GROUP) if i != index]
    assert check.dummy_failures("ota", fingers) == [f"FAIL ota: dummies: the row at y = 0.0 has no dummy at its {end} end"]


def test_count_against_the_table():
    fingers = [f for f in GROUP if f["device"] != "dummy"]
    entry = {"M3": {"model": "pmos", "fingers": 4}, "M4": {"model": "pmos", "fingers": 5}}
    for f in fingers:
        f["model"] = "pmos"
    assert check.count_failures("ota", fingers, entry) == ["FAIL ota: count: M4 has 4 fingers, 5 in the table"]


def test_a_count_short_of_the_table_fails_on_the_gds(built, kit):
    out, _ = built
    entry = {device: dict(expected) for device, expected in table_of("ota_min").items()}
    entry["M0"]["fingers"] += 1
    failures = check.check_cell("ota_min", out / "gds" / "ota_min.gds", entry, kit)
    assert failures == ["FAIL ota_min: count: M0 has 4 fingers, 5 in the table"]


def test_ring_removed_fails(built, kit, tmp_path):
    out, _ = built
    library = gdstk.read_gds(str(out / "gds" / "ota_bias.gds"))
    top = next(c for c in library.top_level())
    activ = kit.layer("Activ")
    for polygon in [p for p in top.polygons if (p.layer, p.datatype) == activ]:
        top.remove(polygon)
    gds = tmp_path / "ota_bias.gds"
    library.write_gds(str(gds))
    failures = check.check_cell("ota_bias", gds, table_of("ota_bias"), kit)
    assert any(f.startswith("FAIL ota_bias: guard ring:") for f in failures)


def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(check.CheckError, match="is missing"):
        check.check_cell("ota_min", tmp_path / "none.gds", table_of("ota_min"), kit)


def test_garbled_gds_fails(tmp_path, kit):
    gds = tmp_path / "ota_min.gds"
    gds.write_text("not a GDS file\n")
    with pytest.raises(check.CheckError):
        check.check_cell("ota_min", gds, table_of("ota_min"), kit)


def test_missing_table_fails(tmp_path):
    with pytest.raises(check.CheckError, match="is missing"):
        check.read_table(tmp_path / "none.csv")


def test_garbled_table_line_fails():
    with pytest.raises(check.CheckError, match="line 5"):
        check.read_table(f"{CASES}/ota_table_garbled.csv")


def test_table_without_a_column_fails():
    with pytest.raises(check.CheckError, match="lacks the columns length_um"):
        check.read_table(f"{CASES}/ota_table_short.csv")


def test_unknown_cell_exits_two(capsys):
    assert check.main(["--table", "views/ota_table.csv", "--gds", "build/gds", "ota_none"]) == 2
    assert "FAIL OTA check: ota_none not in the OTA table" in capsys.readouterr().out
