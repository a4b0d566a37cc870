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
    assert ota_folded.schematic("ota_v1").ports == ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBP", "VBPC", "VBNC"]
    assert ota_folded.bias_schematic().ports == ["VDD", "VSS", "IBIAS", "VBP", "VBPC", "VBNC"]
    assert ota_folded.schematic("ota_v3").spice().splitlines()[1] == ".subckt ota_v3 VDD VSS INP INN OUT VBN VBP VBPC VBNC"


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
    fold = ota_folded.ROLES["fold"]
    assert width_of(circuit, "M4")[0] == pytest.approx(fold.length_um * 1.5 * size.side_ua / fold.density_ua_per_sq, abs=1e-4)
    caps = [i for i in circuit.instances if i.model == "cap_cmim"]
    assert len(caps) == size.cc_units
    assert all(i.nets == ("CCN", "OUT") for i in caps)


def test_v1_by_hand():
    # 30 uA a side: tail 60 uA at 2 uA/sq and L = 2 um is 60 um; 112 uA at 0.3 uA/sq and L = 0.5 um is 186.67 um
    circuit = ota_folded.schematic("ota_v1")
    assert width_of(circuit, "M0") == (60.0, 2.0)
    assert width_of(circuit, "M11") == (186.6667, 0.5)
    assert next(i for i in circuit.instances if i.name == "M0").params["ng"] == "6"


def test_bias_cell_mirrors_ibias():
    circuit = ota_folded.bias_schematic()
    assert width_of(circuit, "MB0") == width_of(circuit, "MB1") == width_of(circuit, "MB3")
    diode = next(i for i in circuit.instances if i.name == "MB0")
    assert diode.nets[:2] == ("IBIAS", "IBIAS")


LIMITS = ota_folded.LIMITS


@pytest.mark.parametrize("key", list(LIMITS))
@pytest.mark.parametrize("side", [0, 1])
def test_just_past_each_limit_is_refused(key, side):
    low, high = LIMITS[key]
    step = 1 if key == "cc_units" else 1e-6 * max(1.0, abs(high))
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
    ("side_ua", math.nan), ("pair_width_um", "wide"), ("stage2_ua", None), ("cc_units", 2.5), ("cc_units", True),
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
