"""Guard ring primitive: closed rings, enclosure by the rules, schematic and input checks."""

import re

import gdstk
import klayout.db as kdb
import pytest

from misolt import kit as kitmod
from misolt.layout import guardring


def region(path, cell_name, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.layer(*layer)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def box_um(dbox):
    return ((round(dbox.left, 4), round(dbox.bottom, 4)), (round(dbox.right, 4), round(dbox.top, 4)))


def grown(box, amount):
    (x0, y0), (x1, y1) = box
    return ((round(x0 - amount, 4), round(y0 - amount, 4)), (round(x1 + amount, 4), round(y1 + amount, 4)))


def single_hole(reg):
    """The one polygon of a merged region and its one hole, in um."""
    polygons = list(reg.each())
    assert len(polygons) == 1
    polygon = polygons[0].to_dtype(0.001)
    assert polygon.holes() == 1
    hole = kdb.DPolygon(list(polygon.each_point_hole(0))).bbox()
    return box_um(polygon.bbox()), box_um(hole)


# closed rings

@pytest.mark.parametrize("kind, size, width", [("p", (2.0, 2.0), None), ("p", (30.0, 4.0), 0.5),
                                               ("n", (3.0, 3.0), None), ("n", (20.0, 20.0), 2.0)])
def test_ring_is_closed_and_encloses_box_by_rule(tmp_path, kit, kind, size, width):
    intent = guardring.build("ring", *size, kind, width=width, out_dir=tmp_path)
    gds = tmp_path / "gds" / "ring.gds"
    box = ((0.0, 0.0), size)
    space = guardring.clearance(kind, kit)
    drawn_width = width or guardring.min_width(kind, kit)

    for layer in ("Activ", "Metal1"):
        outer, hole = single_hole(region(gds, "ring", kit.layer(layer)))
        assert hole == grown(box, space), layer
        assert outer == grown(box, space + drawn_width), layer
    assert space >= max(kit.rule("Act_b"), kit.rule("TGO_b"), kit.rule("M1_b"))

    if kind == "p":
        outer, hole = single_hole(region(gds, "ring", kit.layer("pSD")))
        assert hole == grown(box, space - kit.rule("pSD_c"))
        assert space - kit.rule("pSD_c") >= kit.rule("pSD_d") - 1e-9
        assert outer == grown(box, space + drawn_width + kit.rule("pSD_c"))
        assert region(gds, "ring", kit.layer("NWell")).is_empty()
    else:
        well = list(region(gds, "ring", kit.layer("NWell")).each())
        assert len(well) == 1 and well[0].holes() == 0
        assert box_um(well[0].to_dtype(0.001).bbox()) == grown(box, space + drawn_width + kit.rule("NW_e"))
        assert region(gds, "ring", kit.layer("pSD")).is_empty()

    contacts = region(gds, "ring", kit.layer("Cont"))
    activ = region(gds, "ring", kit.layer("Activ"))
    assert contacts.count() >= 4
    assert (contacts - activ).is_empty()
    assert intent["hole"] == grown(box, space)


def test_port_label_on_metal1_text_in_top_cell(tmp_path, kit):
    guardring.build("ring", 2.0, 2.0, "n", net="VDDA", out_dir=tmp_path)
    top = [c for c in gdstk.read_gds(str(tmp_path / "gds" / "ring.gds")).cells if c.name == "ring"][0]
    labels = [(label.text, (label.layer, label.texttype)) for label in top.labels]
    assert labels == [("VDDA", kit.layer("Metal1", "text"))]


# schematic

def test_bare_ring_schematic_holds_only_the_port(tmp_path):
    guardring.build("ring", 2.0, 2.0, "p", out_dir=tmp_path)
    lines = [line for line in (tmp_path / "spice" / "ring.spice").read_text().splitlines()
             if not line.startswith("*")]
    assert lines == [".subckt ring VSS", ".ends ring"]


@pytest.mark.parametrize("kind, model, net", [("p", "sg13_hv_nmos", "VSS"), ("n", "sg13_hv_pmos", "VDD")])
def test_probe_schematic_and_layout(tmp_path, device_dir, kit, kind, model, net):
    intent = guardring.build("ring", 3.0, 3.0, kind, out_dir=tmp_path, probe=True, device_dir=device_dir)
    lines = [line for line in (tmp_path / "spice" / "ring.spice").read_text().splitlines()
             if not line.startswith("*")]
    assert lines == [f".subckt ring {net} PROBE",
                     f"XMPROBE {net} PROBE {net} {net} {model} w=0.3u l=0.45u ng=1",
                     ".ends ring"]
    assert intent["probe"].startswith({"p": "nmosHV", "n": "pmosHV"}[kind])
    top = [c for c in gdstk.read_gds(str(tmp_path / "gds" / "ring.gds")).cells if c.name == "ring"][0]
    assert sorted(label.text for label in top.labels) == sorted([net, "PROBE"])


def test_box_too_small_for_probe_fails(tmp_path, device_dir):
    out = tmp_path / "out"
    with pytest.raises(guardring.GuardRingError, match="cannot hold the probe"):
        guardring.build("ring", 1.0, 1.0, "p", out_dir=out, probe=True, device_dir=device_dir)
    assert not out.exists() or not any(p for p in out.iterdir() if p.name != "devices")


# bad inputs

BAD_BUILDS = {
    "zero_width": ({"inner_width": 0.0}, guardring.GuardRingError, "inner width 0.0"),
    "negative_height": ({"inner_height": -2.0}, guardring.GuardRingError, "inner height -2.0"),
    "height_not_number": ({"inner_height": "2"}, guardring.GuardRingError, "inner height '2'"),
    "unknown_kind": ({"kind": "x"}, guardring.GuardRingError, "kind 'x'"),
    "bad_net": ({"net": "VSS!"}, guardring.GuardRingError, "net 'VSS!'"),
    "empty_net": ({"net": ""}, guardring.GuardRingError, "net ''"),
    "width_below_p_rule": ({"width": 0.25}, guardring.GuardRingError, "width 0.25 um is below"),
    "width_below_n_rule": ({"kind": "n", "width": 0.5}, guardring.GuardRingError, "width 0.5 um is below"),
    "width_negative": ({"width": -1.0}, guardring.GuardRingError, "width -1.0"),
    "width_off_grid": ({"width": 1.0012}, guardring.GuardRingError, "width 1.0012 um is off"),
    "bad_cell_name": ({"name": "ring-1"}, guardring.GuardRingError, "cell name 'ring-1'"),
    "kit_nokit": ({"kit_name": "nokit"}, kitmod.KitError, "nokit"),
}


@pytest.mark.parametrize("case", BAD_BUILDS)
def test_bad_input_fails_and_writes_nothing(tmp_path, case):
    options, error, named = BAD_BUILDS[case]
    arguments = {"name": "ring", "inner_width": 2.0, "inner_height": 2.0, "kind": "p", **options}
    out = tmp_path / "out"
    with pytest.raises(error, match=re.escape(named)):
        guardring.build(out_dir=out, **arguments)
    assert not out.exists()


def test_width_at_the_rule_passes(tmp_path, kit):
    # a p ring's narrowest is a contact with its Activ enclosure, an n ring's NBL.a
    assert guardring.min_width("p", kit) == pytest.approx(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
    assert guardring.min_width("n", kit) == pytest.approx(kit.rule("NBL_a"))
    guardring.build("ring", 2.0, 2.0, "p", width=guardring.min_width("p", kit), out_dir=tmp_path)
    assert (tmp_path / "gds" / "ring.gds").is_file()


@pytest.mark.parametrize("inner, named", [
    (((0.0, 0.0), (-1.0, 2.0)), "not positive"),
    (((0.0, 0.0), (2.0, 0.0)), "not positive"),
    (((0.0, 0.0), (2.0, 2.0001)), "off the"),
    ((0.0, 2.0), "is not ((x0, y0), (x1, y1))"),
])
def test_draw_refuses_bad_box(kit, inner, named):
    cell = gdstk.Cell("ring")
    with pytest.raises(guardring.GuardRingError, match=re.escape(named)):
        guardring.draw(cell, inner, "p", "VSS", kit)
    assert not cell.polygons
