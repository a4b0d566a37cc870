"""Coupling read from an extracted netlist, and the figures of the shield study's AC run."""

import importlib.util
from pathlib import Path

import pytest

from misolt.measure.coupling import CouplingError, coupling_ff, spice_value

ROOT = Path(__file__).resolve().parent.parent

GOOD = """* study, extracted by Magic
.subckt study TOP BU VSS CLK
X0 TOP BU cap_cmim l=12u w=12u
X1 VSS VSS cap_cmim l=12u w=12u
Cw0 BU TOP 1.2e-15
{first}
Cw2 CLK VSS 3.25e-15
{second}
Cw4 TOP VSS 1.6064e-13
.ends study
"""


def netlist(first="Cw1 CLK TOP 1.5e-15", second="Cw3 TOP CLK 2.5f"):
    return GOOD.format(first=first, second=second)


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("shield_study", ROOT / "scripts" / "shield_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_good_netlist():
    totals = coupling_ff(netlist(), "study", "CLK")
    assert totals == pytest.approx({"TOP": 4.0, "BU": 0.0, "VSS": 3.25})


@pytest.mark.parametrize("first, second", [
    ("Cw1 CLK TOP 1.5e-15", "Cw3 TOP CLK 2.5f"),
    ("Cw1 TOP CLK 2.5f", "Cw3 CLK TOP 1.5e-15"),
    ("Cw1 TOP CLK 1.5e-15", "Cw3 CLK TOP 2.5f"),
    ("Cw1 CLK TOP 2.5f", "Cw3 TOP CLK 1.5e-15"),
])
def test_parallel_capacitors_sum_in_either_order(first, second):
    assert coupling_ff(netlist(first, second), "study", "CLK")["TOP"] == pytest.approx(4.0)


def test_inner_node_is_listed():
    totals = coupling_ff(netlist(second="Cw3 CLK a_12_n 2.5f"), "study", "CLK")
    assert totals["TOP"] == pytest.approx(1.5)
    assert totals["a_12_n"] == pytest.approx(2.5)


def test_continuation_line():
    text = netlist(second="Cw3 TOP CLK\n+ 2.5f")
    assert coupling_ff(text, "study", "CLK")["TOP"] == pytest.approx(4.0)


def test_missing_net_fails():
    with pytest.raises(CouplingError, match="net PHI1 is not a port of study"):
        coupling_ff(netlist(), "study", "PHI1")


def test_missing_cell_fails():
    with pytest.raises(CouplingError, match="no subcircuit shield_on_m3"):
        coupling_ff(netlist(), "shield_on_m3", "CLK")


def test_net_with_no_capacitor_fails():
    text = netlist(first="Cw1 BU VSS 1.5e-15", second="Cw3 TOP BU 2.5f").replace("Cw2 CLK VSS 3.25e-15\n", "")
    with pytest.raises(CouplingError, match="net CLK of study has no capacitor"):
        coupling_ff(text, "study", "CLK")


@pytest.mark.parametrize("line, message", [
    ("Cw3 TOP CLK 2.5x", "capacitor Cw3 has the value '2.5x'"),
    ("Cw3 TOP CLK", "line 8: capacitor line 'Cw3 TOP CLK' does not read"),
    ("Cw3 TOP CLK c=2.5f", "line 8: capacitor line 'Cw3 TOP CLK c=2.5f' does not read"),
    ("Cw3 TOP CLK -2.5f", "capacitor Cw3 has the value '-2.5f', which is not a capacitance"),
    ("Cw3 TOP CLK nan", "capacitor Cw3 has the value 'nan'"),
])
def test_garbled_capacitor_line_fails(line, message):
    with pytest.raises(CouplingError, match=message.replace("(", r"\(")):
        coupling_ff(netlist(second=line), "study", "CLK")


@pytest.mark.parametrize("text, farads", [
    ("2.5f", 2.5e-15), ("1.17579e-14", 1.17579e-14), ("3p", 3e-12), ("1MEG", 1e6), (".5", 0.5), ("2", 2.0),
])
def test_spice_value(text, farads):
    assert spice_value(text) == pytest.approx(farads)


def test_ac_figures(study):
    figures = study.ac_figures("Circuit: shield\nshield_on_m3_top_ff = 0\nshield_off_m3_top_ff = 0.64117\n")
    assert figures == {"shield_on_m3_top_ff": 0.0, "shield_off_m3_top_ff": 0.64117}


def test_ac_figures_garbled_fails(study):
    with pytest.raises(study.StudyError, match="garbled figure line 'shield_off_m3_top_ff = 0.6x'"):
        study.ac_figures("shield_off_m3_top_ff = 0.6x\n")


def test_ac_figures_twice_fails(study):
    with pytest.raises(study.StudyError, match="shield_off_m3_top_ff is printed twice"):
        study.ac_figures("shield_off_m3_top_ff = 0.64\nshield_off_m3_top_ff = 0.65\n")
