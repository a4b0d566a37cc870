"""OTA targets: the gain and settling searches, the lag model by hand, slowest picks and bad inputs."""

import io
import math

import numpy as np
import pytest

from misolt.filter import ota, zmodel
from misolt.filter.ota import TargetError
from misolt.filter.zmodel import Branch, Network, ZModel

FS = ota.FS_HZ


@pytest.fixture(scope="module")
def ladder():
    return ota.scaled_ladder()


@pytest.fixture(scope="module")
def levels(ladder):
    return ota.levels_for_totals(ladder, ota.REVIEW_TOTALS_F)


def lossy():
    # C (1 - q) y = -c y + u with C = c = 1
    return Network({"A": 1.0}, (Branch("A", "A", 1.0, "direct", -1), Branch("A", "VIN", 1.0, "direct", +1)),
                   output="A")


def single(feedback=10.0, at_ground=5.0):
    return Network({"A": feedback}, (Branch("A", "VIN", at_ground, "direct", +1),), output="A")


def pair():
    # two integrators that share no capacitor in a phase in which both take charge
    return Network({"A": 10.0, "B": 20.0}, (Branch("A", "VIN", 5.0, "direct", +1),
                                            Branch("B", "A", 5.0, "delayed", +1)), output="B")


# DC gain

def test_gain_target_holds(ladder):
    gain = ota.gain_for_share(ladder, FS)
    assert ota.gain_deviation_db(ladder, FS, gain) == pytest.approx(ota.GAIN_SHARE_DB, abs=1e-5)
    assert ota.gain_deviation_db(ladder, FS, gain / 10 ** (0.5 / 20)) > ota.GAIN_SHARE_DB
    assert ota.db(gain) == pytest.approx(70.67, abs=0.01)
    assert ota.gain_deviation_db(ladder, FS, 10 ** 3.5) == pytest.approx(0.0540, abs=1e-4)


def test_gain_just_past_the_limit_either_side(ladder):
    gain = ota.gain_for_share(ladder, FS)
    assert ota.gain_deviation_db(ladder, FS, gain * 10 ** (0.01 / 20)) < ota.GAIN_SHARE_DB
    assert ota.gain_deviation_db(ladder, FS, gain / 10 ** (0.01 / 20)) > ota.GAIN_SHARE_DB


def test_one_integrator_alone_needs_less_gain_than_all(ladder):
    every = ota.gain_for_share(ladder, FS)
    for name in ("V1'", "I4"):
        alone = ota.gain_for_share(ladder, FS, names=(name,))
        assert alone < every
        gains = {n: alone for n in (name,)}
        assert ota.gain_deviation_db(ladder, FS, gains) == pytest.approx(ota.GAIN_SHARE_DB, abs=1e-5)


def test_gain_target_of_one_lossy_integrator_by_hand():
    # DC gain A / (A + 2) against 1, so 20 log(1 + 2/A) = 0.05 dB at A = 2 / (10 ** 0.0025 - 1); a
    # passband of fs/1000 leaves its largest deviation at DC
    net = lossy()
    hand = 2 / (10 ** (ota.GAIN_SHARE_DB / 20) - 1)
    assert ota.gain_for_share(net, 1e3, fc=1.0) == pytest.approx(hand, rel=1e-4)
    assert ota.gain_deviation_db(net, 1e3, 100.0, fc=1.0) == pytest.approx(20 * math.log10(1.02), rel=1e-4)


@pytest.mark.parametrize("share", [0, -0.05, math.nan, "0.05", True])
def test_bad_gain_share_is_refused(ladder, share):
    with pytest.raises(TargetError, match="gain share"):
        ota.gain_for_share(ladder, FS, share_db=share)


def test_gain_search_refuses_bad_names_and_out_of_range_shares(ladder):
    with pytest.raises(TargetError, match="no integrator"):
        ota.gain_for_share(ladder, FS, names=("V9",))
    with pytest.raises(TargetError, match="no integrator"):
        ota.gain_for_share(ladder, FS, names=())
    with pytest.raises(TargetError, match="outside"):
        ota.gain_for_share(ladder, FS, share_db=100.0)
    with pytest.raises(TargetError, match="above fs/2"):
        ota.gain_deviation_db(ladder, FS, 1e3, fc=FS)


# settling residual

def test_update_reaches_one_minus_eps_of_its_target():
    eps = 0.1
    model = ZModel(ota.settled_network(lossy(), {"A": eps}), 1e3)
    y = model.simulate(np.ones(3))[0]
    # y* = (C y_old + u) / (C + c) with C = c = 1 and u = 1
    previous = 0.0
    for value in y:
        target = (previous + 1.0) / 2
        assert value - previous == pytest.approx((1 - eps) * (target - previous), rel=1e-12)
        previous = value
    assert model.dc_gain() == pytest.approx(1.0, rel=1e-12)


def test_residual_target_holds_and_either_side(ladder):
    eps = ota.residual_for_share(ladder, FS)
    every = list(ladder.integrators)
    assert eps == pytest.approx(3.979e-3, rel=1e-3)
    assert ota.settling_deviation_db(ladder, FS, {n: eps for n in every}) == pytest.approx(
        ota.SETTLING_SHARE_DB, abs=1e-6)
    assert ota.settling_deviation_db(ladder, FS, {n: eps * 1.01 for n in every}) > ota.SETTLING_SHARE_DB
    assert ota.settling_deviation_db(ladder, FS, {n: eps / 1.01 for n in every}) < ota.SETTLING_SHARE_DB


@pytest.mark.parametrize("eps", [1.0, -0.01, math.nan, "0.01"])
def test_bad_residual_is_refused(eps):
    with pytest.raises(TargetError, match="residual"):
        ota.settled_network(lossy(), {"A": eps})


def test_residual_refusals(ladder):
    with pytest.raises(TargetError, match="no integrator"):
        ota.settled_network(lossy(), {"V9": 0.01})
    with pytest.raises(TargetError, match="outside"):
        ota.residual_for_share(ladder, FS, share_db=100.0)
    for residual in (0, 1, "0.01"):
        with pytest.raises(TargetError, match="residual"):
            ota.time_constant_for(residual)
    assert ota.time_constant_for(math.exp(-4), 400e-9) == pytest.approx(100e-9, rel=1e-12)


# lag model

def test_single_ota_time_constant_by_hand():
    # C_F = 10 pF, C_in = 5 pF, C_L = 2 pF: beta = 2/3, C_eff = 2 + 10 * 5 / 15 pF, tau = C_eff / (beta gm)
    circuit = ota.phase_circuit(single(), {"A": 1e-12}, ("A",), output_load=2e-12)
    beta, c_eff = ota.isolated(circuit, "A")
    assert beta == pytest.approx(2 / 3, rel=1e-12)
    assert c_eff == pytest.approx(2e-12 + 50e-12 / 15, rel=1e-12)
    hand = (2e-12 + 50e-12 / 15) / (2 / 3 * 1e-3)
    assert ota.time_constants(circuit, {"A": 1e-3}) == pytest.approx([hand], rel=1e-9)
    assert ota.gms_for(circuit, hand)["A"] == pytest.approx(1e-3, rel=1e-9)
    assert ota.step_residual(circuit, {"A": 1e-3}, 400e-9) == pytest.approx(math.exp(-400e-9 / hand), rel=1e-6)


@pytest.mark.parametrize("gms", [{"A": 1e-3, "B": 3e-3}, {"A": 3e-3, "B": 1e-3}])
def test_slowest_mode_is_picked_in_either_order(gms):
    net = pair()
    circuit = ota.phase_circuit(net, {"A": 1e-12, "B": 1e-12}, ("A", "B"), output_load=0)
    # B's delayed branch samples A in the other phase, so it loads neither output here
    alone = {"A": (50e-12 / 15) / (2 / 3 * gms["A"]), "B": (100e-12 / 25) / (0.8 * gms["B"])}
    taus = ota.time_constants(circuit, gms)
    assert taus == pytest.approx(sorted(alone.values(), reverse=True), rel=1e-9)
    assert ota.slowest(taus[::-1]) == pytest.approx(max(alone.values()), rel=1e-9)
    residual = ota.step_residual(circuit, gms, 200e-9)
    assert residual == pytest.approx(math.exp(-200e-9 / max(alone.values())), rel=1e-6)


def test_sampling_and_holding_loads_by_hand(ladder, levels):
    # B takes charge in the other phase, so its delayed branch samples A here: 5 units at B's level
    circuit = ota.phase_circuit(pair(), {"A": 1e-12, "B": 2e-12}, ("A",), output_load=0)
    assert ota.isolated(circuit, "A")[1] == pytest.approx(10e-12 + 50e-12 / 15, rel=1e-12)
    # I2 holds in phase 2 with only its integrating capacitor at its virtual ground, and drives its
    # direct branches into V1' and V3
    circuit = ota.phase_circuit(ladder, levels, ota.PHASES["phase 2"], ota.HOLDING["phase 2"])
    beta, c_eff = ota.isolated(circuit, "I2")
    drives = sum(levels[b.into] * b.coefficient for b in ladder.branches if b.source == "I2")
    assert beta == pytest.approx(1.0, abs=1e-12)
    assert c_eff == pytest.approx(drives, rel=1e-12)


def test_slowest_of_unequal_values_in_both_orders():
    assert ota.slowest([1e-9, 3e-9]) == 3e-9
    assert ota.slowest([3e-9, 1e-9]) == 3e-9


def test_coupling_slows_the_node_network(ladder, levels):
    circuit = ota.phase_circuit(ladder, levels, ota.PHASES["phase 2"])
    gms = ota.gms_for(circuit, 100e-9)
    alone = [ota.isolated(circuit, n)[1] / (ota.isolated(circuit, n)[0] * gms[n]) for n in circuit.otas]
    assert max(alone) == pytest.approx(min(alone), rel=1e-9)
    assert ota.slowest(ota.time_constants(circuit, gms)) == pytest.approx(100e-9, rel=1e-9)
    assert max(alone) < 0.6 * 100e-9
    assert ota.isolated(circuit, "V3")[0] == pytest.approx(0.729, abs=1e-3)


@pytest.mark.parametrize("order", [("phase 2", "phase 1"), ("phase 1", "phase 2")])
def test_greater_gm_of_two_phases_is_kept_in_either_order(ladder, levels, order):
    phases = {phase: ota.PHASES[phase] for phase in order}
    targets, _ = ota.settling_targets(ladder, levels, 4e-3, phases=phases, holding=ota.HOLDING)
    row = {t.name: t for t in targets}
    assert row["I2"].phase == "phase 2"
    circuits = {phase: ota.phase_circuit(ladder, levels, ota.PHASES[phase], ota.HOLDING.get(phase, ()))
                for phase in order}
    tau = ota.time_constant_for(4e-3)
    asked = [ota.gms_for(circuit, tau)["I2"] for circuit in circuits.values()]
    assert row["I2"].gm == pytest.approx(max(asked), rel=1e-12)
    assert min(asked) < 0.5 * max(asked)


def test_review_levels_sum_to_the_totals(ladder, levels):
    from misolt.filter import scaling
    for name, total in ota.REVIEW_TOTALS_F.items():
        assert levels[name] * sum(scaling.capacitors_of(ladder, name)) == pytest.approx(total, rel=1e-12)


def test_bad_loads_are_refused(ladder, levels):
    with pytest.raises(TargetError, match="no drawn capacitance"):
        ota.levels_for_totals(ladder, {"V1'": 33e-12})
    with pytest.raises(TargetError, match="drawn capacitance of V1'"):
        ota.levels_for_totals(ladder, dict(ota.REVIEW_TOTALS_F, **{"V1'": -1e-12}))
    with pytest.raises(TargetError, match="which is no integrator"):
        ota.levels_for_totals(ladder, dict(ota.REVIEW_TOTALS_F, V9=1e-12))
    with pytest.raises(TargetError, match="no integrator settles"):
        ota.phase_circuit(ladder, levels, ())
    with pytest.raises(TargetError, match="is no integrator"):
        ota.phase_circuit(ladder, levels, ("V9",))
    with pytest.raises(TargetError, match="both settles and holds"):
        ota.phase_circuit(ladder, levels, ("I2",), ("I2",))
    with pytest.raises(TargetError, match="no impedance level"):
        ota.phase_circuit(ladder, {"V1'": 1e-12}, ("V1'",))
    with pytest.raises(TargetError, match="output load"):
        ota.phase_circuit(ladder, levels, ota.PHASES["phase 2"], output_load=-2e-12)


def test_bad_gm_and_floating_nodes_are_refused(levels, ladder):
    circuit = ota.phase_circuit(ladder, levels, ota.PHASES["phase 1"])
    with pytest.raises(TargetError, match="no gm for I4"):
        ota.time_constants(circuit, {"I2": 1e-4})
    with pytest.raises(TargetError, match="gm of I2"):
        ota.time_constants(circuit, {"I2": 0.0, "I4": 1e-4})
    # an integrator with nothing at its virtual ground and no load leaves its nodes without a capacitor to ground
    bare = Network({"A": 1.0}, (), output="A")
    with pytest.raises(TargetError, match="singular"):
        ota.time_constants(ota.phase_circuit(bare, {"A": 1e-12}, ("A",), output_load=0), {"A": 1e-3})


def test_report_prints_every_section(ladder):
    out = io.StringIO()
    ota.report(ladder, out=out)
    text = out.getvalue()
    for heading in ("DC gain for a 0.05 dB gain share", "Settling residual for a 0.08 dB settling share",
                    "capacitor table", "holding OTAs ideal", "I2 and I4 holding in phase 2", "OTAs in all"):
        assert heading in text
    assert "70.67 dB" in text


# the targets' loads at the ss corner

def test_ss_totals_take_the_wcs_capacitance():
    from misolt import kit as kitmod
    factor = kitmod.cap_corner_factor("wcs")
    assert factor == pytest.approx(1.1, rel=0.02)
    typical, ss = ota.table_totals(), ota.ss_totals()
    assert set(ss) == set(typical)
    for name in typical:
        assert ss[name] == pytest.approx(typical[name] * factor, rel=1e-12)


@pytest.mark.parametrize("factor", [0.0, -1.1, float("nan")])
def test_table_totals_refuse_a_bad_factor(factor):
    with pytest.raises(ota.TargetError):
        ota.table_totals(factor)
