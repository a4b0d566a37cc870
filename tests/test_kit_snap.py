"""Grid snapping of misolt.kit on both sides of the origin."""

import pytest

from misolt.kit import snap, snap_down, snap_up


@pytest.mark.parametrize("value, down, up", [
    (1.0025, 1.0, 1.005),
    (1.0, 1.0, 1.0),
    (0.0, 0.0, 0.0),
])
def test_snaps_on_and_above_the_origin(value, down, up):
    assert snap_down(value) == down
    assert snap_up(value) == up


def test_snap_rounds_to_the_nearest_step():
    assert snap(1.0024) == 1.0 and snap(-1.0026) == -1.005


def test_snap_up_below_the_origin():
    assert snap_up(-1.0025) == -1.0
    assert snap_up(-1.0) == -1.0


def test_snap_down_below_the_origin():
    assert snap_down(-1.0) == -1.0
    assert snap_down(-1.0025) == -1.005
    assert snap_down(-0.004) == -0.005
