"""Hand figures of the mirror bench against the same devices swept by the bench's own deck."""

import pytest

from misolt.measure import mirror_hand as hand
from misolt.measure.mirror_hand import HandError

# the reference mirror's sizes: 10 um units of two fingers at 1 um
PARAMETERS = ("nmos", 10.0, 1.0, 2, 10.0, 1.0, 2, (1, 1))


def op_text(**values):
    printed = {"v(iref)": 0.894, "@n.xco1.nsg13_hv_nmos[gm]": 3.6e-4, "@n.xco1.nsg13_hv_nmos[gmb]": 1.0e-4,
               "@n.xco1.nsg13_hv_nmos[gds]": 2.0e-6, "@n.xco1.nsg13_hv_nmos[ids]": 3.0e-5,
               "@n.xo1.nsg13_hv_nmos[gds]": 4.0e-6, "@n.xpo1.nsg13_hv_nmos[gds]": 2.0e-6,
               "@n.xpo1.nsg13_hv_nmos[ids]": 3.0e-5}
    printed.update(values)
    return "".join(f"{key} = {value}\n" for key, value in printed.items())


def test_hand_figures_by_hand():
    op = hand.parse(op_text(), 1)
    figures = hand.hand_figures(op, vout_high=2.0)
    # 0.5 M + 0.25 M + 4.6e-4 * 0.5 M * 0.25 M = 58.25 Mohm; 1.106 V over it at 30 uA
    assert figures["rout_mohm"] == pytest.approx(58.25)
    assert figures["rout_plain_mohm"] == pytest.approx(0.5)
    assert figures["ratio_error_high_pct"] == pytest.approx(1.106 / 58.25e6 / 3e-5 * 100)


def test_output_devices_scale_by_their_count():
    one = hand.parse(op_text(), 1)
    four = hand.parse(op_text(), 4)
    assert four["gds_m"] == pytest.approx(4 * one["gds_m"])
    assert four["gm"] == pytest.approx(4 * one["gm"])
    assert four["v(iref)"] == one["v(iref)"]


@pytest.mark.parametrize("text, message", [
    (op_text().replace("@n.xo1.nsg13_hv_nmos[gds]", "@n.xo2.nsg13_hv_nmos[gds]"), "printed no gds_m"),
    (op_text(**{"@n.xco1.nsg13_hv_nmos[gm]": "3.6x-4"}), "is not a number"),
    (op_text(**{"@n.xco1.nsg13_hv_nmos[gds]": "0"}), "gds_c = 0.0 is not positive"),
    (op_text(**{"v(iref)": "-0.1"}), r"v\(iref\) = -0.1 is not positive"),
    ("", r"printed no v\(iref\)"),
])
def test_bad_op_fails(text, message):
    with pytest.raises(HandError, match=message):
        hand.parse(text, 1)


def test_pmos_fails():
    with pytest.raises(HandError, match="not pmos"):
        hand.deck(("pmos",) + PARAMETERS[1:], 2.0)


@pytest.mark.parametrize("ratio", [(1, 1), (1, 4), (4, 1)])
def test_hand_figures_meet_the_swept_ones(ratio, tmp_path):
    figures, swept = hand.run("mirror_x", PARAMETERS[:-1] + (ratio,), tmp_path)
    # within 20 %, which a factor of 2 or an error of the wrong sense would leave
    for name in ("rout_mohm", "rout_plain_mohm", "ratio_error_high_pct"):
        assert figures[name] == pytest.approx(swept[name], rel=0.2), name
    assert swept["ratio_error_high_pct"] > 0
