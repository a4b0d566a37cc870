"""Cascode mirror generator and its layout check: schematic, order, centroids, inputs and faults."""

import re

import gdstk
import pytest

from misolt import devices as devmod
from misolt import kit as kitmod
from misolt.check import mirror as check
from misolt.layout import mirror

# name: (device, width, length, fingers, cascode width, cascode length, cascode fingers, ratio)
CASES = {
    "m1to1": ("nmos", 0.6, 0.45, 2, 0.6, 0.45, 2, (1, 1)),
    "m1to4": ("nmos", 0.3, 0.45, 1, 0.6, 0.5, 1, (1, 4)),
    "m4to1": ("pmos", 0.3, 0.45, 1, 0.3, 0.45, 1, (4, 1)),
    "m2to3": ("pmos", 0.6, 2.0, 2, 0.3, 2.0, 1, (2, 3)),
}
GOOD = dict(zip(("device", "width", "length", "fingers", "cascode_width", "cascode_length", "cascode_fingers",
                 "ratio"), CASES["m1to4"]))


@pytest.fixture(scope="module")
def device_dir(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("mirror_devices")
    wanted = [d for parameters in CASES.values() for d in mirror.needed_devices(*parameters)]
    devmod.ensure(wanted, folder, kit)
    return folder


@pytest.fixture(scope="module")
def built(tmp_path_factory, device_dir):
    out = tmp_path_factory.mktemp("mirror")
    intents = {name: mirror.build(name, *parameters, out_dir=out, device_dir=device_dir)
               for name, parameters in CASES.items()}
    table = out / "mirror_table.csv"
    table.write_text(mirror.table(intents.values()))
    return out, intents, table


def subckt_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


# order and schematic

@pytest.mark.parametrize("ratio", [(1, 1), (1, 4), (4, 1), (2, 3), (3, 2), (3, 1), (2, 2)])
def test_order_counts_and_common_centroid(ratio):
    order = mirror.unit_order(ratio)
    parts = 2 if ratio[0] % 2 and ratio[1] % 2 else 1
    assert order.count("ref") == parts * ratio[0] and order.count("out") == parts * ratio[1]
    centre = (len(order) - 1) / 2
    for role in ("ref", "out"):
        places = [i for i, r in enumerate(order) if r == role]
        assert sum(places) / len(places) == centre


def test_schematic_repeats_units_in_port_order(built):
    out, _, _ = built
    lines = subckt_lines(out / "spice" / "m1to4.spice")
    assert lines[0] == ".subckt m1to4 IREF IOUT VCASC VSS"
    assert lines[1:3] == ["XMMR0 X1 IREF VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1",
                          "XMCR0 IREF VCASC X1 VSS sg13_hv_nmos w=0.6u l=0.5u ng=1"]
    assert sum(line.startswith("XMMO") for line in lines) == 4
    assert sum(line.startswith("XMCO") for line in lines) == 4
    assert "XMCO3 IOUT VCASC X2 VSS sg13_hv_nmos w=0.6u l=0.5u ng=1" in lines
    assert not any(" m=" in line for line in lines)


def test_schematic_of_split_units_and_pmos_rail(built):
    out, _, _ = built
    lines = subckt_lines(out / "spice" / "m1to1.spice")
    assert lines[1:5] == ["XMMR0A X1 IREF VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1",
                          "XMCR0A IREF VCASC X1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1",
                          "XMMR0B X1 IREF VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1",
                          "XMCR0B IREF VCASC X1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1"]
    assert subckt_lines(out / "spice" / "m4to1.spice")[0] == ".subckt m4to1 IREF IOUT VCASC VDD"


def test_schematic_takes_own_nets(tmp_path, device_dir):
    nets = {"IREF": "IB", "IOUT": "IO", "VCASC": "VC", "RAIL": "GND"}
    mirror.build("m", out_dir=tmp_path, device_dir=device_dir, nets=nets, **GOOD)
    lines = subckt_lines(tmp_path / "spice" / "m.spice")
    assert lines[0] == ".subckt m IB IO VC GND"
    assert lines[1] == "XMMR0 X1 IB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1"


# layout

def top_cell(path, name):
    return [c for c in gdstk.read_gds(str(path)).cells if c.name == name][0]


def test_ports_labelled_on_metal_in_top_cell(built, kit):
    out, _, _ = built
    labels = {label.text: (label.layer, label.texttype) for label in top_cell(out / "gds" / "m4to1.gds", "m4to1").labels}
    assert labels == {"IREF": kit.layer("Metal3", "text"), "IOUT": kit.layer("Metal3", "text"),
                      "VCASC": kit.layer("Metal3", "text"), "VDD": kit.layer("Metal1", "text")}


@pytest.mark.parametrize("name", CASES)
def test_drawn_rows_are_common_centroid_with_end_dummies(built, name):
    _, intents, _ = built
    intent = intents[name]
    device, _, _, fingers, _, _, cascode_fingers, (n, m) = CASES[name]
    for row, count in (("mirror", fingers), ("cascode", cascode_fingers)):
        members = sorted((f for f in intent["gate_fingers"] if f["row"] == row), key=lambda f: f["x"])
        assert members[0]["role"] == "dummy" and members[-1]["role"] == "dummy"
        assert sum(f["role"] == "ref" for f in members) == n * count
        assert sum(f["role"] == "out" for f in members) == m * count
        centroids = []
        for role in ("ref", "out"):
            xs = [f["x"] for f in members if f["role"] == role]
            centroids.append(sum(xs) / len(xs))
        assert abs(centroids[0] - centroids[1]) <= 0.005
    assert intent["ring"]["kind"] == {"nmos": "p", "pmos": "n"}[device]


def test_check_passes_every_built_case(built):
    out, _, table = built
    lines = []
    assert check.run(table, out / "gds", out=lines.append) == 0
    assert len(lines) == len(CASES) and all(line.startswith("PASS") for line in lines)


# bad inputs

BAD_INPUTS = {
    "width_zero": ({"width": 0.0}, "width 0.0 is not a positive"),
    "width_negative": ({"width": -1.0}, "width -1.0 is not a positive"),
    "cascode_width_zero": ({"cascode_width": 0.0}, "cascode_width 0.0 is not a positive"),
    "finger_below_min": ({"width": 0.5, "fingers": 2}, "width 0.5 um over 2 fingers"),
    "length_below_min": ({"length": 0.4}, "length 0.4 um is below"),
    "length_just_below_min": ({"length": 0.445}, "length 0.445 um is below"),
    "cascode_length_below_min": ({"cascode_length": 0.44}, "cascode_length 0.44 um is below"),
    "length_off_grid": ({"length": 0.4501}, "length 0.4501 um is off"),
    "width_off_grid": ({"width": 0.3001}, "width 0.3001 um over 1 fingers is 0.3001 um a finger, off"),
    "cascode_width_off_grid": ({"cascode_width": 0.6002}, "cascode_width 0.6002 um over 1 fingers"),
    "ratio_zero_first": ({"ratio": (0, 4)}, "ratio (0, 4) holds 0"),
    "ratio_zero_second": ({"ratio": (4, 0)}, "ratio (4, 0) holds 0"),
    "ratio_not_integer": ({"ratio": (1.5, 2)}, "ratio (1.5, 2) holds 1.5"),
    "ratio_float_whole": ({"ratio": (1, 2.0)}, "ratio (1, 2.0) holds 2.0"),
    "ratio_bool": ({"ratio": (True, 2)}, "ratio (True, 2) holds True"),
    "ratio_negative": ({"ratio": (-1, 2)}, "ratio (-1, 2) holds -1"),
    "ratio_list": ({"ratio": [1, 4]}, "ratio [1, 4] is not a pair"),
    "ratio_three": ({"ratio": (1, 2, 3)}, "ratio (1, 2, 3) is not a pair"),
    "device_unknown": ({"device": "nfet"}, "device 'nfet' is not one of"),
    "device_upper_case": ({"device": "NMOS"}, "device 'NMOS' is not one of"),
    "fingers_odd_split": ({"width": 0.3, "fingers": 1, "ratio": (1, 1)}, "fingers 1 is odd"),
    "cascode_fingers_odd_split": ({"width": 0.6, "fingers": 2, "cascode_width": 0.9, "cascode_fingers": 3,
                                   "ratio": (1, 3)}, "cascode_fingers 3 is odd"),
    "fingers_zero": ({"fingers": 0}, "fingers 0 is not positive"),
    "fingers_float": ({"fingers": 1.0}, "fingers 1.0 is not a whole number"),
    "bad_cell_name": ({"name": "m 1"}, "cell name 'm 1'"),
    "bad_net": ({"nets": {"IREF": "I+"}}, "net 'I+' of port IREF"),
    "unknown_port": ({"nets": {"BULK": "B"}}, "BULK is not a port"),
    "shared_net": ({"nets": {"IOUT": "IREF"}}, "two ports share one net"),
    "inner_net_as_port": ({"nets": {"VCASC": "X1"}}, "inner net name X1"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_fails_and_writes_nothing(tmp_path, device_dir, case):
    options, named = BAD_INPUTS[case]
    arguments = {"name": "m", **GOOD, **options}
    out = tmp_path / "out"
    with pytest.raises(mirror.MirrorError, match=re.escape(named)):
        mirror.build(out_dir=out, device_dir=device_dir, **arguments)
    assert not out.exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, device_dir):
    out = tmp_path / "out"
    with pytest.raises(kitmod.KitError, match="nokit"):
        mirror.build("m", out_dir=out, device_dir=device_dir, kit_name="nokit", **GOOD)
    assert not out.exists()


# layout check on planted faults

def patched(built, tmp_path, name, change):
    """A copy of one built cell's GDS with change applied to its top cell; returns the GDS folder."""
    out, _, _ = built
    library = gdstk.read_gds(str(out / "gds" / f"{name}.gds"))
    top = [c for c in library.cells if c.name == name][0]
    change(top)
    folder = tmp_path / "gds"
    folder.mkdir()
    library.write_gds(str(folder / f"{name}.gds"))
    return folder


def move_unit(index, dx):
    """Moves the index-th unit of the mirror row (0 is the left dummy) by dx."""
    def change(top):
        reference = top.references[index]
        reference.origin = (reference.origin[0] + dx, reference.origin[1])
    return change


def run_check(table, folder, name):
    lines = []
    failed = check.run(table, folder, {name}, out=lines.append)
    return failed, lines


# m1to1's mirror row is dummy, ref, out, out, ref, dummy of one finger each
@pytest.mark.parametrize("index,role", [(2, "out"), (1, "ref")])
def test_centroid_just_past_the_grid_step_fails(built, tmp_path, index, role):
    _, _, table = built
    folder = patched(built, tmp_path, "m1to1", move_unit(index, 0.015))
    failed, lines = run_check(table, folder, "m1to1")
    assert failed == 1
    assert any(line.startswith("FAIL m1to1: centroid: row mirror") for line in lines)


@pytest.mark.parametrize("index", [2, 1])
def test_centroid_at_the_grid_step_passes_the_centroid(built, tmp_path, index):
    _, _, table = built
    folder = patched(built, tmp_path, "m1to1", move_unit(index, 0.010))
    _, lines = run_check(table, folder, "m1to1")
    assert not any("centroid" in line for line in lines)
    # the moved fingers no longer stand where the table has them
    assert any(line.startswith("FAIL m1to1: table:") for line in lines)


def test_removed_dummy_fails(built, tmp_path):
    _, _, table = built

    def change(top):
        top.remove(top.references[0])

    failed, lines = run_check(table, patched(built, tmp_path, "m1to1", change), "m1to1")
    assert failed == 1
    assert any(line.startswith("FAIL m1to1: dummies: row mirror ends on the left") for line in lines)


def test_removed_guard_ring_fails(built, tmp_path, kit):
    _, _, table = built
    activ = kit.layer("Activ")

    def change(top):
        top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == activ])

    failed, lines = run_check(table, patched(built, tmp_path, "m4to1", change), "m4to1")
    assert failed == 1
    assert "FAIL m4to1: guard ring: no closed tap ring surrounds the gate fingers" in lines


def test_ring_on_another_net_fails(built, tmp_path):
    _, _, table = built

    def change(top):
        for label in top.labels:
            if label.text == "VDD":
                label.text = "VSS"

    _, lines = run_check(table, patched(built, tmp_path, "m4to1", change), "m4to1")
    assert any(line.startswith("FAIL m4to1: guard ring: the ring around the fingers is a n tap on VSS")
               for line in lines)


def test_table_finger_moved_fails(built, tmp_path):
    out, intents, _ = built
    text = mirror.table([intents["m2to3"]]).splitlines()
    fields = text[3].split(",")
    fields[-2] = f"{float(fields[-2]) + 0.01:.4f}"
    text[3] = ",".join(fields)
    table = tmp_path / "table.csv"
    table.write_text("\n".join(text) + "\n")
    failed, lines = run_check(table, out / "gds", "m2to3")
    assert failed == 1
    assert any(line.startswith("FAIL m2to3: table: 1 finger(s) of the GDS are not in the table") for line in lines)


# centroid rule on its own, unequal in both orders

@pytest.mark.parametrize("ref_x,out_x", [(0.0, 0.0051), (0.0051, 0.0)])
def test_centroid_rule_just_past_fails(ref_x, out_x):
    fingers = [check.Finger(row, role, x, 1.0) for row in check.ROWS for role, x in (("ref", ref_x), ("out", out_x))]
    assert [f.split(":")[0] for f in check.centroid_failures(fingers)] == ["centroid", "centroid"]


@pytest.mark.parametrize("ref_x,out_x", [(0.0, 0.005), (0.005, 0.0)])
def test_centroid_rule_at_the_step_passes(ref_x, out_x):
    fingers = [check.Finger(row, role, x, 1.0) for row in check.ROWS for role, x in (("ref", ref_x), ("out", out_x))]
    assert check.centroid_failures(fingers) == []


# missing and garbled inputs

def test_missing_table_fails(tmp_path):
    with pytest.raises(check.CheckError, match="is missing"):
        check.run(tmp_path / "none.csv", tmp_path)
    assert check.main(["--table", str(tmp_path / "none.csv"), "--gds", str(tmp_path)]) == 2


def test_garbled_table_line_fails(built, tmp_path):
    _, _, table = built
    lines = table.read_text().splitlines()
    lines[4] = lines[4].rsplit(",", 1)[0] + ",1.2x"
    garbled = tmp_path / "table.csv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(check.CheckError, match="line 5"):
        check.read_table(garbled)


def test_short_table_line_fails(built, tmp_path):
    _, _, table = built
    lines = table.read_text().splitlines()
    lines[3] = ",".join(lines[3].split(",")[:-1])
    short = tmp_path / "table.csv"
    short.write_text("\n".join(lines) + "\n")
    with pytest.raises(check.CheckError, match="line 4: wrong number of fields"):
        check.read_table(short)


def test_table_without_a_column_fails(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("cell,device,rail,ratio,row,role,x_um\nm,nmos,VSS,1:1,mirror,ref,1.0\n")
    with pytest.raises(check.CheckError, match="lacks the columns y_um"):
        check.read_table(table)


def test_missing_gds_fails(built, tmp_path):
    _, _, table = built
    failed, lines = run_check(table, tmp_path, "m1to4")
    assert failed == 1 and lines[0].startswith("FAIL m1to4:") and "is missing" in lines[0]


def test_gds_without_fingers_fails(built, tmp_path, kit):
    _, _, table = built
    library = gdstk.Library()
    cell = library.new_cell("m1to4")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=kit.layer("Metal1")[0]))
    library.write_gds(str(tmp_path / "m1to4.gds"))
    failed, lines = run_check(table, tmp_path, "m1to4")
    assert failed == 1 and "holds no gate finger" in lines[0]


def test_unknown_cell_fails(built):
    out, _, table = built
    with pytest.raises(check.CheckError, match="not in the gate table"):
        check.run(table, out / "gds", {"nocell"})
