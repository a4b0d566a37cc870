"""OTA noise through the phase networks: hand figures, ngspice, the flicker recursion, density arrays and bad input."""

import math

import numpy as np
import pytest

from misolt import kit as kitmod
from misolt.filter import captable, noise, ota
from misolt.filter import ota_noise as on
from misolt.filter.noise import Conditions
from misolt.filter.ota_noise import OtaNoiseError
from misolt.filter.zmodel import Branch, Network
from misolt.measure import ngspice

FS = on.FS_HZ
# the OTA targets' gm (I2 and I4 holding in phase 2) of the table at the typical corner, to three digits
# (ota_noise.present_gms, as python -m misolt.filter.ota_noise prints them)
GMS = {"V1'": 0.500e-3, "I2": 0.169e-3, "V3": 1.052e-3, "I4": 0.141e-3, "V5'": 0.747e-3}
ONE_PHASE = {"phases": {"phase 2": ("A",)}, "holding": {}}


@pytest.fixture(scope="module")
def table():
    return captable.design()


@pytest.fixture(scope="module")
def drawn(table):
    return captable.drawn_network(table), table.unit_farad


@pytest.fixture(scope="module")
def worst(drawn):
    network, unit = drawn
    return on.Analysis(network, Conditions(unit, 85.0, 0.9), GMS, 0.0)


@pytest.fixture(scope="module")
def gated(drawn):
    network, unit = drawn
    return on.Analysis(network, Conditions(unit, 85.0, 0.9), GMS, 2e-12)


def lossy(integrating=10.0, damping=2.0, into=5.0):
    return Network({"A": integrating}, (Branch("A", "A", damping, "direct", -1, "damping"),
                                        Branch("A", "VIN", into, "direct", +1, "input")), output="A")


def one_integrator(gate, gm=1e-3):
    return on.Analysis(lossy(), Conditions(1e-12, 27.0, 1.0), gm, gate, **ONE_PHASE)


def spectrum(white, k=0.0, start=0.5, stop=1e9, per_decade=50):
    freqs = np.geomspace(start, stop, int(round(math.log10(stop / start) * per_decade)) + 1)
    return freqs, white + k / freqs


# one integrator by hand

def test_one_integrator_by_hand():
    # C_F = 10 + 2 pF (integrating and damping), 5 pF in, gate 1 pF, 2 pF load: beta = 12/18 and
    # C_eff = 2 + 12 * 6 / 18 = 6 pF. The virtual ground follows e with tau = C_eff / (beta gm), so
    # its sampled variance is S / (4 tau) = S beta gm / (4 C_eff), which is 2 X kT beta / C_eff.
    analysis = one_integrator(1e-12)
    lp = analysis.loops["phase 2"]
    beta, c_eff = 2 / 3, 6e-12
    assert lp.taus == pytest.approx([c_eff / (beta * 1e-3)], rel=1e-12)
    ground = lp.circuit.index("vg A")
    assert lp.covariance("A")[ground, ground] == pytest.approx(beta * 1e-3 / (4 * c_eff), rel=1e-9)
    kt = noise.BOLTZMANN * (27.0 + noise.CELSIUS)
    s = on.white_density(1.0, 1e-3, 27.0)
    assert s == pytest.approx(8 * kt / 1e-3, rel=1e-15)
    assert s * lp.covariance("A")[ground, ground] == pytest.approx(2 * kt * beta / c_eff, rel=1e-9)


def test_one_integrator_through_the_z_model_by_hand():
    # Without gate capacitance the sample enters as the virtual-ground voltage of noise.ota_gains, so
    # its power is that gain times the sequence's density 2 var / fs, var = S beta gm / (4 C_eff).
    analysis = one_integrator(0.0)
    beta, c_eff = 12 / 17, 2e-12 + 12e-12 * 5 / 17
    variance = beta * 1e-3 / (4 * c_eff)
    gains = noise.ota_gains(lossy(), FS)["A"]
    assert analysis.white_unit("A") == pytest.approx(gains.white * 2 * variance / FS, rel=1e-9)
    assert analysis.flicker_unit("A") == pytest.approx(gains.flicker, rel=1e-9)


def test_an_unloaded_integrator_at_x_1_gives_its_kt_c(drawn, worst):
    # In phase 1, I2 has only its integrating capacitor and its switched branches (to ground) at its
    # virtual ground and no load, so its sample's variance is 2kT beta / C_eff = 2kT / C_switched. The
    # held part of its injection and the hold correction of its direct branches only shift I2's output
    # by the sample, which leaves C_switched e, a charge of variance 2kT C_switched: exactly the kT/C of
    # its switched branches.
    network, unit = drawn
    conditions = Conditions(unit, 85.0, 0.9)
    sources = noise.kt_c_sources(network, FS, conditions)
    for name in ("I2", "I4"):
        density = on.white_density(1.0, GMS[name], 85.0)
        phase_1 = density * worst.power_of_covariances({"phase 1": worst.sample_covariance(name, "phase 1")})
        assert phase_1 == pytest.approx(sum(s.power for s in sources if s.into == name), rel=1e-9)


def test_the_modes_are_the_settling_modes(gated):
    for phase, lp in gated.loops.items():
        assert lp.taus == pytest.approx(ota.time_constants(lp.circuit, {n: GMS[n] for n in lp.circuit.otas}),
                                        rel=1e-12)
        assert sorted(-1 / np.linalg.eigvals(lp.a).real, reverse=True) == pytest.approx(lp.taus, rel=1e-9)


def test_responses_integrate_to_the_covariance(gated):
    lp = gated.loops["phase 2"]
    freqs = np.geomspace(1e-2, 1e12, 4001)
    h = lp.responses(freqs)[:, :, lp.ota_index("V3")]
    integral = np.trapezoid(np.abs(h) ** 2, freqs, axis=0)
    assert integral == pytest.approx(np.diag(lp.covariance("V3")), rel=2e-3)


def test_a_common_gm_factor_leaves_the_white_noise(drawn, worst):
    network, unit = drawn
    faster = on.Analysis(network, Conditions(unit, 85.0, 0.9), {n: 3 * g for n, g in GMS.items()}, 0.0)
    ours, theirs = worst.white_powers_for_x(1.0), faster.white_powers_for_x(1.0)
    for name in GMS:
        assert theirs[name] == pytest.approx(ours[name], rel=1e-9)


def test_x_scales_the_power(worst):
    one = worst.white_powers_for_x(1.0)
    more = worst.white_powers_for_x({**{n: 1.0 for n in GMS}, "V3": 1.4})
    assert more["V3"] == pytest.approx(1.4 * one["V3"], rel=1e-12)
    assert more["I2"] == pytest.approx(one["I2"], rel=1e-12)


def test_the_worst_crossing_figures(worst, gated):
    # X = 1 at the worst crossing without gate capacitance and with 2 pF, as python -m misolt.filter.ota_noise
    # prints them for the table levelled with the OTAs' white noise, with these gm to three digits
    assert on.uv(sum(worst.white_powers_for_x(1.0).values())) == pytest.approx(39.97, abs=0.02)
    assert on.uv(sum(gated.white_powers_for_x(1.0).values())) == pytest.approx(34.49, abs=0.02)
    # X = 1.4 scales the power by 1.4: 39.97 sqrt(1.4) = 47.29
    assert on.uv(sum(worst.white_powers_for_x(1.4).values())) == pytest.approx(47.29, abs=0.02)


# what the phases leave sampled

def test_slow_gains_and_the_hold_factor(drawn, gated):
    network, unit = drawn
    lp = gated.loops["phase 2"]
    gains = lp.slow_gains()
    for name in lp.circuit.otas:
        for other in lp.circuit.otas:
            assert gains[lp.circuit.index(f"vg {name}"), lp.ota_index(other)] == \
                pytest.approx(1.0 if name == other else 0.0, abs=1e-9)
    # I2 holds its virtual ground's charge on its integrating capacitor and the gate
    held = network.integrators["I2"] * unit * 0.9
    assert gains[lp.circuit.index("out I2"), lp.ota_index("I2")] == pytest.approx((held + 2e-12) / held, rel=1e-9)


def test_sample_vectors_by_hand(drawn, gated):
    network, unit = drawn
    rows = {(s.phase, s.node): s for s in gated.samples}
    nodes = network.order()
    switched, held = network.vg_weights("V1'")
    held += 2e-12 / (unit * 0.9)
    v1 = rows[("phase 2", "vg V1'")]
    assert v1.now[nodes.index("V1'")] == pytest.approx(switched + held, rel=1e-12)
    assert v1.before[nodes.index("V1'")] == pytest.approx(-held, rel=1e-12)
    # I2's output, read by its unit branches into V1' and V3 at the end of phase 2
    unit_branch = {b.into: b.coefficient for b in network.branches if b.source == "I2"}
    hold = rows[("phase 2", "out I2")]
    assert hold.now[nodes.index("V1'")] == pytest.approx(-unit_branch["V1'"], rel=1e-12)
    assert hold.now[nodes.index("V3")] == pytest.approx(-unit_branch["V3"], rel=1e-12)
    factor = (network.integrators["I2"] * unit * 0.9 + 2e-12) / (network.integrators["I2"] * unit * 0.9)
    own = rows[("phase 1", "vg I2")]
    assert own.now[nodes.index("V1'")] == pytest.approx(unit_branch["V1'"] * factor, rel=1e-9)


def test_samples_are_white_from_period_to_period(gated):
    memory, change = gated.check_whiteness()
    assert memory == pytest.approx(math.exp(-on.PHASE_S / max(gated.loops["phase 2"].taus)), rel=1e-12)
    assert memory < 0.005
    assert change < 1e-5


def test_whiteness_just_past_its_limit():
    analysis = one_integrator(0.0)
    tau = analysis.loops["phase 2"].taus[0]
    length = tau * math.log(1 / on.MEMORY_LIMIT)
    analysis.check_whiteness(length * 1.001)
    with pytest.raises(OtaNoiseError, match="not white"):
        analysis.check_whiteness(length * 0.999)


# second method: ngspice .noise

def test_ngspice_agrees_with_the_lyapunov_solution(gated, tmp_path):
    difference, rows = on.spice_comparison(gated, tmp_path)
    assert len(rows) == 5 * 15 + 2 * 3
    assert difference < 1e-3


def good_log(value="1.0e-05"):
    return f"tag a\nonoise_total = {value}\ntag b\nonoise_total = 2.0e-05\n"


def test_spice_log_parses():
    assert on.parse_spice(good_log(), [("a",), ("b",)]) == {"a": 1e-5, "b": 2e-5}


@pytest.mark.parametrize("text, says", [
    (good_log("1.O-05"), "not a number"),
    (good_log("nan"), "is nan"),
    (good_log("-1e-5"), "is -1e-05"),
    ("tag a\nsomething else\n", "no onoise_total after tag a"),
    (good_log() + "tag a\nonoise_total = 1e-5\n", "twice"),
    ("tag b\nonoise_total = 2.0e-05\n", "no figure for a"),
])
def test_garbled_spice_logs_fail(text, says):
    with pytest.raises(OtaNoiseError, match=says):
        on.parse_spice(text, [("a",), ("b",)])


# flicker

def test_flicker_gains_against_the_virtual_ground_model(drawn, worst):
    network, _ = drawn
    alone = noise.ota_gains(network, FS)
    for name in ("V1'", "V3", "V5'"):
        assert worst.flicker_unit(name) == pytest.approx(alone[name].flicker, rel=1e-6)
    # I2 and I4 also carry their outputs' drift between the ends of phase 1 and phase 2
    for name in ("I2", "I4"):
        ratio = worst.flicker_unit(name) / alone[name].flicker
        assert 0.98 < ratio < 0.999


def test_flicker_recursion_short_form(drawn):
    # 8192 periods have bins of 125 Hz, so the band starts there; the K are the pair areas' for 20 uV
    network, unit = drawn
    analysis = on.Analysis(network, Conditions(unit, 85.0, 0.9), GMS, 2e-12, low=125.0)
    areas = on.pair_areas({n: analysis.flicker_unit(n) for n in analysis.names}, band=(125.0, 20e3))
    k = {n: p.density_1k ** 2 * on.FLICKER_REFERENCE_HZ for n, p in areas.items()}
    check = on.flicker_check(analysis, k, on.TEST_PERIODS, on.TEST_RUNS)
    assert check.analysis == pytest.approx((20e-6) ** 2, rel=1e-9)
    assert check.expected == pytest.approx(check.analysis, rel=1e-3)
    assert check.passed(bound=3.0, spread_limit=0.06)

    # V1''s density doubled in the recursion alone moves the figure by its own share, far past the bound
    twice = dict(k, **{"V1'": 2 * k["V1'"]})
    powers, _ = on.flicker_time(analysis, twice, on.TEST_PERIODS, [on.SEED + n for n in range(on.TEST_RUNS)])
    moved = on.TimeCheck(float(powers.mean()), float(powers.std(ddof=1) / math.sqrt(len(powers))),
                         check.expected, check.analysis, len(powers), on.TEST_PERIODS)
    assert not moved.passed(bound=3.0, spread_limit=0.06)
    share = k["V1'"] * analysis.flicker_unit("V1'")
    assert moved.mean - check.mean == pytest.approx(share, rel=0.15)


def test_flicker_band_powers():
    centres, powers = on.flicker_band_powers(1 << 12, 2.0, 500.0, 20e3)
    assert powers.sum() == pytest.approx(2.0 * math.log(20e3 / 500.0), rel=1e-12)
    assert centres[1] == pytest.approx(FS / 4096, rel=1e-15)
    with pytest.raises(OtaNoiseError, match="too coarse"):
        on.flicker_band_powers(1 << 12, 2.0, 100.0, 20e3)
    with pytest.raises(OtaNoiseError, match="periods"):
        on.flicker_band_powers(2, 2.0, 1e5, 2e5)


@pytest.mark.parametrize("units", [{"A": 4.0, "B": 1.0}, {"B": 1.0, "A": 4.0}])
def test_pair_areas_follow_the_rms_gain(units):
    areas = on.pair_areas(units, target_uv=20.0, density_nv_um=800.0)
    assert areas["A"].device_um2 == pytest.approx(2 * areas["B"].device_um2, rel=1e-12)
    assert sum(p.power for p in areas.values()) == pytest.approx((20e-6) ** 2, rel=1e-12)
    # A pair of area A reads 2 rho^2 / A at 1 kHz, rho = 800 nV um: K = u-independent hand figure
    a = areas["A"]
    assert a.density_1k ** 2 == pytest.approx(2 * (800e-9) ** 2 / a.device_um2, rel=1e-12)
    # moving area from one pair to the other at the same total power costs area
    scale = 1.1
    rest = (20e-6) ** 2 - units["A"] * 2 * (800e-9) ** 2 * 1e3 / (a.device_um2 * scale)
    other = units["B"] * 2 * (800e-9) ** 2 * 1e3 / rest
    assert a.device_um2 * scale + other > a.device_um2 + areas["B"].device_um2


def test_bad_pair_areas():
    with pytest.raises(OtaNoiseError, match="no OTA"):
        on.pair_areas({})
    with pytest.raises(OtaNoiseError, match="flicker gain of A"):
        on.pair_areas({"A": 0.0})
    with pytest.raises(OtaNoiseError, match="flicker target"):
        on.pair_areas({"A": 1.0}, target_uv=-1.0)


# density arrays

def spectra_of(white=1e-16, k=0.0, **changes):
    result = {name: spectrum(white, k) for name in GMS}
    result.update(changes)
    return result


def test_a_flat_array_is_the_white_density(worst):
    white, flicker = on.spectrum_powers(worst, spectra_of(1e-16))
    expected = worst.white_powers(1e-16)
    for name in GMS:
        assert white[name] == pytest.approx(expected[name], rel=1e-12)
        assert abs(flicker[name]) < 1e-12 * expected[name]


def test_white_and_flicker_arrays(worst):
    white, flicker = on.spectrum_powers(worst, spectra_of(1e-16, 1e-12))
    expected = worst.white_powers(1e-16)
    for name in GMS:
        assert flicker[name] == pytest.approx(1e-12 * worst.flicker_unit(name), rel=5e-3)
        # the flicker tail above fs/2 adds a little to the folded part
        assert 1.0 < white[name] / expected[name] < 1.02


def test_a_doubled_source_reads_doubled_power(worst):
    once = on.spectrum_powers(worst, spectra_of(1e-16, 1e-12))
    freqs, density = spectrum(1e-16, 1e-12)
    twice = on.spectrum_powers(worst, spectra_of(1e-16, 1e-12, **{"V3": (freqs, 2 * density)}))
    for part in (0, 1):
        for name in GMS:
            factor = 2.0 if name == "V3" else 1.0
            assert twice[part][name] == pytest.approx(factor * once[part][name], rel=1e-9)


@pytest.mark.parametrize("order", [(2e-16, 1e-16), (1e-16, 2e-16)])
def test_the_floor_is_the_least_above_half_the_clock(order):
    freqs = np.array([1.0, 1e3, 6e5, 1e6, 1e7])
    density = np.array([1e-12, 1e-15, order[0], order[1], 3e-16])
    assert on.floor(freqs, density) == 1e-16
    # a lower value below fs/2 is no floor
    assert on.floor(freqs, np.array([1e-20, 1e-20, *density[2:]])) == 1e-16


@pytest.mark.parametrize("bad, says", [
    ((np.arange(5.0), np.ones(4)), "5 frequencies and 4 densities"),
    ((np.ones((2, 3)), np.ones((2, 3))), "one-dimensional"),
    (("a", "b"), "two arrays of numbers"),
    ((np.array([1.0, 2.0]), np.array([1.0, 2.0])), "fewer than 3"),
    ((np.array([0.5, 2.0, 1.0, 1e9]), np.full(4, 1e-16)), "rising"),
    ((np.array([0.5, 2.0, np.nan, 1e9]), np.full(4, 1e-16)), "rising"),
    ((np.array([0.5, 2.0, 3.0, 1e9]), np.array([1e-16, -1e-16, 1e-16, 1e-16])), "at 2 Hz is -1e-16"),
    ((np.array([0.5, 2.0, 3.0, 1e9]), np.array([1e-16, np.nan, 1e-16, 1e-16])), "at 2 Hz is nan"),
    ((np.array([0.5, 2.0, 3.0, 1e9]), np.array([1e-16, 0.0, 1e-16, 1e-16])), "not a positive number"),
    ((np.array([0.5, 2.0, 3.0, 1e9]), np.array([1e-16, np.inf, 1e-16, 1e-16])), "at 2 Hz is inf"),
    (spectrum(1e-16, start=2.0), "starts at 2 Hz"),
    (spectrum(1e-16, stop=1e7), "ends at 1e\\+07 Hz"),
])
def test_garbled_arrays_fail(worst, bad, says):
    with pytest.raises(OtaNoiseError, match=says):
        on.spectrum_powers(worst, spectra_of(**{"I4": bad}))


def test_a_missing_or_unknown_spectrum_fails(worst):
    spectra = spectra_of()
    del spectra["V5'"]
    with pytest.raises(OtaNoiseError, match="no noise spectrum for V5'"):
        on.spectrum_powers(worst, spectra)
    with pytest.raises(OtaNoiseError, match="which is no OTA"):
        on.spectrum_powers(worst, spectra_of(V9=spectrum(1e-16)))


@pytest.mark.parametrize("corners", [
    [("hot", 85.0, 1.0), ("cold", -40.0, 1.0)],
    [("cold", -40.0, 1.0), ("hot", 85.0, 1.0)],
])
def test_the_worst_corner_in_either_order(drawn, corners):
    network, unit = drawn
    spectra = spectra_of(1e-16, 1e-12)
    worst = on.worst_input_noise(network, corners, unit, spectra, GMS, 2e-12)
    totals = {c[0]: on.input_noise(network, unit, c, spectra, GMS, 2e-12).total_uv for c in corners}
    assert worst.corner == "hot"
    assert worst.total_uv == pytest.approx(max(totals.values()), rel=1e-12)
    assert totals["hot"] > totals["cold"]


def test_the_total_adds_kt_c_white_and_flicker(drawn):
    network, unit = drawn
    result = on.input_noise(network, unit, ("worst", 85.0, 0.9), spectra_of(1e-16, 1e-12), GMS, 0.0)
    ktc = noise.total_uv(noise.kt_c_sources(network, FS, Conditions(unit, 85.0, 0.9)))
    assert result.ktc == pytest.approx((ktc * 1e-6) ** 2, rel=1e-12)
    assert result.total_uv ** 2 == pytest.approx(ktc ** 2 + result.white_uv ** 2 + result.flicker_uv ** 2, rel=1e-12)
    with pytest.raises(OtaNoiseError, match="no corner"):
        on.worst_input_noise(network, [], unit, spectra_of(), GMS, 0.0)


# bad input

def test_bad_analysis_input(drawn):
    network, unit = drawn
    conditions = Conditions(unit, 85.0, 0.9)
    with pytest.raises(OtaNoiseError, match="no gm for I4"):
        on.Analysis(network, conditions, {n: g for n, g in GMS.items() if n != "I4"}, 0.0)
    with pytest.raises(OtaNoiseError, match="gm of V3"):
        on.Analysis(network, conditions, dict(GMS, V3=0.0), 0.0)
    with pytest.raises(OtaNoiseError, match="which is no OTA"):
        on.Analysis(network, conditions, dict(GMS, V9=1e-3), 0.0)
    with pytest.raises(OtaNoiseError, match="gate capacitance of I2"):
        on.Analysis(network, conditions, GMS, {**{n: 0.0 for n in GMS}, "I2": -1e-12})
    with pytest.raises(OtaNoiseError, match="gate capacitance of I2"):
        on.Analysis(network, conditions, GMS, {**{n: 0.0 for n in GMS}, "I2": math.nan})
    with pytest.raises(OtaNoiseError, match="not below the band edge"):
        on.Analysis(network, conditions, GMS, 0.0, low=20e3)


@pytest.mark.parametrize("x, gm, temp, says", [
    (0.0, 1e-3, 27.0, "X"), (1.0, -1e-3, 27.0, "gm"), (1.0, 1e-3, -300.0, "absolute zero"),
    (math.nan, 1e-3, 27.0, "X"), (True, 1e-3, 27.0, "X"),
])
def test_bad_white_density(x, gm, temp, says):
    with pytest.raises(OtaNoiseError, match=says):
        on.white_density(x, gm, temp)


def test_bad_powers():
    with pytest.raises(OtaNoiseError, match="no power"):
        on.total_uv()
    with pytest.raises(OtaNoiseError, match="noise power"):
        on.total_uv(1e-10, -1e-12)
    assert on.total_uv(3e-12, 4e-12) == pytest.approx(math.sqrt(7e-12) * 1e6, rel=1e-15)


def test_corners_are_the_captable_corners():
    corners = on.corners_of(kitmod.load())
    assert [c[0] for c in corners] == [captable.WORST[0]] + [c[0] for c in captable.CORNERS]
    assert corners[0][1:] == (85.0, pytest.approx(0.9, rel=1e-12))


def test_bad_flicker_runs(worst):
    k = {n: 1e-12 for n in GMS}
    with pytest.raises(OtaNoiseError, match="flicker K of V3"):
        on.flicker_time(worst, dict(k, V3=-1e-12), 1 << 12, [1])
    with pytest.raises(OtaNoiseError, match="every flicker K is zero"):
        on.flicker_time(worst, {n: 0.0 for n in GMS}, 1 << 12, [1])
    with pytest.raises(OtaNoiseError, match="no seed"):
        on.flicker_time(worst, k, 1 << 12, [])
    with pytest.raises(OtaNoiseError, match="too coarse"):
        on.flicker_time(worst, k, 1 << 12, [1])
    with pytest.raises(OtaNoiseError, match="runs"):
        on.flicker_check(worst, k, 1 << 20, 1)


@pytest.mark.parametrize("mean, spread, passed", [
    (1.0 + 2 * 0.02 * 0.999, 0.02, True),
    (1.0 + 2 * 0.02 * 1.001, 0.02, False),
    (1.0 - 2 * 0.02 * 1.001, 0.02, False),
    (1.0, 0.03 * 0.999, True),
    (1.0, 0.03 * 1.001, False),
    (math.nan, 0.02, False),
])
def test_the_time_check_just_inside_and_outside_its_bounds(mean, spread, passed):
    check = on.TimeCheck(mean, spread, 1.0, 1.0, 32, 1 << 20)
    assert check.passed() is passed


def test_without_ngspice_the_second_method_fails(gated, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(OtaNoiseError, match="not on PATH"):
        on.spice_comparison(gated, tmp_path)


# gm with the gate capacitance

def test_retargeted_gm(table):
    settling = on.settling_of(table, residual=3.979e-3)
    present, _ = on.present_gms(settling)
    assert on.retargeted_gms(settling, 0.0) == pytest.approx(present, rel=1e-9)
    gated = on.retargeted_gms(settling, 2e-12)
    tau = ota.time_constant_for(3.979e-3)
    slowest = []
    for phase, group in ota.PHASES.items():
        circuit = on.with_gates(ota.phase_circuit(settling.ladder, settling.levels, group,
                                                  ota.HOLDING.get(phase, ())), {n: 2e-12 for n in GMS})
        slowest.append(ota.slowest(ota.time_constants(circuit, {n: gated[n] for n in circuit.otas})))
    # phase 2 sets every gm, so its slowest mode is the target and phase 1 is faster
    assert slowest[0] == pytest.approx(tau, rel=1e-9)
    assert slowest[1] < tau
    for name in GMS:
        assert gated[name] > present[name]


# the OTAs' own transconductance over frequency

def flat_transconductances(analysis, factor=None, start=FS / 2, stop=1e9):
    freqs = np.geomspace(start, stop, 200)
    result = {}
    for name, gm in analysis.gms.items():
        values = np.full(len(freqs), gm, dtype=complex)
        if factor is not None:
            values = values * factor(freqs)
        result[name] = (freqs, values)
    return result


def test_a_transconductance_equal_to_gm_changes_nothing(worst):
    spectra = spectra_of(1e-16, 1e-12)
    plain = on.spectrum_powers(worst, spectra)
    same = on.spectrum_powers(worst, spectra, flat_transconductances(worst))
    for part in (0, 1):
        for name in GMS:
            assert same[part][name] == pytest.approx(plain[part][name], rel=1e-9)


def test_a_second_pole_keeps_one_loop_s_white_input_power():
    # A loop gain w_u / (s (1 + s / w_p)) closes into 1 / (1 + s / w_u + s^2 / (w_u w_p)), whose noise
    # bandwidth is w_u / 4 for any w_p, as for the single pole.
    analysis = one_integrator(1e-12)
    tau = analysis.loops["phase 2"].taus[0]
    corner = 2 / (2 * math.pi * tau)
    # Above the arrays' last frequency both keep the flat response, which would hold 1 % at 1 GHz.
    spectra = {"A": spectrum(1e-16, stop=1e11)}
    plain = on.spectrum_powers(analysis, spectra)[0]["A"]
    pole = flat_transconductances(analysis, lambda f: 1 / (1 + 1j * f / corner), stop=1e11)
    lagging = on.spectrum_powers(analysis, spectra, pole)[0]["A"]
    assert lagging == pytest.approx(plain, rel=1e-3)


def test_an_output_current_behind_a_second_pole_raises_the_power():
    # The same loop with its noise a white current at the output: referred through the falling
    # transconductance the density rises above the pole, and the loop no longer holds it back.
    analysis = one_integrator(1e-12)
    tau = analysis.loops["phase 2"].taus[0]
    corner = 2 / (2 * math.pi * tau)
    freqs, density = spectrum(1e-16)
    rising = density * np.abs(1 + 1j * freqs / corner) ** 2
    plain = on.spectrum_powers(analysis, {"A": (freqs, density)})[0]["A"]
    lagging = on.spectrum_powers(analysis, {"A": (freqs, rising)},
                                 flat_transconductances(analysis, lambda f: 1 / (1 + 1j * f / corner)))[0]["A"]
    assert lagging > 1.3 * plain


def test_responses_with_a_complex_gm_against_a_nodal_solve():
    analysis = one_integrator(1e-12)
    lp = analysis.loops["phase 2"]
    circuit = lp.circuit
    f, g = 2e6, 1e-3 * np.exp(-1j * math.radians(30))
    h = lp.responses([f], [[g]])[0, :, 0]
    # j w C v = i, the OTA driving -g (v_vg - e) into its output, e = 1
    vg, out = circuit.index(ota._ground("A")), circuit.index(ota._out("A"))
    y = 2j * math.pi * f * circuit.capacitance.astype(complex)
    y[out, vg] += g
    drive = np.zeros(len(circuit.nodes), dtype=complex)
    drive[out] = g
    assert h == pytest.approx(np.linalg.solve(y, drive), rel=1e-9)


def test_responses_refuse_a_wrong_shape(gated):
    lp = gated.loops["phase 2"]
    with pytest.raises(OtaNoiseError, match="shape"):
        lp.responses([1e6, 2e6], np.ones((2, len(lp.circuit.otas) + 1)))


def test_transconductance_interpolates_in_log_frequency():
    grid = np.array([1e6, 1e7])
    value = (np.array([1e5, 1e9]), np.array([1e-3 + 0j, 1e-3 - 4e-3j]))
    # 1e6 lies a quarter of the way in log frequency, 1e7 half way
    assert on.transconductance_at("A", value, grid) == pytest.approx([1e-3 - 1e-3j, 1e-3 - 2e-3j])


@pytest.mark.parametrize("value, says", [
    ((np.array([1e6, 1e8]), np.array([1e-3, 1e-3])), "covers"),
    ((np.array([1e5, 1e9]), np.array([1e-3, np.nan])), "not finite"),
    ((np.array([1e9, 1e5]), np.array([1e-3, 1e-3])), "not finite"),
    ((np.array([1e5, 1e9]), np.array([1e-3])), "same length"),
    ("none", "not two arrays"),
])
def test_bad_transconductance_fails(value, says):
    with pytest.raises(OtaNoiseError, match=says):
        on.transconductance_at("A", value, np.array([1e6, 1e7, 1e9]))


def test_a_missing_transconductance_fails(worst):
    partial = flat_transconductances(worst)
    del partial["I2"]
    with pytest.raises(OtaNoiseError, match="I2"):
        on.spectrum_powers(worst, spectra_of(1e-16), partial)
