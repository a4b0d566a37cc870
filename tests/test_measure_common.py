"""The figure reader, printer and script runner that every post script shares."""

import pytest

from misolt.measure import print_figures, read_figures, run_main


class Wrong(ValueError):
    pass


def test_figures_print_in_the_read_form(capsys):
    print_figures({"gm_ms": 0.4050912, "offset_mv": -0.0033689})
    text = capsys.readouterr().out
    assert text == "gm_ms = 0.405091\noffset_mv = -0.0033689\n"
    assert read_figures(text, ["gm_ms", "offset_mv"], Wrong) == {"gm_ms": 0.405091, "offset_mv": -0.0033689}


def test_run_main_exits_with_1_on_a_listed_error(capsys):
    def main():
        raise Wrong("no line 'x = number' in the run log")

    with pytest.raises(SystemExit) as stop:
        run_main(main, Wrong, OSError)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "error: no line 'x = number' in the run log\n"


def test_run_main_lets_an_unlisted_error_through():
    def main():
        raise KeyError("x")

    with pytest.raises(KeyError):
        run_main(main, Wrong)


def test_run_main_returns_after_a_good_main(capsys):
    run_main(lambda: print("x = 1"), Wrong)
    assert capsys.readouterr().out == "x = 1\n"
