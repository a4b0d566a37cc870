"""The filter's capacitor table: scaling, levels, remainders, budgets and its view."""

from pathlib import Path

import numpy as np
import pytest

from misolt import kit as kitmod
from misolt import sweeps
from misolt.filter import captable, scaling, zmodel
from misolt.filter.captable import TableError

ROOT = Path(__file__).resolve().parent.parent
FS = captable.FS_HZ


@pytest.fixture(scope="module")
def table():
    return captable.design()


def test_scaling_keeps_the_response_and_levels_every_peak():
    from misolt.filter import bitas, prototype
    network, factors = captable.block_network()
    ladder = zmodel.ladder(bitas.alphas(prototype.CC052548, bitas.warp(20e3, FS)))
    freqs = np.linspace(0, FS / 2, 4001)[:-1]
    before = zmodel.ZModel(ladder, FS).output_response(freqs)
    after = zmodel.ZModel(network, FS).output_response(freqs)
    keep = np.abs(before) > 1e-12
    # VOUT is V5' itself after scaling, so it carries V5''s factor of 2 over the prototype's response
    assert factors["V5'"] == pytest.approx(2.0, rel=1e-9)
    assert np.abs(20 * np.log10(np.abs(after[keep]) / np.abs(2 * before[keep]))).max() < 1e-9
    for peak in scaling.node_peaks(network, FS).values():
        assert peak == pytest.approx(1.0, abs=1e-6)


def test_levels_keep_the_response(table):
    network, _ = captable.block_network()
    assert captable.passband_deviation_db(network, table.network) < 1e-9


def test_every_remainder_is_zero_or_at_least_a_tenth(table):
    for row in table.rows:
        assert captable.remainder_ok(row.ratio), row


def test_budgets_hold(table):
    kit = kitmod.load()
    report = captable.noise_report(table, kit)
    assert captable.within(report[captable.WORST[0]][0], captable.KTC_BUDGET_UV)
    estimates = [captable.array_estimate(caps, table.unit_um, kit) for caps in captable.arrays(table).values()]
    mim = sum(estimate[2] for estimate in estimates)
    area = sum(estimate[3] for estimate in estimates)
    assert captable.within(mim, captable.MIM_LIMIT_UM2)
    assert captable.within(area, captable.ARRAY_BUDGET_UM2)
    assert captable.within(area + captable.OTHER_BUDGET_UM2, captable.BLOCK_LIMIT_UM2)
    assert captable.within(captable.passband_deviation_db(table.network, captable.drawn_network(table)),
                           captable.QUANTISATION_DB)
    # the worst crossing is the worst of the corners
    assert report[captable.WORST[0]][0] == max(total for total, _ in report.values())


@pytest.mark.parametrize("value, limit, holds", [
    (50.01, 50.0, False), (49.99, 50.0, True), (174800.5, 174800.0, False), (174799.5, 174800.0, True),
    (0.0301, 0.03, False), (0.0299, 0.03, True), (float("nan"), 55.0, False),
])
def test_limits_either_side(value, limit, holds):
    assert captable.within(value, limit) is holds


@pytest.mark.parametrize("capacitors", [[1.05, 2.5], [2.5, 1.05]])
def test_settled_level_in_either_order(capacitors):
    # at level 1, 1.05 leaves 0.05; the least raise that fits is to 1.1/1.05 (1.05 -> 1.1, 2.5 -> 2.619)
    level = captable.settle_level(capacitors, 1.0, slack=0.1, steps=10000)
    assert level == pytest.approx(1.1 / 1.05, rel=2e-5)
    assert all(captable.remainder_ok(c * level) for c in capacitors)


def test_no_level_within_the_slack_is_an_error():
    assert captable.settle_level([1.01], 1.0, slack=0.05, steps=100) is None


@pytest.mark.parametrize("value, fits", [(3.0, True), (3.0 + 1e-12, True), (3.099, False), (3.1, True),
                                         (3.95, True), (0.05, False)])
def test_remainder_rule(value, fits):
    assert captable.remainder_ok(value) is fits


@pytest.mark.parametrize("name", ["caparray_ref", "caparray_rem", "caparray_large"])
def test_footprint_against_the_generator(tmp_path, name):
    # the arrays as the generator draws them: their outline and MIM must be the footprint's
    from misolt.layout import caparray
    kit = kitmod.load()
    capacitors, width, length = sweeps.CAPARRAYS[name]
    intent = caparray.build(name, capacitors, width, length, out_dir=tmp_path,
                            device_dir=ROOT / "build" / "devices")
    cols, rows, outline_w, outline_h, mim = caparray.footprint(capacitors, width, length, kit)
    assert (cols, rows) == (intent["cols"], intent["rows"])
    assert (outline_w, outline_h) == (pytest.approx(intent["width_um"], abs=0.002),
                                      pytest.approx(intent["height_um"], abs=0.002))
    assert mim == pytest.approx(intent["mim_area_um2"], rel=1e-6)
    assert captable.array_estimate(capacitors, (width, length), kit)[3] == pytest.approx(outline_w * outline_h)


def test_committed_view_is_current(table):
    assert (ROOT / "views" / "bitas_lowpass_caps.csv").read_text() == captable.view(table)


def test_bad_target_and_unit():
    with pytest.raises(ValueError, match="target"):
        captable.design(target_uv=-1.0)
    for unit in ((0.0, 12.0), (1.0, 12.0), ("12", 12.0)):
        with pytest.raises(TableError, match="at least MIM.a"):
            captable.design(unit_um=unit)


def test_ratios_carry_their_digits_from_the_source(table):
    # the generator and the schematic take the ratio as the views print it
    from misolt import figures
    for row in table.rows:
        assert row.ratio == figures.rounded(row.ratio, figures.RATIO_DIGITS)
        assert float(figures.significant(row.ratio, figures.RATIO_DIGITS)) == row.ratio
    for capacitors, _, _ in sweeps.filter_arrays().values():
        assert all(c.ratio == figures.rounded(c.ratio) for c in capacitors)


# levels with the OTAs' white noise

def test_budgets_are_the_architectures():
    # Noise budget and Area budget of the architecture; the targets stay below the limits
    assert captable.KTC_BUDGET_UV == 50.0
    assert (captable.OTA_WHITE_BUDGET_UV, captable.FLICKER_BUDGET_UV, captable.TOTAL_BUDGET_UV) == (45.0, 20.0, 72.0)
    assert (captable.MIM_LIMIT_UM2, captable.ARRAY_BUDGET_UM2) == (174800.0, 360000.0)
    assert (captable.OTHER_BUDGET_UM2, captable.BLOCK_LIMIT_UM2) == (100000.0, 500000.0)
    assert captable.ARRAY_TARGET_UM2 < captable.ARRAY_BUDGET_UM2
    assert captable.MIM_TARGET_UM2 < captable.MIM_LIMIT_UM2


def test_ota_white_levels_are_the_first_tables():
    # the OTA figures were taken on the table levelled for 55 uV of kT/C alone, which a zero OTA noise gives back
    zero = {name: 0.0 for name in captable.OTA_WHITE_UV}
    first = captable.design(target_uv=55.0, ota_white_uv=zero)
    for name, level in captable.OTA_WHITE_LEVELS.items():
        assert first.levels[name] == pytest.approx(level, rel=5e-5), name


def test_levels_follow_the_rule_with_the_ota_white(table):
    from misolt.filter import noise
    kit = kitmod.load()
    network, _ = captable.block_network()
    worst = noise.Conditions(table.unit_farad, captable.WORST[1], kitmod.cap_corner_factor(captable.WORST[2], kit))
    figures = noise.unit_level_noise(network, FS, worst)
    # w_k is the run's figure squared times the level that it was taken at
    for name, power in table.ota_white.items():
        assert power == pytest.approx((captable.OTA_WHITE_UV[name] * 1e-6) ** 2 * captable.OTA_WHITE_LEVELS[name],
                                      rel=1e-12)
    ratios = [table.free_levels[k] / np.sqrt((n + table.ota_white[k]) / a) for k, (n, a) in figures.items()]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-9)
    free = scaling.scale_levels(network, table.free_levels)
    assert noise.total_uv(noise.kt_c_sources(free, FS, worst)) == pytest.approx(captable.KTC_BUDGET_UV, rel=1e-6)
    # the OTA with more white noise at unit level per kT/C gets the larger raise over the first table
    raise_ = {k: table.free_levels[k] / captable.OTA_WHITE_LEVELS[k] for k in figures}
    assert raise_["I2"] > raise_["V1'"] > raise_["V3"]


def test_ota_white_scales_with_the_level(table):
    for name, white in captable.ota_white_uv(table).items():
        hand = captable.OTA_WHITE_UV[name] * np.sqrt(captable.OTA_WHITE_LEVELS[name] / table.levels[name])
        assert white == pytest.approx(hand, rel=1e-12)
        assert white < captable.OTA_WHITE_UV[name]


def test_report_prints_the_shares_within_their_budgets():
    import io
    import re
    out = io.StringIO()
    captable.report(out=out)
    text = out.getvalue()
    worst = re.search(r"^kT/C at 85 C, cap_bcs: ([0-9.]+) uV rms", text, re.M)
    assert worst and float(worst.group(1)) <= 50.0
    shares = re.search(r"^noise at 85 C, cap_bcs: kT/C ([0-9.]+) uV .*OTA white ([0-9.]+) uV .*OTA flicker "
                       r"([0-9.]+) uV .*total ([0-9.]+) uV", text, re.M)
    ktc, white, flicker, total = map(float, shares.groups())
    assert ktc == float(worst.group(1)) and white <= 45.0 and total <= 72.0
    assert flicker == captable.OTA_FLICKER_UV
    assert total == pytest.approx(np.sqrt(ktc ** 2 + white ** 2 + flicker ** 2), abs=0.01)
    for corner in ("tt", "ss", "ff"):
        assert re.search(rf"^kT/C at {corner}: ([0-9.]+) uV rms", text, re.M)
    assert "kT/C only, because the OTA figures" in text


@pytest.mark.parametrize("white, levels, says", [
    ({k: v for k, v in captable.OTA_WHITE_UV.items() if k != "I4"}, captable.OTA_WHITE_LEVELS,
     "no OTA white figure for I4"),
    (dict(captable.OTA_WHITE_UV, V3="11.83"), captable.OTA_WHITE_LEVELS, "OTA white figure of V3"),
    (dict(captable.OTA_WHITE_UV, V3=float("nan")), captable.OTA_WHITE_LEVELS, "OTA white figure of V3"),
    (dict(captable.OTA_WHITE_UV, V3=-11.83), captable.OTA_WHITE_LEVELS, "OTA white figure of V3"),
    (dict(captable.OTA_WHITE_UV, V9=1.0), captable.OTA_WHITE_LEVELS, "which is no integrator"),
    (captable.OTA_WHITE_UV, dict(captable.OTA_WHITE_LEVELS, I2=0.0), "level of the OTA white figure of I2"),
    (captable.OTA_WHITE_UV, {k: v for k, v in captable.OTA_WHITE_LEVELS.items() if k != "V1'"},
     "no level of the OTA white figure for V1'"),
    ([17.19, 24.61, 11.83, 22.56, 7.56], captable.OTA_WHITE_LEVELS, "not a table"),
])
def test_a_missing_or_garbled_ota_figure_fails(white, levels, says):
    with pytest.raises(TableError, match=says):
        captable.design(ota_white_uv=white, ota_levels=levels)
