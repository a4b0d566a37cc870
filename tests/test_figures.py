"""Figures of the committed views: two-stage rounding, zero, ties and bad input."""

import math

import pytest

from misolt.figures import FigureError, fixed, rounded, significant


def up(value, steps=3):
    for _ in range(steps):
        value = math.nextafter(value, math.inf)
    return value


def down(value, steps=3):
    for _ in range(steps):
        value = math.nextafter(value, -math.inf)
    return value


@pytest.mark.parametrize("value, digits, text", [
    (2.1301345678, 6, "2.13013"), (1.4860000001e-5, 4, "1.486e-05"), (2.0, 6, "2"), (101.5, 9, "101.5"),
    (0.01953125, 8, "0.01953125"), (-0.065, 4, "-0.065"), (123456789.0, 4, "1.235e+08"),
])
def test_significant_digits(value, digits, text):
    assert significant(value, digits) == text


@pytest.mark.parametrize("value, text", [(0.12345, "0.1234"), (0.12355, "0.1236"), (-0.12345, "-0.1234")])
def test_a_decimal_tie_prints_alike_a_few_places_either_side(value, text):
    # As doubles, 0.12345 lies a little above its tie and 0.12355 a little
    # below; the first rounding puts every value a few places either side on it.
    assert significant(down(value), 4) == significant(value, 4) == significant(up(value), 4) == text


def test_last_places_of_a_ratio_print_alike():
    # the two machines' C0 of caps_v1
    assert significant(50.84210832871767, 9) == significant(50.842108328717266, 9) == "50.8421083"
    assert rounded(50.84210832871767) == rounded(50.842108328717266) == 50.8421083


@pytest.mark.parametrize("value", [-1.11e-16, 1.11e-16, -0.0, 0.0, 0.99e-12, -0.99e-12])
def test_below_the_zero_limit_of_the_scale_is_zero(value):
    assert significant(value, 4, scale=1.0) == "0"
    assert fixed(value, 3, scale=1.0) == "0.000"


@pytest.mark.parametrize("value, scale, text", [(1.01e-12, 1.0, "1e-12"), (-1.01e-12, 1.0, "-1e-12"),
                                                (8.08e-12, 8.0, "8e-12")])
def test_just_above_the_zero_limit_is_kept(value, scale, text):
    # kept, to the 13th significant digit of the scale
    assert significant(value, 3, scale=scale) == text


def test_scale_sets_the_zero_limit():
    assert significant(5e-12, 3, scale=10.0) == "0"
    assert significant(5e-12, 3, scale=1.0) == "5e-12"


@pytest.mark.parametrize("value, places, text", [
    (12.0, 3, "12.000"), (1.715, 3, "1.715"), (2.675, 2, "2.68"), (2.665, 2, "2.66"), (80.955, 2, "80.96"),
    (-0.0004, 3, "0.000"), (-0.0006, 3, "-0.001"), (3.0, 0, "3"), (2.9049999999999, 4, "2.9050"),
])
def test_fixed_places(value, places, text):
    assert fixed(down(value), places) == fixed(value, places) == fixed(up(value), places) == text


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf"), "1.0", None, True])
def test_garbled_figure_fails(bad):
    with pytest.raises(FigureError):
        significant(bad, 4)
    with pytest.raises(FigureError):
        fixed(bad, 3)
    with pytest.raises(FigureError):
        rounded(bad)


@pytest.mark.parametrize("bad", [float("nan"), "1", 0.0])
def test_garbled_scale_fails(bad):
    with pytest.raises(FigureError):
        significant(1e-3, 4, scale=bad)


@pytest.mark.parametrize("digits", [0, 13, -1, 2.5, True, None])
def test_digits_out_of_range_fail(digits):
    with pytest.raises(FigureError):
        significant(1.0, digits)


@pytest.mark.parametrize("places", [-1, 13, 1.0, False])
def test_places_out_of_range_fail(places):
    with pytest.raises(FigureError):
        fixed(1.0, places)


def test_most_digits_round_trip():
    assert significant(1.23456789012345, 12) == "1.23456789012"
    assert fixed(1.23456789012345, 12 - 1) == "1.23456789012"
