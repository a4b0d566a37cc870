"""Netlist objects and the SPICE writer."""

import re

import pytest

from misolt import kit as kitmod
from misolt.circuit import KIT_DEVICES, CircuitError, Subcircuit
from misolt.layout import caparray
from misolt.layout.caparray import Capacitor as C


def test_cmim_line_has_top_plate_first_and_um():
    assert KIT_DEVICES["cap_cmim"] == ("PLUS", "MINUS")
    circuit = Subcircuit("arr", ["TOP", "BOT"])
    circuit.add_cmim("C1", "TOP", "BOT", 1.515, 12.0)
    assert circuit.instances[0].line() == "XC1 TOP BOT cap_cmim w=1.515u l=12u"


def test_caparray_schematic_has_top_plate_first():
    capacitors = [C("CU", 1, "TOP", "BU"), C("C1", 2.1299, "TOP", "B1")]
    pieces = caparray.plan(capacitors, 12.0, 12.0, kitmod.load())
    text = caparray.schematic("arr", capacitors, pieces).spice()
    lines = [line.split() for line in text.splitlines() if "cap_cmim" in line]
    assert [words[1:3] for words in lines] == [["TOP", "BU"]] + [["TOP", "B1"]] * 3
    assert lines[-1][4:] == ["w=1.515u", "l=12u"]


def test_m_on_own_subcircuit_is_refused():
    circuit = Subcircuit("arr", ["A", "B"])
    with pytest.raises(CircuitError, match="m= on subcircuit unit_cell"):
        circuit.add("U1", "unit_cell", ("A", "B"), m=2)
    assert circuit.instances == []


def test_duplicate_instance_is_refused():
    circuit = Subcircuit("arr", ["A", "B"])
    circuit.add_cmim("C1", "A", "B", 12.0, 12.0)
    with pytest.raises(CircuitError, match="instance C1 is defined twice"):
        circuit.add_cmim("C1", "A", "B", 12.0, 12.0)
    assert len(circuit.instances) == 1


@pytest.mark.parametrize("kind, name, make", [
    ("instance", "1C", lambda name: Subcircuit("arr", ["A", "B"]).add_cmim(name, "A", "B", 12.0, 12.0)),
    ("net", "A-B", lambda name: Subcircuit("arr", ["A", "B"]).add_cmim("C1", name, "B", 12.0, 12.0)),
    ("subcircuit", "my arr", lambda name: Subcircuit(name, ["A", "B"])),
    ("port", "A.1", lambda name: Subcircuit("arr", [name, "B"])),
])
def test_bad_spice_name_is_refused(kind, name, make):
    with pytest.raises(CircuitError, match=re.escape(f"{kind} name '{name}' is not a plain SPICE name")):
        make(name)
