"""The number tests that every primitive's validation shares."""

import pytest

from misolt.layout import shapes


@pytest.mark.parametrize("value, real, number", [
    (1, True, True),
    (0.45, True, True),
    (-2.0, True, True),
    (float("inf"), True, False),
    (float("nan"), True, False),
    (True, False, False),
    ("1.0", False, False),
    (None, False, False),
])
def test_real_and_number(value, real, number):
    assert shapes.is_real(value) is real
    assert shapes.is_number(value) is number
