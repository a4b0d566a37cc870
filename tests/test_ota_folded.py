"""OTA generator: port order, kit devices only, sizes from the parameter table, and refused parameters."""

import dataclasses
import math

import pytest

from misolt.blocks import ota_folded
from misolt.blocks.ota_folded import OtaError
from misolt.circuit import KIT_DEVICES

ALL_CELLS = ota_folded.cells()


def circuit_of(name):
    return ota_folded.bias_schematic() if name == ota_folded.BIAS_CELL else ota_folded.schematic(name)


def test_port_order():
    assert ota_folded.schematic("ota_v1").ports == ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBP", "VBNC"]
    assert ota_folded.bias_schematic().ports == ["VDD", "VSS", "IBIAS", "VBP", "VBNC"]
    assert ota_folded.schematic("ota_v3").spice().splitlines()[1] == ".subckt ota_v3 VDD VSS INP INN OUT VBN VBP VBNC"


def test_filter_sizes_and_two_more():
    assert set(ota_folded.FILTER_OTAS.values()) == {"ota_v1", "ota_i2", "ota_v3", "ota_i4", "ota_v5"}
    assert len(ota_folded.OTAS) >= 7


@pytest.mark.parametrize("name", ALL_CELLS)
def test_every_device_is_a_kit_device_without_m(name):
    circuit = circuit_of(name)
    assert circuit.instances
    for instance in circuit.instances:
        assert instance.model in KIT_DEVICES
        assert "m" not in instance.params
        if instance.model != "cap_cmim":
            bulk = instance.nets[3]
            assert bulk == ("VSS" if instance.model == "sg13_hv_nmos" else "VDD")


@pytest.mark.parametrize("name", ALL_CELLS)
def test_spice_has_no_multiplier(name):
    assert " m=" not in circuit_of(name).spice()


def width_of(circuit, instance):
    line = next(i for i in circuit.instances if i.name == instance)
    return float(line.params["w"].rstrip("u")), float(line.params["l"].rstrip("u"))


@pytest.mark.parametrize("name", list(ota_folded.OTAS))
def test_sizes_follow_the_table(name):
    # drawn widths are whole fingers on the 5 nm grid, so they lie within a few
    # grid steps a finger of the table's; M4 and M5 within the drawn k's tolerance
    size = ota_folded.OTAS[name]
    circuit = ota_folded.schematic(name)
    assert width_of(circuit, "M1") == (pytest.approx(size.pair_width_um, rel=1e-3), 1.0)
    assert width_of(circuit, "M2") == width_of(circuit, "M1")
    tail = ota_folded.ROLES["tail"]
    assert width_of(circuit, "M0")[0] == pytest.approx(tail.length_um * 2 * size.side_ua / tail.density_ua_per_sq, rel=1e-3)
    drive = ota_folded.ROLES["drive"]
    assert width_of(circuit, "M11")[0] == pytest.approx(drive.length_um * size.stage2_ua / drive.density_ua_per_sq, rel=1e-3)
    sink = ota_folded.ROLES["sink"]
    assert width_of(circuit, "M12")[0] == pytest.approx(sink.length_um * size.stage2_ua / sink.density_ua_per_sq, rel=1e-3)
    load = ota_folded.ROLES["load"]
    full = size.load_length_um * size.side_ua / load.density_ua_per_sq
    k = ota_folded.drawn_k(name)
    assert width_of(circuit, "M3") == (pytest.approx(full, rel=1e-3), size.load_length_um)
    assert width_of(circuit, "M4")[0] == pytest.approx(k * full, rel=1e-3)
    assert width_of(circuit, "M5")[0] == pytest.approx((1 - k) * full, rel=1e-3)
    assert not [i for i in circuit.instances if i.model == "cap_cmim"]


@pytest.mark.parametrize("name", [n for n in ota_folded.OTAS if n != "ota_min"])
def test_drawn_k_within_its_tolerance(name):
    k = ota_folded.OTAS[name].mirror_fraction
    assert abs(ota_folded.drawn_k(name) / k - 1) <= ota_folded.MIRROR_TOLERANCE


@pytest.mark.parametrize("name", list(ota_folded.OTAS))
def test_drawn_devices_are_whole_fingers_on_the_grid(name):
    drawn = ota_folded.drawn_devices(name, ota_folded.OTAS[name])
    circuit = ota_folded.schematic(name)
    for instance, device in drawn.items():
        assert abs(device.finger_um / 0.005 - round(device.finger_um / 0.005)) < 1e-6
        line = next(i for i in circuit.instances if i.name == instance)
        assert float(line.params["w"].rstrip("u")) == pytest.approx(device.fingers * device.finger_um, abs=1e-4)
        assert int(line.params["ng"]) == device.fingers
    assert drawn["M4"].fingers + drawn["M5"].fingers == drawn["M3"].fingers
    assert {drawn[i].finger_um for i in ("M3", "M4", "M5")} == {drawn["M3"].finger_um}
    assert all(drawn[i].fingers % 2 == 0 for i in ("M3", "M4", "M5", "M1C", "M2C"))
    rows, fingers = ota_folded.pair_rows(ota_folded.OTAS[name].pair_width_um)
    assert drawn["M1"].fingers == fingers and fingers % (2 * rows) == 0


def test_v1_by_hand():
    # 50.6 uA a side: tail 101.2 uA at 2 uA/sq and L = 8 um is 404.8 um, drawn as
    # 41 fingers of 9.875 um; stage 2 15.09 uA at 0.3 uA/sq and L = 1 um is
    # 50.3 um in 6 fingers of 8.385 um; loads 50.6 uA at 0.3 uA/sq and L = 1.2 um
    # are 202.4 um, drawn as 42 units of 4.82 um with 26 mirroring (k = 0.619)
    circuit = ota_folded.schematic("ota_v1")
    assert width_of(circuit, "M0") == (404.875, 8.0)
    assert next(i for i in circuit.instances if i.name == "M0").params["ng"] == "41"
    assert width_of(circuit, "M11") == (50.31, 1.0)
    assert width_of(circuit, "M3") == (202.44, 1.2)
    assert width_of(circuit, "M4") == (125.32, 1.2)
    assert width_of(circuit, "M5") == (77.12, 1.2)
    # the pair: 1930 um in 9 rows of 22 fingers a side, 9.745 um each
    assert width_of(circuit, "M1") == (1929.51, 1.0)


def test_the_loads_of_i2_take_its_own_length():
    circuit = ota_folded.schematic("ota_i2")
    assert width_of(circuit, "M3")[1] == ota_folded.OTAS["ota_i2"].load_length_um != ota_folded.ROLES["load"].length_um
    assert width_of(circuit, "M11")[1] == ota_folded.ROLES["drive"].length_um


def test_bias_cell_mirrors_ibias():
    circuit = ota_folded.bias_schematic()
    assert width_of(circuit, "MB0") == width_of(circuit, "MB1")
    assert width_of(circuit, "MB2") == width_of(circuit, "MB3")
    diode = next(i for i in circuit.instances if i.name == "MB0")
    assert diode.nets[:2] == ("IBIAS", "IBIAS")
    # IBIAS into MB0 at the sink's density and length: 10 uA at 2 uA/sq and L = 8 um is 40 um
    assert width_of(circuit, "MB0") == (40.0, 8.0)


LIMITS = ota_folded.LIMITS


@pytest.mark.parametrize("key", list(LIMITS))
@pytest.mark.parametrize("side", [0, 1])
def test_just_past_each_limit_is_refused(key, side):
    low, high = LIMITS[key]
    step = 1e-6 * max(1.0, abs(high))
    value = low - step if side == 0 else high + step
    size = dataclasses.replace(ota_folded.OTAS["ota_v1"], **{key: value})
    with pytest.raises(OtaError, match=key):
        ota_folded.schematic("ota_x", size)


@pytest.mark.parametrize("key", list(LIMITS))
def test_each_limit_itself_is_taken(key):
    for value in LIMITS[key]:
        size = dataclasses.replace(ota_folded.OTAS["ota_v1"], **{key: value})
        ota_folded.schematic("ota_x", size)


@pytest.mark.parametrize("key, value", [
    ("side_ua", math.nan), ("pair_width_um", "wide"), ("stage2_ua", None), ("mirror_fraction", True),
    ("load_length_um", math.inf),
])
def test_garbled_parameter_is_refused(key, value):
    size = dataclasses.replace(ota_folded.OTAS["ota_v1"], **{key: value})
    with pytest.raises(OtaError, match=key):
        ota_folded.schematic("ota_x", size)


def test_unknown_cell_is_refused():
    with pytest.raises(OtaError, match="ota_none"):
        ota_folded.schematic("ota_none")


def test_write_every_cell(tmp_path):
    written = ota_folded.write(tmp_path)
    assert written == ALL_CELLS
    for name in written:
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith(f"* {name}: written by")
