"""Hand calculations of the reference transmission gate against ngspice on the kit's models."""

import math
import re

import pytest

from misolt.measure import ngspice
from misolt.measure import tgate_hand as hand
from misolt.measure.tgate_hand import HandError

# tt, 27 C, 3.3 V, input at VCM
PROCESS, VDD, TEMP = "tt", 3.3, 27.0
VIN = VDD / 2


@pytest.fixture(scope="module")
def ron_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tgate_hand_ron")
    output = ngspice.run(hand.ron_deck(ngspice.kit_header(PROCESS, VDD, TEMP), VIN), folder)
    return hand.parse_values(output, hand.RON_FIGURES)


@pytest.fixture(scope="module")
def charge_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tgate_hand_charge")
    output = ngspice.run(hand.charge_deck(ngspice.kit_header(PROCESS, VDD, TEMP), VIN), folder)
    return hand.parse_values(output, hand.CHARGE_FIGURES)


def kps(values, sizes=hand.REFERENCE):
    kp_n = hand.linear_kp(values["ids_kn"], sizes.nmos_width, sizes.length, VDD / 2, values["vt_kn"])
    kp_p = hand.linear_kp(values["ids_kp"], sizes.pmos_width, sizes.length, VDD / 2, values["vt_kp"])
    return kp_n, kp_p


# on-resistance at VCM

def test_ron_from_gds_matches_dvdi(ron_values):
    measured = ron_values["ron_dvdi"]
    from_gds = hand.gds_ron(ron_values["gds_n"], ron_values["gds_p"])
    agreement = hand.ratio(measured, from_gds)
    print(f"R_on at {VIN:g} V, tt: dV/dI {measured:.1f} ohm, 1/(gds_n + gds_p) {from_gds:.1f} ohm, "
          f"ratio {agreement:.4f}")
    assert hand.within_tolerance(agreement, hand.GDS_TOLERANCE)


def test_ron_from_square_law(ron_values):
    kp_n, kp_p = kps(ron_values)
    estimate = hand.square_law_ron(kp_n, kp_p, ron_values["vt_n"], ron_values["vt_p"], VDD, VIN)
    measured = ron_values["ron_dvdi"]
    agreement = hand.ratio(measured, estimate)
    print(f"kp_n {kp_n:.4g} A/V2, kp_p {kp_p:.4g} A/V2 (model, linear region at |vgs| = {VDD / 2:g} V, vsb = 0); "
          f"vt_n {ron_values['vt_n']:.4f} V, |vt_p| {ron_values['vt_p']:.4f} V (model, at the bias); "
          f"square law {estimate:.1f} ohm against dV/dI {measured:.1f} ohm, ratio {agreement:.4f}")
    assert hand.within_tolerance(agreement, hand.SQUARE_LAW_TOLERANCE)


def test_kp_is_below_the_zero_field_value(ron_values):
    # uo of sg13g2_hv_nmos_psp (sg13g2_moshv_mod.lib) times Cox; field and series resistance only lower it
    zero_field = 0.046687 * hand.oxide_capacitance(ron_values["tox_n"])
    kp_n = kps(ron_values)[0]
    assert 0.5 * zero_field < kp_n < zero_field


# charge injected as the gate opens

def test_nmos_charge_against_half_channel(charge_values):
    cox = hand.oxide_capacitance(charge_values["tox_n"])
    measured = hand.HOLD_CAPACITANCE * (charge_values["v_nmos"] - VIN)
    overlap = hand.nmos_overlap_charge(charge_values["cov_n"], VIN, charge_values["vt_n"])
    channel = hand.nmos_channel_half(cox, VDD, VIN, charge_values["vt_n"])
    agreement = hand.ratio(measured - overlap, channel)
    print(f"NMOS alone at {VIN:g} V, tt: {measured * 1e15:.3f} fC on the hold capacitor, "
          f"overlap {overlap * 1e15:.3f} fC, half channel {channel * 1e15:.3f} fC, "
          f"(measured - overlap) / half channel {agreement:.3f}, "
          f"measured / (half channel + overlap) {hand.ratio(measured, channel + overlap):.3f}")
    assert measured < 0
    assert hand.within_factor(agreement, hand.CHARGE_FACTOR)


def test_whole_gate_charge_partly_cancels(charge_values):
    nmos = hand.HOLD_CAPACITANCE * (charge_values["v_nmos"] - VIN)
    gate = hand.HOLD_CAPACITANCE * (charge_values["v_gate"] - VIN)
    print(f"whole gate at {VIN:g} V, tt: {gate * 1e15:.3f} fC against {nmos * 1e15:.3f} fC of the NMOS alone")
    assert math.isfinite(gate)
    assert abs(gate) < abs(nmos)


# formulas

def test_oxide_capacitance_of_the_hv_nmos():
    # 3.9 * 8.854e-12 / 7.4256e-9
    assert hand.oxide_capacitance(7.4256e-9) == pytest.approx(4.6503e-3, rel=1e-4)


@pytest.mark.parametrize("tox", [0.0, -7e-9, float("nan")])
def test_oxide_capacitance_refuses_bad_thickness(tox):
    with pytest.raises(HandError, match="not positive"):
        hand.oxide_capacitance(tox)


def test_linear_kp_inverts_the_linear_law():
    kp = 1.7e-4
    ids = kp * 4 / 0.45 * (1.65 - 0.64 - 0.025) * 0.05
    assert hand.linear_kp(ids, 4, 0.45, 1.65, 0.64) == pytest.approx(kp, rel=1e-12)


def test_linear_kp_refuses_a_device_below_threshold():
    with pytest.raises(HandError, match="not above vt"):
        hand.linear_kp(1e-6, 4, 0.45, 0.6, 0.64)


def test_square_law_adds_both_devices():
    # 1e-4 * 10 * 0.5 + 5e-5 * 20 * 0.25 = 0.5 mS + 0.25 mS
    sizes = hand.Sizes(nmos_width=4.5, pmos_width=9.0, length=0.45, fingers=2)
    ron = hand.square_law_ron(1e-4, 5e-5, 0.8, 0.95, 2.5, 1.2, sizes)
    assert ron == pytest.approx(1 / 0.75e-3, rel=1e-12)


def test_square_law_with_one_device_off():
    sizes = hand.Sizes(nmos_width=4.5, pmos_width=9.0, length=0.45, fingers=2)
    assert hand.square_law_ron(1e-4, 5e-5, 0.8, 1.5, 2.5, 1.2, sizes) == pytest.approx(1 / 0.5e-3, rel=1e-12)


def test_square_law_refuses_a_gate_that_does_not_conduct():
    with pytest.raises(HandError, match="neither device conducts"):
        hand.square_law_ron(1e-4, 5e-5, 1.5, 1.5, 2.5, 1.2)


def test_half_channel_charge():
    # 4 um * 0.45 um * 4.65e-3 F/m2 * 0.74 V / 2, electrons
    charge = hand.nmos_channel_half(4.65e-3, 3.3, 1.65, 0.91)
    assert charge == pytest.approx(-4e-6 * 0.45e-6 * 4.65e-3 * 0.74 / 2, rel=1e-12)


def test_overlap_charge():
    assert hand.nmos_overlap_charge(1.4e-15, 1.65, 0.91) == pytest.approx(-1.4e-15 * 2.56, rel=1e-12)


# bounds catch a factor of two and a swapped sign

@pytest.mark.parametrize("tolerance", [hand.GDS_TOLERANCE, hand.SQUARE_LAW_TOLERANCE])
@pytest.mark.parametrize("value, inside", [(1.0, True), (2.0, False), (0.5, False), (-1.0, False),
                                           (float("nan"), False)])
def test_tolerance_catches_gross_errors(tolerance, value, inside):
    assert hand.within_tolerance(value, tolerance) is inside


@pytest.mark.parametrize("value, inside", [(1.0, True), (1.49, True), (0.68, True), (1.51, False), (0.66, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_charge_factor_catches_gross_errors(value, inside):
    assert hand.within_factor(value, hand.CHARGE_FACTOR) is inside


@pytest.mark.parametrize("measured, estimate", [(1.0, 0.0), (float("inf"), 1.0), (1.0, float("nan"))])
def test_ratio_refuses_what_cannot_be_compared(measured, estimate):
    with pytest.raises(HandError, match="cannot compare"):
        hand.ratio(measured, estimate)


# decks and their logs

def test_decks_use_the_reference_sizes():
    header = ngspice.kit_header(PROCESS, VDD, TEMP)
    for deck in (hand.ron_deck(header, VIN), hand.charge_deck(header, VIN)):
        assert ".lib cornerMOShv.lib mos_tt" in deck
        assert "set num_threads=1" in deck
        devices = re.findall(r"^X\w+ .* (sg13_hv_[np]mos) w=(\S+) l=(\S+) ng=(\d+)$", deck, re.M)
        assert devices
        for kind, width, length, fingers in devices:
            expected = hand.REFERENCE.nmos_width if kind == "sg13_hv_nmos" else hand.REFERENCE.pmos_width
            assert (width, length, fingers) == (f"{expected:g}u", f"{hand.REFERENCE.length:g}u",
                                                str(hand.REFERENCE.fingers))


@pytest.mark.parametrize("text, message", [
    ("vt_n = 0.91\ntox_n = 7.4e-9\nv_nmos = 1.64\nv_gate = 1.65\n", "no line 'cov_n = number'"),
    ("vt_n = 0.91\ncov_n = 1.4e-15\ntox_n = 7.4e-9\nv_nmos = 1.64\nv_gate = 1.65\nvt_n = 0.92\n", "vt_n is printed twice"),
    ("vt_n = O.91\ncov_n = 1.4e-15\ntox_n = 7.4e-9\nv_nmos = 1.64\nv_gate = 1.65\n", "vt_n = 'O.91' in the ngspice log is not a number"),
    ("vt_n = 0.91\ncov_n = 1.4e-15\ntox_n = 7.4e-9\nv_nmos = nan\nv_gate = 1.65\n", "v_nmos = nan in the ngspice log is not finite"),
], ids=["missing", "twice", "garbled", "nan"])
def test_bad_log_names_the_value(text, message):
    with pytest.raises(HandError, match=re.escape(message)):
        hand.parse_values(text, hand.CHARGE_FIGURES)


def test_run_fails_without_the_kits_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.kitmod, "KIT_NAME", "nokit")
    with pytest.raises(ngspice.SpiceError, match="nokit.*spiceinit is missing"):
        ngspice.run("* empty\n.end\n", tmp_path)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* bad vector\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError, match="ngspice reported"):
        ngspice.run(deck, tmp_path)
    assert (tmp_path / "run.log").is_file()
