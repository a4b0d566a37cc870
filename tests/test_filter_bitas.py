"""Table I with eq. 47, eq. 7 and the warp of the BITAS sizing."""

import math

import pytest

from misolt.filter import bitas
from misolt.filter.bitas import SizingError
from misolt.filter.prototype import CC052548

T = 0.34675


def test_eq47_by_hand():
    # C_L2/Cr = 4 t / l2 = 1.38700 / 1.11477 = 1.24421 (SBLP1's C4 and C10)
    assert bitas.inductor_ratio(1.11477, T) == pytest.approx(1.2442, abs=1e-3)
    # C_L4/Cr = 1.38700 / 0.80597 = 1.72091 (SBLP1's C11 and C16)
    assert bitas.inductor_ratio(0.80597, T) == pytest.approx(1.7209, abs=1e-3)
    # C4 + C_CL4 = 0.64069 / 0.34675 + 0.34675 / 0.80597 = 1.84771 + 0.43023 = 2.27794 (SBLP1's C19)
    a = bitas.alphas(CC052548, T)
    assert a.a4 == pytest.approx(2.278, abs=1e-3)
    assert bitas.capacitor_ratio(0.64069, T) + bitas.inductor_unswitched_ratio(0.80597, T) == pytest.approx(2.278, abs=1e-3)
    assert bitas.conductance_ratio() == 1.0


def test_eq7_at_the_block_design_point():
    # t = tan(pi 20/1024) = 0.0614364; alpha3 = (c1 + c2) / t + t / l2 - 1 = 24.4318 + 0.0551 - 1
    t = bitas.warp(20e3, 1.024e6)
    assert t == pytest.approx(math.tan(math.pi * 20 / 1024), rel=1e-15)
    a = bitas.alphas(CC052548, t)
    assert a.a3 == pytest.approx(23.487, abs=1e-3)
    assert a.a6 == pytest.approx((0.21771 + 1.77253 + 0.64069) / t + t / 1.11477 + t / 0.80597, rel=1e-12)
    assert a.a8 == pytest.approx((0.64069 + 0.99832) / t + t / 0.80597 - 1, rel=1e-12)
    assert (a.a1, a.a9) == (1.0, 1.0)
    assert a.a5 == pytest.approx(0.2204, abs=1e-4)
    assert a.a7 == pytest.approx(0.3049, abs=1e-4)


def test_warp_round_trip():
    t = bitas.warp(3.4e3, 32e3)
    assert bitas.ratio_from_warp(t) == pytest.approx(3.4 / 32, rel=1e-14)


@pytest.mark.parametrize("fc, fs, named", [(20e3, 40e3, "fs = 40000.0 is not above 2 fc"),
                                           (20e3, 39e3, "fs = 39000.0 is not above 2 fc"),
                                           (0, 1e6, "fc = 0"), (20e3, -1.0, "fs = -1.0"),
                                           ("20k", 1e6, "fc = '20k'"), (20e3, math.nan, "fs = nan")])
def test_warp_refuses(fc, fs, named):
    with pytest.raises(SizingError, match=named):
        bitas.warp(fc, fs)


def test_warp_just_above_nyquist_is_accepted():
    assert bitas.warp(20e3, 40.001e3) > 1000


@pytest.mark.parametrize("t", [0, -0.3, math.inf, "0.3"])
def test_alphas_refuse_a_bad_t(t):
    with pytest.raises(SizingError, match="is not a positive number"):
        bitas.alphas(CC052548, t)
