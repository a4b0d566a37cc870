"""Transmission gate generator: schematic, ports, rings and input checks."""

import re

import gdstk
import klayout.db as kdb
import pytest

from misolt import kit as kitmod
from misolt.layout import tgate


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    out = tmp_path_factory.mktemp("tgate")
    devices = tmp_path_factory.mktemp("tgate_devices")
    intent = tgate.build("tg", 4.0, 10.0, 0.45, 2, out_dir=out, device_dir=devices)
    return out, intent


def subckt_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


# schematic

def test_schematic_devices_sizes_and_ports(reference):
    out, _ = reference
    assert subckt_lines(out / "spice" / "tg.spice") == [
        ".subckt tg A B PH PHB VDD VSS",
        "XMN A PH B VSS sg13_hv_nmos w=4u l=0.45u ng=2",
        "XMP A PHB B VDD sg13_hv_pmos w=10u l=0.45u ng=2",
        ".ends tg",
    ]


def test_schematic_takes_own_nets(tmp_path, device_dir):
    nets = {"A": "IN", "B": "OUT", "PH": "P1", "PHB": "P1B"}
    tgate.build("tg", 0.3, 0.6, 1.0, 1, nets=nets, out_dir=tmp_path, device_dir=device_dir)
    assert subckt_lines(tmp_path / "spice" / "tg.spice") == [
        ".subckt tg IN OUT P1 P1B VDD VSS",
        "XMN IN P1 OUT VSS sg13_hv_nmos w=0.3u l=1u ng=1",
        "XMP IN P1B OUT VDD sg13_hv_pmos w=0.6u l=1u ng=1",
        ".ends tg",
    ]


# layout

def top_cell(path, name):
    return [c for c in gdstk.read_gds(str(path)).cells if c.name == name][0]


def test_ports_labelled_on_metal_in_top_cell(reference, kit):
    out, _ = reference
    top = top_cell(out / "gds" / "tg.gds", "tg")
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert labels == {
        "A": kit.layer("Metal2", "text"), "B": kit.layer("Metal2", "text"),
        "PH": kit.layer("Metal2", "text"), "PHB": kit.layer("Metal2", "text"),
        "VSS": kit.layer("Metal1", "text"), "VDD": kit.layer("Metal1", "text"),
    }


def test_devices_and_fingers_as_given(reference):
    out, intent = reference
    top = top_cell(out / "gds" / "tg.gds", "tg")
    assert sorted(r.cell.name for r in top.references) == ["nmosHV_l450_ng2_w4000", "pmosHV_l450_ng2_w10000"]
    assert intent["nmos_finger_width"] == 2.0 and intent["pmos_finger_width"] == 5.0


def merged(path, cell_name, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.layer(*layer)
    return kdb.Region(layout.cell(cell_name).begin_shapes_rec(index)).merged()


def test_rings_around_each_device(reference, kit):
    out, intent = reference
    gds = out / "gds" / "tg.gds"
    activ = [p for p in merged(gds, "tg", kit.layer("Activ")).each() if p.holes() == 1]
    assert len(activ) == 2
    rings = intent["rings"]
    assert rings["nmosHV"]["kind"] == "p" and rings["nmosHV"]["net"] == "VSS"
    assert rings["pmosHV"]["kind"] == "n" and rings["pmosHV"]["net"] == "VDD"

    # one NWell, around the PMOS's ring only
    well = list(merged(gds, "tg", kit.layer("NWell")).each())
    assert len(well) == 1
    assert well[0].to_dtype(0.001).bbox().left > rings["nmosHV"]["outer"][1][0]


# bad inputs

BAD_INPUTS = {
    "nmos_width_below_min": ({"nmos_width": 0.25}, "nmos_width 0.25 um over 1 fingers"),
    "pmos_width_below_min": ({"pmos_width": 0.2}, "pmos_width 0.2 um over 1 fingers"),
    "nmos_finger_below_min": ({"nmos_width": 0.5, "fingers": 2}, "nmos_width 0.5 um over 2 fingers"),
    "nmos_width_zero": ({"nmos_width": 0.0}, "nmos_width 0.0 "),
    "pmos_width_negative": ({"pmos_width": -3.0}, "pmos_width -3.0 "),
    "length_below_min": ({"length": 0.4}, "length 0.4 um is below"),
    "length_just_below_min": ({"length": 0.445}, "length 0.445 um is below"),
    "length_off_grid": ({"length": 0.4501}, "length 0.4501 um is off"),
    "fingers_zero": ({"fingers": 0}, "fingers 0 "),
    "fingers_negative": ({"fingers": -2}, "fingers -2 "),
    "fingers_not_integer": ({"fingers": 2.5}, "fingers 2.5 "),
    "fingers_float_whole": ({"fingers": 2.0}, "fingers 2.0 "),
    "fingers_bool": ({"fingers": True}, "fingers True "),
    "bad_cell_name": ({"name": "tg 1"}, "cell name 'tg 1'"),
    "bad_net": ({"nets": {"A": "A+"}}, "net 'A+' of port A"),
    "unknown_port": ({"nets": {"C": "C"}}, "C is not a port"),
    "shared_net": ({"nets": {"B": "A"}}, "two ports share one net"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_fails_and_writes_nothing(tmp_path, device_dir, case):
    options, named = BAD_INPUTS[case]
    arguments = {"name": "tg", "nmos_width": 1.0, "pmos_width": 1.0, "length": 0.45, "fingers": 1, **options}
    out = tmp_path / "out"
    with pytest.raises(tgate.TGateError, match=re.escape(named)):
        tgate.build(out_dir=out, device_dir=device_dir, **arguments)
    assert not out.exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, device_dir):
    out = tmp_path / "out"
    with pytest.raises(kitmod.KitError, match="nokit"):
        tgate.build("tg", 1.0, 1.0, 0.45, 1, out_dir=out, device_dir=device_dir, kit_name="nokit")
    assert not out.exists()


def test_minimums_come_from_the_kit(kit):
    assert tgate.min_length(kit) == 0.45
    assert tgate.min_finger_width("nmosHV", kit) == 0.3
    assert tgate.min_finger_width("pmosHV", kit) == 0.3


def test_sizes_at_the_minimum_build(tmp_path, device_dir):
    intent = tgate.build("tg", 0.3, 0.3, 0.45, 1, out_dir=tmp_path, device_dir=device_dir)
    assert intent["nmos_finger_width"] == 0.3
    assert (tmp_path / "gds" / "tg.gds").is_file()
