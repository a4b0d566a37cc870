"""The coupled-settling study: its residual, its reader, its deck and the VCCS decks against a hand figure."""

import functools
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from misolt.blocks import ota_folded
from misolt.filter import coupled_settling as cs
from misolt.filter import network, ota

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

WINDOW = cs.window(0.45, "PHI2")
T0 = 2e-6
T_END = T0 + cs.STRETCH_S


@functools.lru_cache(maxsize=None)
def description():
    return cs.committed_description()


def write_waves(path, times, columns, nets):
    lines = [" time " + " ".join(f"v({n.lower()})" for n in nets)]
    for k, t in enumerate(times):
        lines.append(" ".join(f"{x:.12e}" for x in [t] + [c[k] for c in columns]))
    Path(path).write_text("\n".join(lines) + "\n")


def exponential(times, t0, start, end, tau):
    after = end + (start - end) * np.exp(-(times - t0) / tau)
    return np.where(times < t0, start, after)


def grid(t0=T0, stop=T_END):
    return np.unique(np.concatenate([np.linspace(0, t0, 200), np.arange(t0, t0 + 2e-6, 0.1e-9),
                                     np.linspace(t0 + 2e-6, stop, 2000)]))


def synthetic(tmp_path, tau, step=0.1, tail=0.0, name="waves.txt"):
    times = grid()
    v1 = exponential(times, T0, 1.65, 1.65 + step, tau) + tail * np.clip(times - T0, 0, None)
    write_waves(tmp_path / name, times, [np.full_like(times, 1.65), v1], ["VIN", "V1"])
    return cs.read_waves(tmp_path / name, ["VIN", "V1"], T_END)


def row(residual, step=0.1, drift=0.0, **extra):
    end = 1.65 + step
    settling = cs.Settling(1.65, end + residual * step, end, drift)
    return cs.Row(cs.Case("V3", "PHI2"), 0.45, "tt", WINDOW, settling, **extra)


# residual arithmetic

@pytest.mark.parametrize("tau", [40e-9, 73.6e-9, 120e-9])
def test_residual_of_an_exponential(tmp_path, tau):
    waves = synthetic(tmp_path, tau)
    result = cs.settling(waves, "V1", T0, WINDOW, T_END)
    assert result.step == pytest.approx(0.1, rel=1e-9)
    assert result.residual == pytest.approx(math.exp(-WINDOW / tau), rel=1e-3)


@pytest.mark.parametrize("factor, ok", [(0.999, True), (1.001, False)])
def test_residual_limit(tmp_path, factor, ok):
    tau = WINDOW / math.log(1 / (cs.RESIDUAL_LIMIT * factor))
    result = cs.settling(synthetic(tmp_path, tau), "V1", T0, WINDOW, T_END)
    found = cs.Row(cs.Case("V1'", "PHI2"), 0.45, "tt", WINDOW, result)
    assert (found.failures() == []) is ok, found.failures()


def test_residual_is_read_against_the_step_not_the_level(tmp_path):
    # a falling step of the same size reads the same residual
    rising = cs.settling(synthetic(tmp_path, 60e-9, step=0.05), "V1", T0, WINDOW, T_END)
    falling = cs.settling(synthetic(tmp_path, 60e-9, step=-0.05, name="falling.txt"), "V1", T0, WINDOW, T_END)
    assert falling.step == pytest.approx(-rising.step)
    assert falling.residual == pytest.approx(rising.residual, rel=1e-9)


@pytest.mark.parametrize("step, ok", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_a_step_under_10_mv_fails(step, ok):
    found = row(1e-5, step=step)
    assert (found.failures() == []) is ok
    assert found.small() is not ok


def test_a_zero_step_fails():
    found = cs.Row(cs.Case("V3", "PHI2"), 0.45, "tt", WINDOW, cs.Settling(1.65, 1.65, 1.65, 0.0))
    assert found.residual == math.inf
    assert found.failures()


def test_an_output_still_moving_at_the_end_fails(tmp_path):
    # 1 uV/us over the 2 us tail is 2e-5 of 0.1 V, inside; 10 uV/us is 2e-4, outside
    for slope, ok in ((1.0, True), (10.0, False)):
        result = cs.settling(synthetic(tmp_path, 50e-9, tail=slope), "V1", T0, WINDOW, T_END)
        found = cs.Row(cs.Case("V3", "PHI2"), 0.45, "tt", WINDOW, result)
        assert (found.failures() == []) is ok, (slope, found.failures())


def test_the_worst_row_in_both_orders():
    low, high = row(1e-4), row(2e-4)
    assert cs.worst([low, high]) is high
    assert cs.worst([high, low]) is high


def test_a_row_without_a_residual_is_the_worst():
    failed = cs.Row(cs.Case("I2", "PHI1"), 0.55, "ss", WINDOW, error="run failed")
    good = row(3e-3)
    assert cs.worst([good, failed]) is failed
    assert cs.worst([failed, good]) is failed
    with pytest.raises(cs.SettlingError):
        cs.worst([])


def test_the_largest_step_is_chosen_in_both_orders():
    case = cs.Case("I2", "PHI1")
    a, b = cs.STIMULI[0], cs.STIMULI[2]
    small = {case: {5: 0.02, 6: -0.03}}
    large = {case: {7: -0.05, 8: 0.04}}
    for steps in ({a: small, b: large}, {b: large, a: small}):
        choice = cs.choose(steps, [case])[case]
        assert (choice.stimulus, choice.period, choice.step) == (b, 7, -0.05)


def test_the_largest_step_of_each_sign_is_chosen_in_both_orders():
    # the ideal scout's I2 in phase 1: -82.07 mV in period 281 against +82.36 mV in period 307
    case = cs.Case("I2", "PHI1")
    a, b = cs.STIMULI[0], cs.STIMULI[2]
    rising = {case: {307: 0.08236, 5: -0.02}}
    falling = {case: {281: -0.08207, 6: 0.03}}
    for steps in ({a: rising, b: falling}, {b: falling, a: rising}):
        found = cs.choose_both_signs(steps, [case])
        assert [(c.stimulus, c.period, c.step) for c in found] == [(a, 307, 0.08236), (b, 281, -0.08207)]
        # the largest of all is the rising one only
        assert cs.choose(steps, [case])[case].step == 0.08236


@pytest.mark.parametrize("falling, kept", [(-0.0099, False), (-0.0101, True)])
def test_a_sign_is_run_from_10_mv(falling, kept):
    case = cs.Case("I4", "PHI1")
    steps = {cs.STIMULI[0]: {case: {3: 0.05, 4: falling}}}
    found = cs.choose_both_signs(steps, [case])
    assert [c.step for c in found] == ([0.05, falling] if kept else [0.05])


def test_a_case_without_a_step_fails():
    case = cs.Case("I4", "PHI1")
    with pytest.raises(cs.SettlingError, match="10 mV"):
        cs.choose_both_signs({cs.STIMULI[0]: {case: {3: 0.001, 4: -0.002}}}, [case])


def test_a_case_chosen_for_both_signs_runs_twice():
    case = cs.Case("I2", "PHI1")
    chosen = [cs.Choice(case, cs.STIMULI[0], 307, 0.08), cs.Choice(case, cs.STIMULI[2], 281, -0.08)]
    jobs = cs.plan(chosen, [0.45], [cs.CORNERS["ss"]])
    assert [(j.period, [c.integrator for c in j.cases], list(j.others)) for j in jobs] == \
        [(307, ["I2"], []), (281, ["I2"], [])]


# reading the waveforms

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(cs.SettlingError, match="missing"):
        cs.read_waves(tmp_path / "waves.txt", ["VIN", "V1"], T_END)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "time points"),
    (lambda lines: [], "empty"),
    (lambda lines: [" time v(vin) v(v2)"] + lines[1:], "columns"),
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "columns"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not numbers"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0] + " nan"] + lines[6:], "not finite"),
    (lambda lines: lines[:-100], "before the run's end"),
    (lambda lines: [lines[0]] + lines[3:4] + lines[2:3] + lines[4:], "backwards"),
])
def test_garbled_or_short_waveform_fails(tmp_path, edit, message):
    synthetic(tmp_path, 50e-9)
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(cs.SettlingError, match=message):
        cs.read_waves(path, ["VIN", "V1"], T_END)


def test_waveform_that_begins_late_fails(tmp_path):
    synthetic(tmp_path, 50e-9)
    with pytest.raises(cs.SettlingError, match="begins"):
        cs.read_waves(tmp_path / "waves.txt", ["VIN", "V1"], T_END, first=-1e-9)


def test_the_log_of_a_failed_run_is_no_waveform():
    # the case is the head of what ngspice leaves when a run stops early
    with pytest.raises(cs.SettlingError):
        cs.read_waves(CASES / "coupled_settling_garbled.txt", ["VIN", "V1"], 1e-6)


def job(cases, phase="PHI2", period=5):
    return cs.Job(phase, cs.STIMULI[0], period, 0.45, cs.CORNERS["tt"], tuple(cases))


def two_settling_waves(found, d, folder):
    """Waves of a run where V1 settles fast and V3 leaves twice the limit at the window's end."""
    clock = found.clock()
    times = np.unique(np.concatenate([np.linspace(cs.record_start(clock), clock.t0(), 20),
                                      np.arange(clock.t0(), clock.t0() + 1e-6, 0.1e-9),
                                      np.linspace(clock.t0() + 1e-6, clock.stop(), 1000)]))
    nets = cs.saved_nets(d)
    columns = [np.full_like(times, 1.65) for _ in nets]
    tau = WINDOW / math.log(1 / (2 * cs.RESIDUAL_LIMIT))
    columns[nets.index("V1")] = exponential(times, clock.t0(), 1.65, 1.70, 40e-9)
    columns[nets.index("V3")] = exponential(times, clock.t0(), 1.65, 1.62, tau)
    write_waves(folder / cs.WAVES_FILE, times, columns, nets)


def test_a_run_is_judged_from_its_folder(tmp_path):
    d = description()
    found = job([cs.Case("V1'", "PHI2"), cs.Case("V3", "PHI2")])
    two_settling_waves(found, d, tmp_path)
    rows = cs.evaluate(found, d, tmp_path, 1.0, "")
    assert [r.case.integrator for r in rows] == ["V1'", "V3"]
    assert rows[0].failures() == []
    assert rows[1].residual == pytest.approx(2 * cs.RESIDUAL_LIMIT, rel=1e-3)
    failures = cs.report(rows, [], out=open(tmp_path / "report.txt", "w"))
    assert len(failures) == 1 and failures[0].startswith("residual_V3_45_tt")
    text = (tmp_path / "report.txt").read_text()
    assert "residual_V1_45_tt = " in text and "residual_V3_45_tt = 7.96" in text


def test_a_failed_or_missing_run_fails_its_rows(tmp_path):
    d = description()
    cases = [cs.Case("I2", "PHI1"), cs.Case("I4", "PHI1")]
    for error in ("ngspice exited with 1", ""):
        rows = cs.evaluate(job(cases, "PHI1"), d, tmp_path, 1.0, error)
        assert len(rows) == 2 and all(r.failures() for r in rows)
        assert all(math.isnan(r.residual) for r in rows)


def test_every_run_reads_the_other_cases_of_its_phase():
    choice = functools.partial(cs.Choice, stimulus=cs.STIMULI[2], step=0.08)
    chosen = [choice(cs.Case("V1'", "PHI2"), period=267), choice(cs.Case("V3", "PHI2"), period=317),
              choice(cs.Case("V5'", "PHI2"), period=317), choice(cs.Case("I2", "PHI1"), period=307)]
    jobs = cs.plan(chosen, [0.45, 0.55], [cs.CORNERS["ss"]])
    assert len(jobs) == 6
    found = {(j.phase, j.period, j.duty): ([c.integrator for c in j.cases], [c.integrator for c in j.others])
             for j in jobs}
    assert found[("PHI2", 267, 0.45)] == (["V1'"], ["V3", "V5'"])
    assert found[("PHI2", 317, 0.55)] == (["V3", "V5'"], ["V1'"])
    assert found[("PHI1", 307, 0.45)] == (["I2"], [])


def other(residual, step=0.1, chosen=False, period=7):
    return cs.replace(row(residual, step=step), chosen=chosen, period=period)


@pytest.mark.parametrize("step, judged", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_a_row_read_in_another_run_is_judged_from_10_mv(step, judged):
    found = other(2 * cs.RESIDUAL_LIMIT, step=step)
    assert found.judged() is judged
    assert (found.failures() != []) is judged
    # the run's own case is judged at any step, and fails under 10 mV
    assert (other(1e-5, step=step, chosen=True).failures() == []) is judged


def test_a_row_read_in_another_run_fails_past_the_limit():
    assert other(cs.RESIDUAL_LIMIT * 0.999).failures() == []
    assert other(cs.RESIDUAL_LIMIT * 1.001).failures()
    failed = cs.replace(other(1e-5, step=0.001), error="run failed: ngspice exited with 1")
    assert failed.judged() and failed.failures()


def test_each_case_reports_its_worst_row_in_both_orders(tmp_path):
    low, high = other(1e-4, chosen=True, period=5), other(2e-2, period=9)
    small = other(0.5, step=0.005, period=11)
    for rows in ([low, high, small], [small, high, low]):
        path = tmp_path / "report.txt"
        with open(path, "w") as out:
            failures = cs.report(rows, [], out=out)
        text = path.read_text()
        assert "residual_V3_45_tt = 2.0000e-02 (period 9)" in text
        assert "worst residual 2.0000e-02 (residual_V3_45_tt, period 9)" in text
        assert failures == ["residual_V3_45_tt in period 9: residual 2.0000e-02 is above 0.00398"]
        assert "not judged, step under 10 mV, read in another case's run" in text


def test_a_run_judges_the_other_cases_of_its_phase(tmp_path):
    d = description()
    found = cs.replace(job([cs.Case("V1'", "PHI2")]), others=(cs.Case("V3", "PHI2"),))
    two_settling_waves(found, d, tmp_path)
    steps = {cs.Case("V1'", "PHI2"): 0.06, cs.Case("V3", "PHI2"): -0.02}
    rows = cs.evaluate(found, d, tmp_path, 1.0, "", steps)
    assert [(r.case.integrator, r.chosen, r.period, r.ideal_step) for r in rows] == \
        [("V1'", True, 5, 0.06), ("V3", False, 5, -0.02)]
    assert rows[0].failures() == []
    assert rows[1].residual == pytest.approx(2 * cs.RESIDUAL_LIMIT, rel=1e-3) and rows[1].failures()


def test_main_exits_non_zero_on_a_miss(monkeypatch, capsys):
    outcomes = {"pass": [row(1e-3)], "miss": [row(1e-3), row(4e-3)], "small": [row(1e-5, step=0.005)]}
    for name, rows in outcomes.items():
        monkeypatch.setattr(cs, "study", lambda *args, rows=rows, **kwargs: ({}, rows, []))
        assert cs.main([]) == (0 if name == "pass" else 1), name

    def broken(*args, **kwargs):
        raise cs.SettlingError("build/spice/ota_v1.spice is missing")

    monkeypatch.setattr(cs, "study", broken)
    assert cs.main([]) == 1
    assert "missing" in capsys.readouterr().err


# ports and netlists

def integrator():
    return description().integrator("V3")


def test_ota_ports_are_connected_by_name():
    nets = dict(zip(ota_folded.OTA_PORTS, cs.ota_nets(integrator())))
    assert nets["INP"] == "VCM" and nets["INN"] == "V3_VG" and nets["OUT"] == "V3"
    assert nets["VDD"] == "VDD" and nets["VSS"] == "0"
    assert nets["VBN"] == "BIAS_IBIAS"
    shared = [p for p in ota_folded.OTA_PORTS if p in ota_folded.BIAS_PORTS and p not in cs.SUPPLY_NETS]
    assert shared
    for port in shared:
        assert nets[port] == f"BIAS_{port}"
    # every bias net of the OTA is driven by a port of the bias cell
    bias_nets = {cs.bias_net(p) for p in ota_folded.BIAS_PORTS}
    assert {n for n in nets.values() if n.startswith("BIAS_")} <= bias_nets


def test_a_revised_bias_line_is_taken_by_name():
    ota_ports = ("VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBNP", "VBNC")
    bias_ports = ("VDD", "VSS", "IBIAS", "VBNP", "VBNC")
    nets = dict(zip(ota_ports, cs.ota_nets(integrator(), ota_ports, bias_ports)))
    assert nets["VBNP"] == "BIAS_VBNP" and nets["VBN"] == "BIAS_IBIAS"
    assert cs.bias_lines(bias_ports)[0] == "XBIAS VDD 0 BIAS_IBIAS BIAS_VBNP BIAS_VBNC ota_bias"


def test_a_port_that_cannot_be_connected_fails():
    ota_ports = ("VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBNP", "VBNC")
    with pytest.raises(cs.SettlingError, match="VBNP"):
        cs.ota_nets(integrator(), ota_ports, ota_folded.BIAS_PORTS)
    with pytest.raises(cs.SettlingError, match="IBIAS"):
        cs.bias_lines(tuple(p for p in ota_folded.BIAS_PORTS if p != "IBIAS"))


def write_netlists(folder, ota_ports=ota_folded.OTA_PORTS):
    folder.mkdir(exist_ok=True)
    (folder / "ota_bias.spice").write_text(f".subckt ota_bias {' '.join(ota_folded.BIAS_PORTS)}\n.ends ota_bias\n")
    for cell in set(ota_folded.FILTER_OTAS.values()):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ota_ports)}\n.ends {cell}\n")


def test_netlists_must_have_the_ports_that_the_deck_connects(tmp_path):
    d = description()
    write_netlists(tmp_path / "good")
    cs.TransistorOtas(tmp_path / "good").check(d)
    write_netlists(tmp_path / "stale", ota_folded.OTA_PORTS + ("VBNP",))
    with pytest.raises(cs.SettlingError, match="make spice"):
        cs.TransistorOtas(tmp_path / "stale").check(d)
    with pytest.raises(cs.SettlingError, match="missing"):
        cs.TransistorOtas(tmp_path / "absent").check(d)


# deck and clock

def test_the_window_is_the_architectures():
    assert cs.window(0.45, "PHI2") == pytest.approx(0.45 * cs.PERIOD_S - 32e-9)
    assert abs(cs.window(0.45, "PHI2") - ota.WINDOW_S) < 1e-9
    assert cs.window(0.55, "PHI1") == pytest.approx(cs.window(0.45, "PHI2"))
    assert cs.window(0.55, "PHI2") == pytest.approx(cs.window(0.45, "PHI2") + 0.1 * cs.PERIOD_S)


@pytest.mark.parametrize("duty", cs.DUTIES)
def test_phases_never_overlap(duty):
    clock = cs.Clock(duty, 6)
    for n in range(5):
        assert clock.opening("PHI1", n) < clock.closing("PHI2", n)
        assert clock.opening("PHI2", n) < clock.closing("PHI1", n + 1)
        assert clock.closing("PHI1", n) > n * cs.PERIOD_S + cs.behavioural.HOLD_STEP_S
        for phase in ("PHI1", "PHI2"):
            assert clock.early_opening(phase, n) - clock.closing(phase, n) == pytest.approx(cs.window(duty, phase))


@pytest.mark.parametrize("phase", ["PHI1", "PHI2"])
def test_the_stretched_phase_stays_closed_and_nothing_else_moves(phase):
    clock = cs.Clock(0.45, stretched=(phase, 5))
    t0 = clock.t0()
    assert t0 == clock.closing(phase, 5)
    for name in ("VCLK", "VPHI1", "VPHI1E", "VPHI2", "VPHI2E"):
        _, edges = clock.events(name)
        assert all(t < t0 for t, _ in edges[:-1])
        if name in (f"V{phase}", f"V{phase}E"):
            assert edges[-1] == (t0, 1.0)
        else:
            assert edges[-1][0] < t0
    vin = cs.vin_line(clock, cs.STIMULI[0])
    assert clock.stop() == pytest.approx(t0 + cs.STRETCH_S)
    assert all(float(t) < t0 for t in vin[vin.index("(") + 1:-1].split()[::2])


def test_corners_are_signoffs():
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    for entry in config["corner"]:
        corner = cs.CORNERS[entry["name"]]
        assert (corner.process, corner.vdd, corner.temp, corner.capacitors) == \
            (entry["process"], entry["vdd"], entry["temp"], entry.get("cap", "typ"))


def test_the_transistor_deck(tmp_path):
    d = description()
    write_netlists(tmp_path)
    clock = cs.Clock(0.55, stretched=("PHI1", 4))
    text = cs.deck(d, clock, cs.STIMULI[1], cs.CORNERS["ss"], cs.TransistorOtas(tmp_path))
    lines = text.splitlines()
    assert lines[0].startswith("bitas_coupled_settling:")
    assert ".lib cornerMOShv.lib mos_ss" in lines and ".lib cornerCAP.lib cap_wcs" in lines
    for cell in ["ota_bias", *ota_folded.FILTER_OTAS.values()]:
        assert f".include {tmp_path / cell}.spice" in lines
    for name, cell in ota_folded.FILTER_OTAS.items():
        i = d.integrator(name)
        assert sum(1 for line in lines if line.startswith(f"X{i.ota} ") and line.endswith(f" {cell}")) == 1
    assert not [line for line in lines if line[:1] == "E"]
    assert "VVCM VCM 0 1.5" in lines and "VVDD VDD 0 3" in lines
    assert "IREF VDD BIAS_IBIAS 1e-05" in lines and "CLOAD VOUT 0 2e-12" in lines
    factor = cs.kitmod.cap_corner_factor("wcs")
    c0 = d.capacitor("C0")
    value = next(float(line.split()[3]) for line in lines if line.startswith("C0 "))
    assert value == pytest.approx(c0.ratio * d.unit_farad * factor, rel=1e-9)
    assert "set num_threads=1" in lines


def test_an_ota_line_missing_from_the_behavioural_deck_fails():
    d = description()
    text = cs.behavioural.deck_text(d, cs.behavioural.default_stimulus())
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("EV3_OTA "))
    with pytest.raises(cs.SettlingError, match="V3"):
        cs.replace_otas(broken, d, lambda i: [f"X{i.ota} {i.output}"])


def test_settling_cases_come_from_the_network():
    found = cs.cases(description())
    assert [(c.integrator, c.phase) for c in found if c.own()] == \
        [("V1'", "PHI2"), ("V3", "PHI2"), ("V5'", "PHI2"), ("I2", "PHI1"), ("I4", "PHI1")]
    # V1' also takes the delayed input branch's charge in phase 1
    assert [(c.integrator, c.phase) for c in found if not c.own()] == [("V1'", "PHI1")]
    assert [c.label() for c in found] == ["V1", "V3", "V5", "I2", "I4", "V1_phi1"]


# second method

def test_one_pole_hand_figure():
    # without a load, tau = C_s / gm, and the output jumps back by C_f / C_s of its step
    residual, tau = cs.one_pole_residual(10e-12, 4e-12, 0.0, 1e-4, 400e-9)
    assert tau == pytest.approx(40e-9, rel=1e-12)
    assert residual == pytest.approx(3.5 * math.exp(-10), rel=1e-12)
    # with 2 pF of load: beta 10/14, C_eff 2 + 40/14 pF, k = 14 * 12 / (14 * 12 - 100)
    residual, tau = cs.one_pole_residual(10e-12, 4e-12, 2e-12, 1e-4, 400e-9)
    assert tau == pytest.approx(68e-9, rel=1e-12)
    assert residual == pytest.approx(168 / 68 * math.exp(-400 / 68), rel=1e-12)


def test_vccs_decks_match_the_hand_figure_and_the_phase_circuit(tmp_path):
    # This runs ngspice; without it the study cannot run and the test fails.
    result = cs.second_method(tmp_path, description())
    assert len(result.alone) == 2 and len(result.coupled) == 3
    for row, hand, tau in result.alone:
        assert abs(row.step) > 4e-3
        # a factor of 2 in the exponent would move the residual by exp(window / tau), over 900
        assert row.window / tau > 6.8
        assert row.residual == pytest.approx(hand, rel=0.02), row.case
    for row, model in result.coupled:
        assert abs(row.step) > 4e-3
        assert row.residual == pytest.approx(model, rel=0.02), row.case
    # the raised table's phase-2 circuit with I2 and I4 holding (104.7 ns on the first table)
    assert result.modes[0] == pytest.approx(88.4e-9, rel=0.01)


def test_steps_equal_to_their_resolution_keep_the_earlier_choice():
    case = cs.Case("V1'", "PHI1")
    a, b = cs.STIMULI[0], cs.STIMULI[1]
    steps = {a: {case: {9: 0.036947001, 40: -0.036947004}}, b: {case: {12: 0.036947003}}}
    choice = cs.choose(steps, [case])[case]
    assert (choice.stimulus, choice.period) == (a, 9)
    steps[b][case][12] = 0.0369473
    assert cs.choose(steps, [case])[case].stimulus == b


def test_the_crash_guard_is_raised_for_the_runs_only():
    kept = cs.ngspice.CRASH_GUARD_S
    with cs.longer_guard():
        assert cs.ngspice.CRASH_GUARD_S == max(kept, cs.CRASH_GUARD_S)
    assert cs.ngspice.CRASH_GUARD_S == kept
