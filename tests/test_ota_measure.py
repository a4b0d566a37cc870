"""OTA bench: the loads it takes, the gain curve, X and flicker from the spectrum, hand figures and bad output."""

import math

import numpy as np
import pytest

from misolt.blocks import ota_folded
from misolt.measure import operating
from misolt.measure import ota as measure
from misolt.measure.ota import MeasureError

VDD = 3.0
VCM = VDD / 2


def sweep_rows(gain_of_level, offsets=None):
    """Rows (offset, OUT, offset, VCM - INN) of wrdata for a gain curve against OUT - VCM."""
    offsets = np.arange(-1.0, 1.0 + 1e-9, 0.01) if offsets is None else offsets
    out = VCM + offsets
    slope = 10 ** (np.array([gain_of_level(x) for x in offsets]) / 20)
    differential = np.concatenate(([0.0], np.cumsum(np.diff(out) / (0.5 * (slope[1:] + slope[:-1])))))
    return np.column_stack([offsets, out, offsets, differential])


def table(rows):
    """The columns (offset, OUT, VCM - INN) that read_table makes of the rows."""
    return rows[:, [0, 1, 3]]


def write_sweep(folder, rows):
    np.savetxt(folder / measure.SWING_FILE, rows)


def noise_rows(white, k, start=100.0, stop=1e7):
    frequency = np.logspace(math.log10(start), math.log10(stop), 101)
    return np.column_stack([frequency, np.sqrt(white + k / frequency)])


DEVICE_FIGURES = {figure: (name, quantity) for figure, name, quantity in measure.OP_READS}


def op_lines(**changes):
    """A run log: show blocks of ota_v1's devices and the printed figures; a value of None leaves it out."""
    op = {"gm1_s": 7.4e-4, "ids1_a": 3e-5, "gds1_s": 5e-6, "gm3_s": 2.6e-4, "gm4_s": 1.6e-4, "gds4_s": 1.5e-6,
          "gm5_s": 1.0e-4, "gds5_s": 1.0e-6, "gm11_s": 1.2e-4, "gds11_s": 1.1e-6, "cgg11_f": 6e-14,
          "cgg5_f": 5e-14, "cjd4_f": 3e-14, "cjd5_f": 2e-14, "cjd2c_f": 1e-14, "gm12_s": 6e-5, "gds12_s": 4e-7,
          "gm13_s": 1.5e-4, "gds13_s": 1.2e-6, "cin_f": 2.5e-12,
          "supply_a": 6.6e-5, "bias_a": 4.1e-5, "fu_light_hz": 6.5e6, "ph_light_deg": -78.5,
          "fu_heavy_hz": 5.2e6, "ph_heavy_deg": -89.2, "cf_light_f": 1.99e-11, "cvg_light_f": 5.8e-12,
          "cl_light_f": 2.25e-12, "cf_heavy_f": 2.64e-11, "cvg_heavy_f": 1.21e-11, "cl_heavy_f": 4.94e-12}
    op.update({f"satm_{name.lower()}_v": 0.5 for name in measure.DEVICES})
    op.update(changes)
    points = {name: {"gm": 1e-4, "gds": 1e-6, "ids": 1e-5, "vds": 0.6, "vdss": 0.1, "cgg": 1e-14, "cjd": 1e-15,
                     "cjs": 1e-15} for name in measure.DEVICES}
    printed = []
    for figure, value in op.items():
        if figure in DEVICE_FIGURES:
            name, quantity = DEVICE_FIGURES[figure]
            points[name][quantity] = value
        elif figure.startswith("satm_"):
            points[figure[5:-2].upper()]["vds"] = value + 0.1
        elif value is not None:
            printed.append(f"{figure} = {value}")
    names = list(points)
    lines = ["     device " + " ".join(f"n.x1.x{name.lower()}.nsg13_hv_nm" for name in names)]
    for quantity in operating.QUANTITIES:
        lines.append(f"{quantity:>11} " + " ".join(str(points[name][quantity]) for name in names))
    return "\n".join(lines + [""] + printed) + "\n"


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / operating.NETLIST).write_text(ota_folded.schematic("ota_v1").spice())
    write_sweep(tmp_path, sweep_rows(lambda x: 120 - 3 * x * x))
    np.savetxt(tmp_path / measure.NOISE_FILE, noise_rows(4e-17, 1e-12))
    return tmp_path


# loads

def test_loads_come_from_the_phase_circuits():
    loads = measure.phase_loads()
    assert set(loads) == {"V1'", "I2", "V3", "I4", "V5'"}
    feedback, at_vg, at_out = max(loads["V3"], key=measure.effective_load)
    # the raised table's V3 in phase 2: its own level went up 1.070 times (29.98 pF to 32.09 pF of
    # integrating capacitance), the capacitors at OUT by other integrators' levels too
    assert feedback == pytest.approx(32.09e-12, rel=1e-3)
    assert at_vg == pytest.approx(11.92e-12, rel=1e-3)
    assert at_out == pytest.approx(18.48e-12, rel=1e-3)


@pytest.mark.parametrize("cases", [[(20e-12, 3e-12, 2e-12), (24e-12, 8e-12, 4e-12)],
                                   [(24e-12, 8e-12, 4e-12), (20e-12, 3e-12, 2e-12)]])
def test_lightest_and_heaviest_in_both_orders(cases):
    light, heavy = measure.light_heavy(cases)
    assert light == pytest.approx(tuple(0.9 * c for c in (20e-12, 3e-12, 2e-12)))
    assert heavy == pytest.approx(tuple(1.1 * c for c in (24e-12, 8e-12, 4e-12)))


def test_decks_name_their_cell_and_loads(tmp_path):
    paths = measure.write_decks(tmp_path)
    assert [p.name for p in paths] == [f"{cell}.sp" for cell in ota_folded.FILTER_OTAS.values()]
    text = paths[0].read_text()
    assert "X1 VDDA 0 CM INN OUT IBIAS VBP VBNC ota_v1" in text
    assert "XB VDDB 0 IBIAS VBP VBNC ota_bias" in text
    assert "set num_threads=1" in text


def test_committed_decks_are_the_generator_s(tmp_path):
    from pathlib import Path

    for path in measure.write_decks(tmp_path):
        assert (Path("benches") / path.name).read_text() == path.read_text()


# gain curve and swing

def test_swing_by_hand():
    figures = measure.swing_figures(table(sweep_rows(lambda x: 120 - 3 * x * x)), VCM)
    assert figures["dc_gain_db"] == pytest.approx(120, abs=0.01)
    assert figures["gain_peak_db"] == pytest.approx(120, abs=0.01)
    # 3 dB/V2 at 0.9 V is 2.43 dB
    assert figures["swing_drop_db"] == pytest.approx(2.43, abs=0.02)


@pytest.mark.parametrize("curvature, inside", [(6.0 / 0.81 * 0.99, True), (6.0 / 0.81 * 1.01, False)])
def test_just_either_side_of_six_db(curvature, inside):
    figures = measure.swing_figures(table(sweep_rows(lambda x: 100 - curvature * x * x)), VCM)
    assert (figures["swing_drop_db"] <= 6.0) == inside


@pytest.mark.parametrize("sign", [1, -1])
def test_least_gain_on_either_side(sign):
    # the gain falls on one side only, in both orders
    figures = measure.swing_figures(table(sweep_rows(lambda x: 100 - 10 * max(0.0, sign * x) ** 2)), VCM)
    assert figures["gain_least_db"] == pytest.approx(100 - 8.1, abs=0.05)
    low, high = figures["swing_low_v"], figures["swing_high_v"]
    assert (high if sign > 0 else -low) == pytest.approx(math.sqrt(0.6), abs=0.011)


def test_short_sweep_fails():
    rows = sweep_rows(lambda x: 100.0, np.arange(-0.8, 0.8 + 1e-9, 0.01))
    with pytest.raises(MeasureError, match="not \\+-0.9 V"):
        measure.swing_figures(table(rows), VCM)


def test_output_that_does_not_follow_fails():
    rows = sweep_rows(lambda x: 100.0)
    rows[100:110, 1] = rows[100, 1]
    with pytest.raises(MeasureError, match="monotonically"):
        measure.swing_figures(table(rows), VCM)


# noise

def test_white_and_flicker_by_hand():
    white, flicker = measure.white_and_flicker(noise_rows(4e-17, 1e-12))
    assert white == pytest.approx(4e-17, rel=1e-3)
    assert flicker == pytest.approx(math.sqrt(4e-17 + 1e-15), rel=1e-3)


def test_spectrum_short_of_one_kilohertz_fails():
    with pytest.raises(MeasureError, match="1000 Hz"):
        measure.white_and_flicker(noise_rows(4e-17, 1e-12, start=2e3))


def test_x_and_figures_by_hand(run_folder):
    figures = measure.figures(op_lines(), run_folder, VDD, 85.0, "ota_v1")
    kt = measure.KB * 358.15
    assert figures["x_white"] == pytest.approx(4e-17 * 7.4e-4 / (8 * kt), rel=1e-3)
    assert figures["pm_heavy_deg"] == pytest.approx(90.8)
    assert figures["supply_ua"] == pytest.approx(66.0)
    assert figures["sat_margin_v"] == pytest.approx(0.5)
    # two sides of 50.6 uA and stage 2 at 15.09 uA
    assert figures["supply_hand_ua"] == pytest.approx(2 * 50.6 + 15.09)


@pytest.mark.parametrize("device", ["m3", "m12"])
def test_saturation_margin_is_the_least_in_both_orders(run_folder, device):
    other = "m12" if device == "m3" else "m3"
    text = op_lines(**{f"satm_{device}_v": -0.02, f"satm_{other}_v": 0.01})
    assert measure.figures(text, run_folder, VDD, 85.0, "ota_v1")["sat_margin_v"] == pytest.approx(-0.02)


def test_hand_figures_by_hand():
    op = {"gm1_s": 1e-3, "gm3_s": 2e-4, "gm4_s": 1e-4, "gds4_s": 0.0, "gm5_s": 1e-4, "gds5_s": 0.0,
          "gm11_s": 1e-3, "gds11_s": 5e-6, "gm12_s": 5e-4, "gds12_s": 1e-5, "gm13_s": 1e-4, "gds13_s": 1e-5,
          "cgg11_f": 0.4e-12, "cgg5_f": 0.3e-12, "cjd4_f": 0.1e-12, "cjd5_f": 0.1e-12, "cjd2c_f": 0.1e-12}
    # k = 0.5: stage 1 is 1e-3 (1 + 0.5) / (2 * 1e-4) = 7.5 and stage 2 is 1e-3 / (5e-6 + 1e-6) = 166.7
    light = (10e-12, 10e-12, 20e-12)
    heavy = (10e-12, 10e-12, 70e-12)
    hand = measure.hand_figures(op, light, heavy)
    assert hand["gain_hand_db"] == pytest.approx(20 * math.log10(1250.0))
    assert hand["gm_eff_hand_ms"] == pytest.approx(7.5)
    # beta 0.5 into 75 pF puts unity at half of 1e-4 / (2 pi 1 pF), 25 pF at 1.5 times it
    assert hand["pm_heavy_hand_deg"] == pytest.approx(90 - math.degrees(math.atan(0.5)))
    assert hand["pm_light_hand_deg"] == pytest.approx(90 - math.degrees(math.atan(1.5)))
    # stage 1 (4/3) 1.25 1.2 / 2.25 and stage 2 (2/3) 1.5e-3 1e-3 / (2 * 5.625e-5)
    assert hand["x_hand"] == pytest.approx(8 / 9 + 0.008889, abs=1e-6)


# missing or garbled output

def test_missing_sweep_fails(run_folder):
    (run_folder / measure.SWING_FILE).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.figures(op_lines(), run_folder, VDD, 85.0, "ota_v1")


def test_garbled_spectrum_fails(run_folder):
    (run_folder / measure.NOISE_FILE).write_text("1e3 nan\n2e3 x\n")
    with pytest.raises(MeasureError, match="noise"):
        measure.figures(op_lines(), run_folder, VDD, 85.0, "ota_v1")


@pytest.mark.parametrize("name", ["supply_a", "ph_heavy_deg", "cvg_light_f"])
def test_missing_line_fails(run_folder, name):
    with pytest.raises(MeasureError, match=name):
        measure.figures(op_lines(**{name: None}), run_folder, VDD, 85.0, "ota_v1")


def test_device_missing_from_the_show_output_fails(run_folder):
    text = op_lines().replace(" n.x1.xm13.nsg13_hv_nm", "")
    with pytest.raises(MeasureError, match="13"):
        measure.figures(text, run_folder, VDD, 85.0, "ota_v1")


def test_missing_netlist_fails(run_folder):
    (run_folder / operating.NETLIST).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.figures(op_lines(), run_folder, VDD, 85.0, "ota_v1")


def test_garbled_line_fails(run_folder):
    with pytest.raises(MeasureError, match="not a number"):
        measure.figures(op_lines(gm1_s="7.4e-4x"), run_folder, VDD, 85.0, "ota_v1")
    with pytest.raises(MeasureError, match="not a number"):
        measure.figures(op_lines(cin_f="2.5e-12x"), run_folder, VDD, 85.0, "ota_v1")


def test_phase_lead_fails(run_folder):
    with pytest.raises(MeasureError, match="ph_light_deg"):
        measure.figures(op_lines(ph_light_deg=12.0), run_folder, VDD, 85.0, "ota_v1")


def test_no_current_fails(run_folder):
    with pytest.raises(MeasureError, match="supply_a"):
        measure.figures(op_lines(supply_a=0.0), run_folder, VDD, 85.0, "ota_v1")


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.main(["ota_v1"])


def test_main_refuses_an_unknown_cell():
    with pytest.raises(MeasureError, match="ota_none"):
        measure.main(["ota_none"])


@pytest.mark.parametrize("first, second", [(0.03, 0.2), (0.2, 0.03)])
def test_saturation_margin_is_the_least_finger_in_both_orders(run_folder, first, second):
    netlist = run_folder / operating.NETLIST
    text = netlist.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XM12 "))
    width = float(line.split("w=")[1].split("u")[0])
    halves = [line.replace("XM12 ", f"XM12{part} ").replace(f"w={line.split('w=')[1].split()[0]}", f"w={width / 2:g}u")
              for part in ("A", "B")]
    netlist.write_text(text.replace(line, "\n".join(halves)))
    log = op_lines().replace(" n.x1.xm12.nsg13_hv_nm", " n.x1.xm12a.nsg13_hv_nm n.x1.xm12b.nsg13_hv_nm")
    rows = []
    for row in log.splitlines():
        words = row.split()
        if words and words[0] in operating.QUANTITIES:
            index = 1 + list(measure.DEVICES).index("M12")
            extra = {"vds": [first + 0.1, second + 0.1]}.get(words[0], [words[index], words[index]])
            words[index:index + 1] = [str(value) for value in extra]
            row = " ".join(words)
        rows.append(row)
    figures = measure.figures("\n".join(rows) + "\n", run_folder, VDD, 85.0, "ota_v1")
    assert figures["sat_margin_v"] == pytest.approx(0.03)
