"""Device operating points from show, mapped to the schematic through the netlist, and bad input."""

import pytest

from misolt.measure import operating
from misolt.measure.operating import OperatingError

SCHEMATIC = """* cell
.subckt cell VDD VSS IN OUT
XMA OUT IN VSS VSS sg13_hv_nmos w=30u l=1u ng=3
XMB OUT OUT VDD VDD sg13_hv_pmos w=12u l=1u ng=2
.ends cell
"""

# MA in three fingers, one drawn the other way round, on extracted pieces, and a dummy
EXTRACTED = """* cell, extracted
.subckt cell VDD VSS IN OUT
X0 OUT__label1xt0 IN__label2xt0 VSS__label0xt3 VSS sg13_hv_nmos ad=1p pd=1u
+ w=10u l=1u
X1 VSS__label0xt1 IN__label2xt2 OUT__label1xt2 VSS sg13_hv_nmos w=10u l=1u
X2 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u
X3 VSS__label0xt4 VSS VSS__label0xt5 VSS sg13_hv_nmos w=10u l=1u
X4 OUT OUT__label1xt3 VDD VDD sg13_hv_pmos w=12u l=1u
R0 OUT OUT__label1xt0 1.5
R1 OUT OUT__label1xt2 1.5
R2 OUT OUT__label1xt3 1.5
R3 IN IN__label2xt0 2.5
R4 IN IN__label2xt2 2.5
R5 VSS VSS__label0xt1 0.5
R6 VSS VSS__label0xt3 0.5
R7 VSS VSS__label0xt4 0.5
R8 VSS VSS__label0xt5 0.5
.ends cell
"""

EXPECTED = {"MA": ("sg13_hv_nmos", "OUT", "IN", "VSS", 30.0), "MB": ("sg13_hv_pmos", "OUT", "OUT", "VDD", 12.0)}
RAILS = ("VDD", "VSS")


def block(points, model="nsg13_hv_nmo"):
    """One show block of the given {name: {quantity: value}}, as ngspice prints it."""
    names = list(points)
    lines = [" PSP103VA: A simulator independent device loaded with OSDI",
             "     device " + " ".join(f"n.x1.{name}.{model}" for name in names),
             "      model " + " ".join(f"x1.{name}:sg13g2_hv_nmo" for name in names)]
    for quantity in operating.QUANTITIES:
        lines.append(f"{quantity:>11} " + " ".join(f"{points[name][quantity]:.6g}" for name in names))
    return "\n".join(lines) + "\n\n"


def point(gm, **changes):
    values = {"gm": gm, "gds": 1e-6, "ids": 1e-5, "vds": 0.6, "vdss": 0.1, "cgg": 1e-14, "cjd": 2e-15, "cjs": 3e-15}
    values.update(changes)
    return values


# show output

def test_blocks_are_read_by_device():
    text = block({"xma": point(1e-4), "xmb": point(2e-4)}) + block({"x7": point(3e-4)})
    shown = operating.read_show(text)
    assert shown[("x1", "xmb")]["gm"] == 2e-4
    assert shown[("x1", "x7")]["cjs"] == 3e-15


def test_row_short_of_a_value_fails():
    text = block({"xma": point(1e-4), "xmb": point(2e-4)}).replace("0.0001 0.0002", "0.0001")
    with pytest.raises(OperatingError, match="1 values for 2 devices"):
        operating.read_show(text)


def test_garbled_value_fails():
    text = block({"xma": point(1e-4)}).replace("0.0001", "1e-4x")
    with pytest.raises(OperatingError, match="not a number"):
        operating.read_show(text)


def test_missing_quantity_fails():
    text = "\n".join(line for line in block({"xma": point(1e-4)}).splitlines() if not line.strip().startswith("cgg"))
    with pytest.raises(OperatingError, match="no cgg row"):
        operating.read_show(text)


def test_cut_short_name_fails():
    text = block({"xma": point(1e-4)}).replace("n.x1.xma.nsg13_hv_nmo", "n.x1.xmaaaaaaaaaaaaa")
    with pytest.raises(OperatingError, match="cut short"):
        operating.read_show(text)


def test_no_block_fails():
    with pytest.raises(OperatingError, match="no show block"):
        operating.read_show("gm1_s = 1e-4\n")


# netlist and mapping

def test_schematic_devices_map_one_to_one():
    groups = operating.assign(operating.cell_devices(SCHEMATIC, "cell"), EXPECTED, RAILS)
    assert groups == {"MA": [("xma", False)], "MB": [("xmb", False)]}


def test_extracted_fingers_pieces_and_a_reversed_finger():
    devices = operating.cell_devices(EXTRACTED, "cell")
    assert devices[0] == ("x0", "sg13_hv_nmos", "OUT", "IN", "VSS", "VSS", 10.0)
    groups = operating.assign(devices, EXPECTED, RAILS)
    assert groups == {"MA": [("x0", False), ("x1", True), ("x2", False)], "MB": [("x4", False)]}


@pytest.mark.parametrize("width, passes", [(30.0 * 1.009, True), (30.0 * 1.011, False),
                                           (30.0 * 0.991, True), (30.0 * 0.989, False)])
def test_width_within_one_percent(width, passes):
    expected = dict(EXPECTED, MA=("sg13_hv_nmos", "OUT", "IN", "VSS", width))
    devices = operating.cell_devices(SCHEMATIC, "cell")
    if passes:
        operating.assign(devices, expected, RAILS)
    else:
        with pytest.raises(OperatingError, match="add up to 30 um"):
            operating.assign(devices, expected, RAILS)


def test_device_of_no_schematic_device_fails():
    text = SCHEMATIC.replace("XMB OUT OUT VDD", "XMB OUT IN VDD")
    with pytest.raises(OperatingError, match="matches none"):
        operating.assign(operating.cell_devices(text, "cell"), EXPECTED, RAILS)


def test_schematic_device_missing_from_the_netlist_fails():
    text = SCHEMATIC.replace("XMB OUT OUT VDD VDD sg13_hv_pmos w=12u l=1u ng=2\n", "")
    with pytest.raises(OperatingError, match="no device of MB"):
        operating.assign(operating.cell_devices(text, "cell"), EXPECTED, RAILS)


def test_missing_cell_and_missing_width_fail():
    with pytest.raises(OperatingError, match="no subcircuit other"):
        operating.cell_devices(SCHEMATIC, "other")
    with pytest.raises(OperatingError, match="no width"):
        operating.cell_devices(SCHEMATIC.replace("w=30u ", ""), "cell")
    with pytest.raises(OperatingError, match="not a number"):
        operating.cell_devices(SCHEMATIC.replace("w=30u", "w=3x0u"), "cell")


def test_points_exchange_junctions_of_a_reversed_finger(tmp_path):
    (tmp_path / operating.NETLIST).write_text(EXTRACTED)
    text = block({f"x{k}": point(1e-4 * (k + 1)) for k in (0, 1, 2, 4)})
    points = operating.operating_points(text, tmp_path, "cell", "X1", EXPECTED, RAILS)
    assert [p["gm"] for p in points["MA"]] == [1e-4, 2e-4, 3e-4]
    assert points["MA"][0]["cjd"] == 2e-15
    assert points["MA"][1]["cjd"] == 3e-15


def test_device_missing_from_show_fails(tmp_path):
    (tmp_path / operating.NETLIST).write_text(EXTRACTED)
    text = block({f"x{k}": point(1e-4) for k in (0, 1, 4)})
    with pytest.raises(OperatingError, match=r"X1\.x2 \(MA\)"):
        operating.operating_points(text, tmp_path, "cell", "X1", EXPECTED, RAILS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OperatingError, match="missing"):
        operating.operating_points(block({"xma": point(1e-4)}), tmp_path, "cell", "X1", EXPECTED, RAILS)


# second simulation: three fingers read through show against one device of three fingers

def test_fingers_add_up_to_the_whole_device_in_ngspice(tmp_path):
    from misolt.measure import ngspice

    deck = "\n".join([
        "* three fingers against one device of three fingers",
        *ngspice.kit_header("tt", 3.3, 27),
        EXTRACTED.split("\n", 1)[1],
        "VDD VDD 0 3.3",
        "VIN IN 0 0.9",
        "VOUT OUT 0 1.5",
        "X1 VDD 0 IN OUT cell",
        "XW OUTW IN 0 0 sg13_hv_nmos w=30u l=1u ng=3",
        "VOUTW OUTW 0 1.5",
        ".control",
        "set num_threads=1",
        "op",
        *operating.show_lines(),
        "let gm_whole = @n.xw.nsg13_hv_nmos[gm]",
        "print gm_whole",
        ".endc",
        ".end",
    ]) + "\n"
    text = ngspice.run(deck, tmp_path / "run")
    (tmp_path / "run" / operating.NETLIST).write_text(EXTRACTED)
    points = operating.operating_points(text, tmp_path / "run", "cell", "X1", EXPECTED, RAILS)
    whole = float(text.split("gm_whole = ")[1].split()[0])
    assert sum(p["gm"] for p in points["MA"]) == pytest.approx(whole, rel=5e-3)
