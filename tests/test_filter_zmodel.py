"""The z-domain model: bilinear cross-check, prototype figures, time domain and input checks."""

import math

import numpy as np
import pytest

from misolt.filter import bitas, prototype, zmodel
from misolt.filter.prototype import CC052548
from misolt.filter.zmodel import Branch, ModelError, Network, ZModel

DESIGNS = [("SBLP1", 3.4e3, 32e3), ("bitas_lowpass", 20e3, 1.024e6)]


@pytest.fixture(scope="module")
def analysis():
    return prototype.analyse(CC052548)


@pytest.mark.parametrize("name, fc, fs", DESIGNS)
def test_bilinear_lc_agrees(name, fc, fs):
    model = zmodel.design(CC052548, fc, fs)
    t = bitas.warp(fc, fs)
    # fs/2 is the bilinear map's own zero, so the grid stops short of it
    freqs = np.linspace(0, fs / 2, 20001)[:-1]
    ours = model.output_response(freqs)
    lc = zmodel.lc_bilinear(CC052548, t, freqs, fs)
    keep = np.abs(lc) > 1e-9
    diff_db = np.abs(20 * np.log10(np.abs(ours[keep]) / np.abs(lc[keep])))
    assert diff_db.max() < 1e-6
    assert np.abs(ours - lc).max() < 1e-12


@pytest.mark.parametrize("name, fc, fs", DESIGNS)
def test_model_figures_against_prototype(name, fc, fs, analysis):
    model = zmodel.design(CC052548, fc, fs)
    t = bitas.warp(fc, fs)
    edge = fs / math.pi * math.atan(analysis.stopband_edge * t)
    assert model.dc_gain() == pytest.approx(0.5, abs=1e-12)
    assert model.dc_gain() == pytest.approx(analysis.dc_gain, abs=1e-12)
    assert model.passband_ripple_db(fc) == pytest.approx(analysis.ripple_db, abs=1e-6)
    assert model.passband_ripple_db(fc) == pytest.approx(0.28, abs=0.005)
    assert model.stopband_loss_db(edge)[1] == pytest.approx(analysis.stopband_loss_db, abs=1e-6)
    assert model.stopband_loss_db(edge)[1] == pytest.approx(41.2, abs=0.05)


def test_block_design_edge_and_peaks():
    model = zmodel.design(CC052548, 20e3, 1.024e6)
    analysis = prototype.analyse(CC052548)
    edge = 1.024e6 / math.pi * math.atan(analysis.stopband_edge * bitas.warp(20e3, 1.024e6))
    assert edge == pytest.approx(26.9e3, abs=50)
    peaks = {name: peak for name, (_, peak) in model.peaks().items()}
    expected = {"V1'": 0.877, "I2": 2.80, "V3": 0.880, "I4": 2.84, "V5'": 0.500}
    for name, value in expected.items():
        assert peaks[name] == pytest.approx(value, abs=0.006)
    # slowest pole pair near 20.56 kHz with |z| = 0.990
    slowest = max(model.poles(), key=abs)
    assert abs(slowest) == pytest.approx(0.990, abs=5e-4)
    assert abs(np.angle(slowest)) / (2 * np.pi) * 1.024e6 == pytest.approx(20.56e3, abs=50)


def test_impulse_response_transforms_to_the_frequency_response():
    model = zmodel.design(CC052548, 20e3, 1.024e6)
    count = 6000  # |z| = 0.990 decays below 1e-24 over 6000 periods
    h = model.impulse(count)
    freqs = np.array([0.0, 5e3, 20e3, 26.9e3, 100e3])
    n = np.arange(count)
    dtft = np.array([[np.sum(row * np.exp(-2j * np.pi * f / 1.024e6 * n)) for f in freqs] for row in h])
    assert np.abs(dtft - model.response(freqs)).max() < 1e-9


def test_output_for_a_given_sequence():
    model = zmodel.design(CC052548, 20e3, 1.024e6)
    u = np.ones(4000)
    out = model.output(u)
    # a step settles at the DC gain; the first sample is the direct path alone
    assert out[-1] == pytest.approx(0.5, abs=1e-9)
    assert model.simulate(np.zeros(10)).any() == False  # noqa: E712
    first = model.simulate(np.array([1.0]))[:, 0]
    assert first == pytest.approx(np.linalg.solve(model.m, model.p), abs=1e-15)


@pytest.mark.parametrize("values", [[0.2, 0.9, 0.5], [0.9, 0.2, 0.5], [0.5, 0.2, 0.9]],
                         ids=["middle", "first", "last"])
def test_greatest_on_in_every_order(values):
    from misolt.filter.extrema import greatest_on, least_on
    grid = [0.0, 1.0, 2.0]
    table = dict(zip(grid, values))

    def func(x):
        # piecewise linear through the table, so the polished extremum is a grid point
        return float(np.interp(x, grid, values))

    assert greatest_on(func, grid)[1] == pytest.approx(max(values))
    assert least_on(func, grid)[1] == pytest.approx(min(values))
    assert table[min(grid, key=lambda g: abs(g - greatest_on(func, grid)[0]))] == max(values)


def test_node_peaks_pick_each_nodes_own_greatest():
    # two uncoupled integrators: a lossy one (peak at DC) and a resonance-free high-pass-like one
    net = Network({"A": 1.0, "B": 1.0},
                  (Branch("A", "A", 1.0, "direct", -1), Branch("A", "VIN", 1.0, "direct", +1),
                   Branch("B", "B", 1.0, "direct", -1), Branch("B", "VIN", 1.0, "unswitched", +1)),
                  output="A")
    model = ZModel(net, 1e3)
    peaks = model.peaks()
    # A: 2y - y q = u at q = 1 gives 1 at DC, falling to 1/3 at fs/2
    assert peaks["A"][0] == pytest.approx(0.0, abs=1e-6)
    assert peaks["A"][1] == pytest.approx(1.0, abs=1e-12)
    # B: (2 - q) y = (1 - q) u gives 0 at DC and 2/3 at fs/2
    assert peaks["B"][0] == pytest.approx(500.0, abs=1e-3)
    assert peaks["B"][1] == pytest.approx(2 / 3, abs=1e-9)


@pytest.mark.parametrize("change, says", [
    (dict(op="held"), "op 'held'"),
    (dict(sign=2), "sign 2"),
    (dict(source="V9"), "comes from 'V9'"),
    (dict(into="V9"), "goes into 'V9'"),
    (dict(coefficient=-1.0), "not a positive number"),
    (dict(coefficient="1.0"), "not a number"),
])
def test_network_refuses_bad_branch(change, says):
    values = dict(into="A", source="VIN", coefficient=1.0, op="direct", sign=1)
    values.update(change)
    with pytest.raises(ModelError, match=says):
        Network({"A": 1.0}, (Branch(**values),), output="A")


@pytest.mark.parametrize("fs", [0, -1e6, math.nan, "1e6"])
def test_model_refuses_bad_clock(fs):
    with pytest.raises(ModelError, match="fs = .* is not a positive clock frequency"):
        ZModel(zmodel.ladder(bitas.alphas(CC052548, 0.3)), fs)


def test_model_refuses_frequency_outside_band():
    model = zmodel.design(CC052548, 20e3, 1.024e6)
    with pytest.raises(ModelError, match="outside 0 to fs/2"):
        model.response([600e3])
    with pytest.raises(ModelError, match="non-empty finite"):
        model.simulate([1.0, math.nan])


def test_finite_gain_by_hand_on_one_integrator():
    # a lossy integrator C (1 - q) y = -c y + u with c = 1, C = 1: ideal DC gain 1 / c = 1.
    # With gain A the virtual ground holds -y/A, which adds (2 + C (1 - q)) y / A (two switched
    # branches of 1, the damping and the input), so at DC y (1 + 2/A) = u and the gain is A / (A + 2).
    net = Network({"A": 1.0}, (Branch("A", "A", 1.0, "direct", -1), Branch("A", "VIN", 1.0, "direct", +1)),
                  output="A")
    for gain in (10.0, 1000.0):
        model = ZModel(net, 1e3, gain=gain)
        assert model.dc_gain() == pytest.approx(gain / (gain + 2), rel=1e-12)
    assert net.vg_weights("A") == (2.0, 1.0)


def test_injection_into_one_integrator_by_hand():
    # the same integrator with a charge w injected: (2 - q) y = w, so 1 at DC and 1/3 at fs/2
    net = Network({"A": 1.0}, (Branch("A", "A", 1.0, "direct", -1), Branch("A", "VIN", 1.0, "direct", +1)),
                  output="A")
    model = ZModel(net, 1e3)
    response = model.injection_response([0.0, 500.0], "A")[0]
    assert response == pytest.approx([1.0, 1 / 3], abs=1e-12)
    # a voltage at the virtual ground comes in through (2 + 1 (1 - q)): 2 / 1 at DC and (2 + 2) / 3 at fs/2
    response = model.injection_response([0.0, 500.0], "A", net.vg_weights("A"))[0]
    assert response == pytest.approx([2.0, 4 / 3], abs=1e-12)


@pytest.mark.parametrize("gain", [0, -1e3, math.inf, "1e3"])
def test_bad_gain_is_refused(gain):
    with pytest.raises(ModelError, match="gain"):
        ZModel(zmodel.ladder(bitas.alphas(CC052548, 0.3)), 1e6, gain=gain)
