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
    size = ota_folded.OTAS[name]
    circuit = ota_folded.schematic(name)
    assert width_of(circuit, "M1") == (size.pair_width_um, 1.0)
    assert width_of(circuit, "M2") == (size.pair_width_um, 1.0)
    # tail at twice the side current, stage 2 at its own
    tail = ota_folded.ROLES["tail"]
    assert width_of(circuit, "M0")[0] == pytest.approx(tail.length_um * 2 * size.side_ua / tail.density_ua_per_sq, abs=1e-4)
    drive = ota_folded.ROLES["drive"]
    assert width_of(circuit, "M11")[0] == pytest.approx(drive.length_um * size.stage2_ua / drive.density_ua_per_sq, abs=1e-4)
    sink = ota_folded.ROLES["sink"]
    assert width_of(circuit, "M12")[0] == pytest.approx(sink.length_um * size.stage2_ua / sink.density_ua_per_sq, abs=1e-4)
    # the loads at the OTA's own length, split k and 1 - k on the output side
    load = ota_folded.ROLES["load"]
    full = size.load_length_um * size.side_ua / load.density_ua_per_sq
    assert width_of(circuit, "M3") == (pytest.approx(full, abs=1e-4), size.load_length_um)
    assert width_of(circuit, "M4")[0] == pytest.approx(size.mirror_fraction * full, abs=1e-4)
    assert width_of(circuit, "M5")[0] == pytest.approx((1 - size.mirror_fraction) * full, abs=1e-4)
    assert not [i for i in circuit.instances if i.model == "cap_cmim"]


def test_v1_by_hand():
    # 27 uA a side: tail 54 uA at 2 uA/sq and L = 8 um is 216 um in 22 fingers
    # stage 2 12.5 uA at 0.3 uA/sq and L = 1 um is 41.6667 um
    # loads 27 uA at 0.3 uA/sq and L = 1 um are 90 um, 55.8 um of it mirroring
    circuit = ota_folded.schematic("ota_v1")
    assert width_of(circuit, "M0") == (216.0, 8.0)
    assert next(i for i in circuit.instances if i.name == "M0").params["ng"] == "22"
    assert width_of(circuit, "M11") == (41.6667, 1.0)
    assert width_of(circuit, "M3") == (90.0, 1.0)
    assert width_of(circuit, "M4") == (55.8, 1.0)
    assert width_of(circuit, "M5") == (34.2, 1.0)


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
