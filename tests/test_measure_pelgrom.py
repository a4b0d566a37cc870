"""Hand figure of the pair's offset sigma from the kit's mismatch parameters."""

import math

import pytest

from misolt.measure import pelgrom
from misolt.measure.pelgrom import Mismatch, PelgromError

LIBRARY = """* ngspice mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""


def test_parse_reads_each_device():
    assert pelgrom.parse(LIBRARY, "nmos") == Mismatch(0.007, 0.005, 3e-9, 3e-9)
    assert pelgrom.parse(LIBRARY, "pmos") == Mismatch(0.0045, 0.004, 3e-9, 3e-9)


@pytest.mark.parametrize("text, device, message", [
    (LIBRARY, "nokit", "is neither nmos nor pmos"),
    (LIBRARY.replace("nmos_delvto_mm  = 0.007", "nmos_delvto_mm  = 0.0O7"), "nmos", "is not a number"),
    (LIBRARY.replace("nmos_dl_mm      = 3e-9", "nmos_dl_mm      = 0"), "nmos", "is not a positive sigma"),
    (LIBRARY.replace(".param sg13g2_hv_pmos_factuo_mm  = 0.004\n", ""), "pmos", "set 0 times"),
    (LIBRARY + ".param sg13g2_hv_nmos_factuo_mm = 0.006\n", "nmos", "set 2 times"),
    ("", "nmos", "set 0 times"),
])
def test_bad_library_fails(text, device, message):
    with pytest.raises(PelgromError, match=message):
        pelgrom.parse(text, device)


def test_threshold_term_by_hand():
    # 7 mV um over sqrt(40 um2) is 1.1068 mV a side; sqrt(2) of that is 1.5652 mV
    terms = pelgrom.offset_sigma(Mismatch(0.007, 0.0, 1e-30, 1e-30), 5.0, 1.0, 8, 13.5)
    assert terms["threshold_v"] == pytest.approx(1.10680e-3, rel=1e-4)
    assert terms["offset_sigma_v"] == pytest.approx(1.56525e-3, rel=1e-4)


def test_current_terms_by_hand():
    # 0.5 % over sqrt(40) and 3 nm over 1 um and over 5 um, each over sqrt(8), at Id/gm = 1/13.5 V
    terms = pelgrom.offset_sigma(Mismatch(0.007, 0.005, 3e-9, 3e-9), 5.0, 1.0, 8, 13.5)
    beta = math.sqrt((0.005 / math.sqrt(40)) ** 2 + (3e-3 / math.sqrt(8)) ** 2 + (6e-4 / math.sqrt(8)) ** 2)
    assert terms["beta"] == pytest.approx(beta, rel=1e-9)
    assert terms["beta_v"] == pytest.approx(beta / 13.5, rel=1e-9)
    assert terms["offset_sigma_v"] == pytest.approx(1.5715e-3, rel=1e-3)


def test_area_scaling_follows_the_whole_side():
    mismatch = Mismatch(0.007, 0.005, 3e-9, 3e-9)
    one = pelgrom.offset_sigma(mismatch, 40.0, 1.0, 1, 13.5)["threshold_v"]
    eight = pelgrom.offset_sigma(mismatch, 5.0, 1.0, 8, 13.5)["threshold_v"]
    assert one == pytest.approx(eight)
    quarter = pelgrom.offset_sigma(mismatch, 5.0, 1.0, 2, 13.5)["threshold_v"]
    assert quarter == pytest.approx(2 * eight)


@pytest.mark.parametrize("args, message", [
    ((0.0, 1.0, 8, 13.5), "finger_width_um 0.0 is not a positive number"),
    ((5.0, -1.0, 8, 13.5), "length_um -1.0 is not a positive number"),
    ((5.0, 1.0, 0, 13.5), "fingers 0 is not a positive whole number"),
    ((5.0, 1.0, 8, float("nan")), "gm_per_id nan is not a positive number"),
])
def test_bad_size_fails(args, message):
    with pytest.raises(PelgromError, match=message):
        pelgrom.offset_sigma(Mismatch(0.007, 0.005, 3e-9, 3e-9), *args)


def test_kit_library_is_read():
    mismatch = pelgrom.kit_mismatch("nmos")
    assert mismatch.delvto_v > 0 and mismatch.factuo > 0


def test_missing_kit_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PelgromError, match="is missing"):
        pelgrom.kit_mismatch("nmos")
